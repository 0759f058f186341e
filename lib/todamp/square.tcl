namespace eval ::todamp::square {}

proc ::todamp::square::fail {message} {
    return -code error -errorcode {TODAMP SIZE} "size: $message"
}

# Every computed W/L is rounded down to an even integer. The small allowance keeps
# a ratio such as 8 from falling to 6 when binary floating point gives 7.999999.
proc ::todamp::square::even_floor {device ratio} {
    set rounded [expr {2 * int(floor($ratio / 2.0 + 1e-9))}]
    if {$rounded < 2} {
        fail [format "W/L of %s comes to %.3g, below the least even ratio of 2" $device $ratio]
    }
    return $rounded
}

proc ::todamp::square::overdrive {current kprime ratio} {
    return [expr {sqrt(2.0 * $current / ($kprime * $ratio))}]
}

# M5 and M7 are whole units of M8. A count is the current ratio rounded to the nearest, or
# rounded up where the nearest would miss a target that the ratio meets. needed holds the units
# that each target asks, and lift the input to lower and the one to raise for a ratio below one.
proc ::todamp::square::units {device ratio needed lift} {
    if {$ratio < 1 - 1e-9} {
        lassign $lift lower higher
        fail [format "%s comes to %.3g units of M8, below one; a lower %s, or a higher %s, would lift it" \
            $device $ratio $lower $higher]
    }
    set count [expr {int(round($ratio))}]
    foreach units $needed {
        if {![::todamp::spec::meets $count min $units] && [::todamp::spec::meets $ratio min $units]} {
            return [expr {int(ceil($ratio - 1e-9))}]
        }
    }
    return $count
}

# The inputs that raise the units of a mirror: less current in M8, or more in the mirror
proc ::todamp::square::lift {spec current} {
    set lower [expr {[dict exists $spec ibias] ? "ibias" : "wl8"}]
    if {[dict exists $spec bias_floor]} {
        append lower " and bias_floor"
    }
    return [list $lower [expr {[dict exists $spec $current] ? $current : "slew"}]]
}

