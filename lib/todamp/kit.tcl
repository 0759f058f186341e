namespace eval ::todamp::kit {
    variable name ihp-sg13g2
}

proc ::todamp::kit::fail {message} {
    return -code error -errorcode {TODAMP KIT} "kit: $message"
}

proc ::todamp::kit::folder {} {
    variable name
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        fail "PDK_ROOT is not set"
    }
    set folder [file join $::env(PDK_ROOT) $name]
    if {![file isdirectory [file join $folder libs.tech ngspice models]]} {
        fail "[file join $folder libs.tech ngspice models] does not exist, so $name is not installed under PDK_ROOT"
    }
    return $folder
}

proc ::todamp::kit::models {} {
    return [file join [folder] libs.tech ngspice models]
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

# TECHNOLOGY PARAMETERS
# The PCell library's sg13g2_tech.json holds the ranges of every device (nmosHV_minW, rppd_maxL
# and so on). It is read once, and a key that appears twice in it is refused like any other JSON.
proc ::todamp::kit::tech_parameter {key} {
    variable tech
    if {![info exists tech]} {
        set path [file join [folder] libs.tech klayout python sg13g2_pycell_lib sg13g2_tech.json]
        if {[catch {::todamp::json::read $path} document]} {
            fail "cannot read the kit's technology file $path: $document"
        }
        if {![dict exists $document techParams]} {
            fail "$path holds no techParams"
        }
        set tech [dict create path $path values [dict get $document techParams]]
    }
    if {![dict exists $tech values $key]} {
        fail "[dict get $tech path] gives no $key"
    }
    return [dict get $tech values $key]
}

# A length of the technology file, such as 0.45u or 1m, in um
proc ::todamp::kit::tech_length_um {key} {
    set text [tech_parameter $key]
    if {![regexp {^([0-9]*\.?[0-9]+)(u|m)$} $text -> number unit]} {
        fail "$key of the kit's technology file is not a length: '$text'"
    }
    return [expr {$unit eq "u" ? double($number) : $number * 1e3}]
}

# The ranges that the kit allows a device of a model: width of one finger, length and finger count
variable ::todamp::kit::prefixes {
    sg13_hv_nmos nmosHV  sg13_hv_pmos pmosHV  rppd rppd  rhigh rhigh  cap_cmim cmim
}

proc ::todamp::kit::limits {model} {
    variable prefixes
    variable limits
    if {![dict exists $prefixes $model]} {
        fail "no ranges are known for the model $model"
    }
    if {![info exists limits($model)]} {
        set prefix [dict get $prefixes $model]
        if {$model eq "cap_cmim"} {
            set found [dict create w_min ${prefix}_minLW w_max ${prefix}_maxLW l_min ${prefix}_minLW \
                l_max ${prefix}_maxLW]
        } else {
            set found [dict create w_min ${prefix}_minW w_max ${prefix}_maxW l_min ${prefix}_minL \
                l_max ${prefix}_maxL]
        }
        set values {}
        dict for {bound key} $found {
            dict set values $bound [list $key [tech_length_um $key]]
        }
        if {[string match sg13_hv_* $model]} {
            set key ${prefix}_maxNG
            set count [tech_parameter $key]
            if {![string is integer -strict $count] || $count < 1} {
                fail "$key of the kit's technology file is not a whole number: '$count'"
            }
            dict set values fingers_max [list $key $count]
        }
        set limits($model) $values
    }
    return $limits($model)
}

# Refuses a device outside its kit ranges. Sizes in nm, as in a device record.
proc ::todamp::kit::check_device {name model w_nm l_nm {fingers 1}} {
    set limits [limits $model]
    set finger_um [expr {$w_nm / 1000.0 / $fingers}]
    set length_um [expr {$l_nm / 1000.0}]
    set what [expr {[string match sg13_hv_* $model] ? "finger width" : "width"}]
    foreach {value bound about} [list $finger_um w_min $what $finger_um w_max $what \
            $length_um l_min length $length_um l_max length] {
        lassign [dict get $limits $bound] key limit
        set outside [expr {[string match *_min $bound] ? $value < $limit - 1e-9 : $value > $limit + 1e-9}]
        if {$outside} {
            fail [format "the %s of %s (%s), %s um, lies %s the kit's %s of %s um" $about $name $model \
                [format %.6g $value] [expr {[string match *_min $bound] ? "below" : "above"}] $key \
                [format %.6g $limit]]
        }
    }
    if {[dict exists $limits fingers_max]} {
        lassign [dict get $limits fingers_max] key limit
        if {$fingers > $limit} {
            fail "$name ($model) has $fingers fingers, more than the kit's $key of $limit"
        }
    }
}
