namespace eval ::todamp::kit {
    variable name ihp-sg13g2
}

proc ::todamp::kit::fail {message} {
    return -code error -errorcode {TODAMP KIT} "kit: $message"
}

proc ::todamp::kit::models {} {
    variable name
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        fail "PDK_ROOT is not set"
    }
    set folder [file join $::env(PDK_ROOT) $name libs.tech ngspice models]
    if {![file isdirectory $folder]} {
        fail "$folder does not exist, so $name is not installed under PDK_ROOT"
    }
    return $folder
}

# A .param of one .LIB section of a corner library, such as rsh_rppd of res_typ in cornerRES.lib
proc ::todamp::kit::parameter {library section parameter} {
    set path [file join [models] $library]
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set body {}
    set inside 0
    set found 0
    foreach line [split $text \n] {
        if {!$inside && [regexp -nocase -- "^\\.LIB\\s+$section\\s*$" [string trim $line]]} {
            set inside 1
            set found 1
        } elseif {$inside && [regexp -nocase {^\.ENDL} [string trim $line]]} {
            break
        } elseif {$inside} {
            lappend body $line
        }
    }
    if {!$found} {
        fail "$library has no section $section"
    }
    # A number, or a product of numbers such as 0.9*1.5E-15
    set number {[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?}
    if {![regexp -nocase -line -- "^\\s*\\.param\\s+$parameter\\s*=\\s*(\\S+)\\s*$" \
            [join $body \n] -> text] || ![regexp "^$number\(\\*$number\)*\$" $text]} {
        fail "section $section of $library sets no number $parameter"
    }
    set value 1.0
    foreach factor [split $text *] {
        set value [expr {$value * $factor}]
    }
    return $value
}

# The change of a resistor's width between drawing and model: the subcircuit's weff = w + a
# and the model's xw (in um), so that R = rsh L/(w + a + xw) for the body.
proc ::todamp::kit::width_change {kind} {
    set path [file join [models] resistors_mod.lib]
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set start [string first ".subckt $kind " $text]
    set end [string first ".ends" $text $start]
    if {$start < 0 || $end < 0} {
        fail "resistors_mod.lib has no subcircuit $kind"
    }
    set body [string range $text $start $end]
    set number {[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?}
    if {![regexp -- "weff=w($number)" $body -> subcircuit]
            || ![regexp -- "\\+xw=($number)" $body -> model]} {
        fail "the subcircuit $kind of resistors_mod.lib sets no weff = w + a or no xw"
    }
    return [expr {$subcircuit + $model * 1e-6}]
}