# The method of the course report, section 2 of its appendix, with every input in SI units
proc ::todamp::square::size {spec} {
    dict with spec {}
    set cc [expr {[dict exists $spec cc] ? [dict get $spec cc] : $::todamp::spec::cc_over_cl * $cl}]

    # CURRENTS
    set i5 [expr {[dict exists $spec itail] ? $itail : $slew * $cc}]
    set i7 [expr {[dict exists $spec iout] ? $iout : $slew * ($cl + $cc)}]
    set i8 [expr {[dict exists $spec ibias] ? $ibias : 0.5 * $kp * $wl8 * $vov * $vov}]

    # MIRRORS FROM M8
    # The tail current sets the slew rate into Cc and, with gm1 = I5/Vov, the bandwidth. The
    # output current sets the slew rate into CL + Cc.
    set needed(M5) [list [expr {$slew * $cc / $i8}]]
    if {![dict exists $spec gm1]} {
        lappend needed(M5) [expr {2 * acos(-1) * $cc * $gbw * $vov / $i8}]
    }
    set needed(M7) [list [expr {$slew * ($cl + $cc) / $i8}]]
    set count(M8) 1
    set count(M5) [units M5 [expr {$i5 / $i8}] $needed(M5) [lift $spec itail]]
    set count(M7) [units M7 [expr {$i7 / $i8}] $needed(M7) [lift $spec iout]]

    # The mirrors set the currents, so a rounded count changes the current it delivers.
    foreach device {M8 M5 M7} {
        set ratio($device) [expr {$count($device) * $wl8}]
        set current($device) [expr {$count($device) * $i8}]
    }
    set half [expr {$current(M5) / 2.0}]

    # FIRST STAGE
    if {[dict exists $spec gm1]} {
        set transconductance $gm1
        set pair [expr {$gm1 * $gm1 / (2.0 * $kp * $half)}]
    } else {
        set transconductance [expr {2.0 * $half / $vov}]
        set pair [expr {2.0 * $half / ($kp * $vov * $vov)}]
    }
    set ratio(M1) [even_floor M1 $pair]
    set ratio(M2) $ratio(M1)
    set ratio(M3) [even_floor M3 [expr {2.0 * $half / ($kn * $vov * $vov)}]]
    set ratio(M4) $ratio(M3)
    foreach device {M1 M2 M3 M4} {
        set current($device) $half
    }

    # SECOND STAGE FROM THE SYSTEMATIC-OFFSET CONDITION
    set ratio(M6) [even_floor M6 [expr {2.0 * $ratio(M4) * $ratio(M7) / double($ratio(M5))}]]
    set current(M6) $current(M7)

    # DEVICES
    # The pair and the mirror load are interdigitated with their twins, so each has an even
    # finger count, and M5 and M7 repeat the fingers of M8.
    set l_um [::todamp::sizes::grid [expr {$length * 1e6}]]
    foreach device {M1 M2 M3 M4 M6 M8} {
        set model [expr {$device in {M3 M4 M6} ? "sg13_hv_nmos" : "sg13_hv_pmos"}]
        set w_um($device) [::todamp::sizes::grid [expr {$ratio($device) * $l_um}]]
        set fingers($device) [::todamp::drawn::fingers $model $w_um($device) [expr {$device ni {M6 M8}}]]
    }
    foreach device {M5 M7} {
        set w_um($device) [::todamp::sizes::grid [expr {$count($device) * $w_um(M8)}]]
        set fingers($device) [expr {$count($device) * $fingers(M8)}]
    }
    set devices {}
    foreach device {M1 M2 M3 M4 M5 M6 M7 M8} {
        set type [expr {$device in {M3 M4 M6} ? "nmos" : "pmos"}]
        set kprime [expr {$type eq "nmos" ? $kn : $kp}]
        ::todamp::kit::check_device $device sg13_hv_$type [::todamp::netlist::nm $w_um($device)] \
            [::todamp::netlist::nm $l_um] $fingers($device)
        dict set devices $device [dict create type $type wl $ratio($device) \
            w_um $w_um($device) l_um $l_um fingers $fingers($device) id $current($device) \
            vov [overdrive $current($device) $kprime $ratio($device)]]
    }

    # FIGURES
    set idd [expr {$current(M8) + $current(M5) + $current(M7)}]
    set gbw_reached [expr {$transconductance / (2 * acos(-1) * $cc)}]
    set slew_internal [expr {$current(M5) / $cc}]
    set slew_output [expr {$current(M7) / ($cl + $cc)}]
    set slew_reached [expr {min($slew_internal, $slew_output)}]
    set figures [dict create gm1 $transconductance gbw $gbw_reached idd $idd \
        power [expr {$vdd * $idd}] slew_internal $slew_internal slew_output $slew_output \
        slew $slew_reached]
    set met [dict create idd [::todamp::spec::meets $idd max $idd_max] \
        gbw [::todamp::spec::meets $gbw_reached min $gbw] slew [::todamp::spec::meets $slew_reached min $slew]]

    return [dict create devices $devices cc $cc figures $figures met $met \
        passives [passives $spec $cc [dict get $devices M6]]]
}

# Rz = (1 + CL/Cc)/gm6 puts the zero of the nulling resistor on the second pole.
proc ::todamp::square::passives {spec cc m6} {
    set gm6 [expr {2.0 * [dict get $m6 id] / [dict get $m6 vov]}]
    set rz [expr {(1 + [dict get $spec cl] / $cc) / $gm6}]
    set drawn [::todamp::drawn::passives $cc $rz]
    return [dict create cc_side_um [dict get $drawn cc w_um] rz $rz gm6 $gm6 \
        rz_width_um [dict get $drawn rz w_um] rz_segment_um [dict get $drawn rz l_um] \
        rz_segments [dict get $drawn rz segments]]
}

# REPORTS
proc ::todamp::square::trim {format value} {
    set text [format $format $value]
    if {[string first . $text] >= 0 && ![regexp {[eE]} $text]} {
        set text [string trimright [string trimright $text 0] .]
    }
    return $text
}

