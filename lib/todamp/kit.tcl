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
    if {![regexp -nocase -line -- "^\\s*\\.param\\s+$parameter\\s*=\\s*(\[-+0-9.eE\]+)\\s*$" \
            [join $body \n] -> value] || ![string is double -strict $value]} {
        fail "section $section of $library sets no number $parameter"
    }
    return $value
}