proc ::todamp::square::table {spec sizing} {
    set lines {}
    lappend lines [format "%-7s %-5s %5s %12s %8s %13s %14s" device type W/L "W/L (um)" \
        fingers "current (uA)" "overdrive (V)"]
    dict for {name device} [dict get $sizing devices] {
        dict with device {}
        lappend lines [format "%-7s %-5s %5s %12s %8d %13s %14s" $name $type [trim %.4g $wl] \
            "[trim %.2f $w_um]/[trim %.2f $l_um]" $fingers [trim %.4g [expr {$id * 1e6}]] \
            [format %.3f $vov]]
    }
    set passives [dict get $sizing passives]
    dict with passives {}
    lappend lines "" [format "Cc %s (cap_cmim %s um square), Rz %s (rppd %d x %s/%s um)" \
        [::todamp::spec::engineering [dict get $sizing cc] F] [trim %.2f $cc_side_um] \
        [::todamp::spec::engineering $rz ohm] $rz_segments [trim %.2f $rz_width_um] \
        [trim %.2f $rz_segment_um]]

    set figures [dict get $sizing figures]
    set met [dict get $sizing met]
    set rows [list \
        idd "supply current" [dict get $figures idd] A "<=" [dict get $spec idd_max] \
        gbw "unity-gain bandwidth, gm1/(2 pi Cc)" [dict get $figures gbw] Hz ">=" [dict get $spec gbw] \
        {} "slew rate inside, I5/Cc" [dict get $figures slew_internal] V/s {} {} \
        {} "slew rate at the output, I7/(CL + Cc)" [dict get $figures slew_output] V/s {} {} \
        slew "slew rate, the lower of the two" [dict get $figures slew] V/s ">=" [dict get $spec slew]]
    lappend lines "" [format "%-40s %12s %15s  %s" figure value specification verdict]
    foreach {key about value unit sense limit} $rows {
        if {$unit eq "V/s"} {
            set shown "[trim %.4g [expr {$value / 1e6}]] V/us"
            set wanted [expr {$limit eq "" ? "" : "$sense [trim %.4g [expr {$limit / 1e6}]] V/us"}]
        } else {
            set shown [::todamp::spec::engineering $value $unit]
            set wanted [expr {$limit eq "" ? "" : "$sense [::todamp::spec::engineering $limit $unit]"}]
        }
        set verdict [expr {$key eq "" ? "" : ([dict get $met $key] ? "met" : "NOT MET")}]
        lappend lines [string trimright [format "%-40s %12s %15s  %s" $about $shown $wanted $verdict]]
    }
    return [join $lines \n]
}

# The JSON is a sizes file that the netlist step reads, with the currents, overdrives,
# figures and verdicts beside the sizes.
proc ::todamp::square::json {sizing written_by {reference ""}} {
    set number {apply {{format value} {::todamp::square::trim $format $value}}}
    set lines [list "\{" "  \"written_by\": \"$written_by\"," \
        "  \"ibias_ua\": [{*}$number %.6g [expr {[dict get $sizing devices M8 id] * 1e6}]]," \
        "  \"devices\": \{"]
    set entries {}
    dict for {name device} [dict get $sizing devices] {
        dict with device {}
        lappend entries [format {    "%s": {"type": "%s", "w_um": %s, "l_um": %s, "fingers": %d, "id_ua": %s, "vov_v": %s}} \
            $name $type [{*}$number %.2f $w_um] [{*}$number %.2f $l_um] $fingers \
            [{*}$number %.6g [expr {$id * 1e6}]] [{*}$number %.4f $vov]]
    }
    lappend lines [join $entries ",\n"] "  \},"
    set passives [dict get $sizing passives]
    dict with passives {}
    set side [{*}$number %.2f $cc_side_um]
    lappend lines "  \"cc\": \{\"w_um\": $side, \"l_um\": $side\}," \
        [format {  "rz": {"w_um": %s, "l_um": %s, "segments": %d},} \
            [{*}$number %.2f $rz_width_um] [{*}$number %.2f $rz_segment_um] $rz_segments]

    set figures [dict get $sizing figures]
    set values [list \
        cc_pf [expr {[dict get $sizing cc] * 1e12}] \
        rz_kohm [expr {$rz / 1e3}] \
        gm1_us [expr {[dict get $figures gm1] * 1e6}] \
        gbw_mhz [expr {[dict get $figures gbw] / 1e6}] \
        slew_internal_vus [expr {[dict get $figures slew_internal] / 1e6}] \
        slew_output_vus [expr {[dict get $figures slew_output] / 1e6}] \
        slew_vus [expr {[dict get $figures slew] / 1e6}] \
        idd_ua [expr {[dict get $figures idd] * 1e6}]]
    set entries {}
    foreach {key value} $values {
        lappend entries "\"$key\": [{*}$number %.6g $value]"
    }
    lappend lines "  \"figures\": \{[join $entries {, }]\},"
    set entries {}
    dict for {key value} [dict get $sizing met] {
        lappend entries "\"$key\": [expr {$value ? "true" : "false"}]"
    }
    if {$reference eq ""} {
        lappend lines "  \"met\": \{[join $entries {, }]\}" "\}"
    } else {
        lappend lines "  \"met\": \{[join $entries {, }]\}," [::todamp::reference::json $reference] "\}"
    }
    return [join $lines \n]\n
}
