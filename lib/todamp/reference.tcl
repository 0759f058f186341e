namespace eval ::todamp::reference {
    # DESIGN CHOICES
    variable unit {w_um 10 l_um 2}         ;# MB1, each MB2 unit and MV1
    variable multiplier 16                 ;# K, the units of MB2
    variable pair_current 0.5e-6           ;# beta-multiplier branch at tt
    variable weight 2.2                    ;# the PTAT copy MP1 over MB1
    variable floor_margin 0.05             ;# least delivered current over the floor
    variable shortest_um 6.0               ;# RV segment, below which its heads eat the floor margin
    variable threshold_share 0.5           ;# detector threshold as a share of the tt current
    variable segments {rb 16 rv 28 rd 6}
    variable widths {rb 1.0 rv 1.0 rd 0.5}
    variable kinds {rb rppd rv rppd rd rhigh}
    variable sheets {rppd rsh_rppd rhigh rsh_rhigh}
    # type, W and L in um, fingers, and the devices in series where L passes the kit's greatest
    variable devices {
        MB3 {pmos 4 8 1}    MB4 {pmos 4 8 1}    MB6 {pmos 4 8 1}
        MV3 {nmos 4 1 1}    MP2 {nmos 20 1 2}
        MS1 {nmos 0.5 10 1} MS2 {pmos 0.5 10 1 10} MS3 {nmos 20 1 2}
        MD2 {nmos 2 1 1}    MD3 {pmos 0.3 10 1}
        MO1 {pmos 1 0.5 1}  MO2 {nmos 1 0.5 1}  MI1 {pmos 1 0.5 1}  MI2 {nmos 1 0.5 1}
        MG1 {pmos 1 0.5 1}  MG2 {nmos 1 0.5 1}  MG3 {nmos 1 0.5 1}  MG4 {nmos 1 0.5 1}
        MG5 {nmos 1 0.5 1}  MG6 {pmos 1 0.5 1}  MG7 {pmos 1 0.5 1}  MG8 {nmos 1 0.5 1}
    }
    variable cy_um 10.0                    ;# CY, on the loop's high-impedance node
    variable ce_um 6.0                     ;# CE, holds the detector's node at vdd during ramps
    variable clamp {w_um 10 l_um 0.5 fingers 2}
}

proc ::todamp::reference::fail {message} {
    return -code error -errorcode {TODAMP REFERENCE} "reference: $message"
}

# Sheet resistance of a resistor kind at a corner, from the kit's corner library
proc ::todamp::reference::sheet {kind corner} {
    variable sheets
    lassign [::todamp::corners::sections $corner] - - - res
    return [::todamp::kit::parameter cornerRES.lib $res [dict get $sheets $kind]]
}

proc ::todamp::reference::vgs {limits cache corner current width_um length_um vds} {
    return [lindex [::todamp::tables::point $limits $cache nmos [dict get $corner name] $length_um $vds \
        id_w [expr {$current * 1e6 / $width_um}] {puts stderr}] 0]
}

# BETA MULTIPLIER
# The branch current I solves I RB (1 + gmb/gm) = VGS1(I) - VGS2(I), with MB2 made of K units
# whose sources sit on RB. The difference is read from the tables, which hold the moderate
# inversion that the weak-inversion relation n UT ln K leaves out, and the body effect of
# MB2 raises its VGS by gmb/gm times its source voltage. Solved by bisection on log I.
proc ::todamp::reference::difference {limits cache corner current} {
    variable unit
    variable multiplier
    set width [dict get $unit w_um]
    set length [dict get $unit l_um]
    set one [::todamp::tables::point $limits $cache nmos [dict get $corner name] $length 0.75 \
        id_w [expr {$current * 1e6 / $width}] {puts stderr}]
    set others [::todamp::tables::point $limits $cache nmos [dict get $corner name] $length 2.2 \
        id_w [expr {$current * 1e6 / ($width * $multiplier)}] {puts stderr}]
    return [list [expr {[lindex $one 0] - [lindex $others 0]}] [lindex $others 6]]
}

proc ::todamp::reference::branch {limits cache corner rb} {
    set drop {{limits cache corner rb current} {
        lassign [::todamp::reference::difference $limits $cache $corner $current] difference body
        expr {$difference / ($current * $rb * (1 + $body))}
    }}
    return [::todamp::numeric::bisect [list apply $drop $limits $cache $corner $rb] 1e-8 2e-5 \
        "the branch current of the multiplier at [dict get $corner name]"]
}

# The delivered current: the VGS of MV1 at the branch current across RV, and the PTAT copy MP1
# of weight w beside it
proc ::todamp::reference::delivered {limits cache corner rb rv} {
    variable unit
    variable weight
    set branch [branch $limits $cache $corner $rb]
    set gate [vgs $limits $cache $corner $branch [dict get $unit w_um] [dict get $unit l_um] 1.5]
    return [list [expr {$gate / $rv + $weight * $branch}] $branch $gate]
}

# SIZING
# spec: bias_floor (least delivered current), bias_spread (greatest over least) and idd_max, and
# M8's size, whose copy MD1 feeds the detector. A warning goes into the list named by warningsVar.
proc ::todamp::reference::size {spec limits cache m8 {warningsVar ""}} {
    variable pair_current
    variable floor_margin
    variable shortest_um
    variable threshold_share
    variable segments
    variable widths
    variable kinds
    variable unit
    variable devices
    variable multiplier
    variable weight
    variable cy_um
    variable ce_um
    variable clamp
    foreach name {bias_floor bias_spread} {
        if {![dict exists $spec $name]} {
            fail "the specification has no $name, from which the reference is sized"
        }
    }
    set corners [dict get [::todamp::corners::read $limits] corners]
    set tt [::todamp::corners::find $corners tt]

    # RB FOR THE BRANCH CURRENT AT TT
    set width [dict get $unit w_um]
    set length [dict get $unit l_um]
    lassign [difference $limits $cache $tt $pair_current] difference body
    set rb [expr {$difference / ($pair_current * (1 + $body))}]

    # RV FOR THE FLOOR AT THE LEAST CORNER
    # The least over the corners falls as RV grows, and is found by bisection on RV. RV is drawn
    # in segments of rppd from the shortest whose heads, left out here, the margin still covers,
    # to the kit's longest, and a floor outside what those deliver is refused.
    set floor [dict get $spec bias_floor]
    set wanted [expr {$floor * (1 + $floor_margin)}]
    set scales {}
    foreach corner $corners {
        dict set scales [dict get $corner name] [expr {[sheet rppd $corner] / [sheet rppd $tt]}]
    }
    set least [list apply {{limits cache corners scales rb rv} {
        set found ""
        foreach corner $corners {
            set scale [dict get $scales [dict get $corner name]]
            lassign [::todamp::reference::delivered $limits $cache $corner [expr {$rb * $scale}] \
                [expr {$rv * $scale}]] current
            if {$found eq "" || $current < $found} {
                set found $current
            }
        }
        return $found
    }} $limits $cache $corners $scales $rb]
    set ohms_per_um [expr {[dict get $segments rv] * [sheet rppd $tt] \
        / ([dict get $widths rv] + [::todamp::kit::width_change rppd] * 1e6)}]
    set longest_um [::todamp::kit::tech_length_um rppd_maxL]
    set shortest [expr {$shortest_um * $ohms_per_um}]
    set longest [expr {$longest_um * $ohms_per_um}]
    set highest [expr {[{*}$least $shortest] / (1 + $floor_margin)}]
    set lowest [expr {[{*}$least $longest] / (1 + $floor_margin)}]
    if {$floor < $lowest || $floor >= $highest} {
        fail [format "bias_floor of %s lies outside %s to %s, the floors that opamp_bias serves at the\
            corners of %s with RV in %d segments of rppd %g um to %g um long" \
            [::todamp::spec::engineering $floor A] [::todamp::spec::engineering $lowest A] \
            [::todamp::spec::engineering $highest A] [file tail $limits] [dict get $segments rv] \
            $shortest_um $longest_um]
    }
    set ratio [list apply {{least wanted rv} {expr {[{*}$least $rv] / $wanted}}} $least $wanted]
    set rv [::todamp::numeric::bisect $ratio $shortest $longest \
        "RV for a least delivered current of [format %.4g [expr {$wanted * 1e6}]] uA"]

    # PREDICTED CURRENTS
    set predicted {}
    foreach corner $corners {
        set scale [expr {[sheet rppd $corner] / [sheet rppd $tt]}]
        lassign [delivered $limits $cache $corner [expr {$rb * $scale}] [expr {$rv * $scale}]] current branch
        dict set predicted [dict get $corner name] [list $current $branch \
            [own $limits $cache $corner $branch $current]]
    }
    set currents [lmap {name entry} $predicted {lindex $entry 0}]
    set spread [expr {[tcl::mathfunc::max {*}$currents] / [tcl::mathfunc::min {*}$currents]}]
    if {$spread > [dict get $spec bias_spread]} {
        fail [format "the delivered current spreads by %.3g over the corners, more than bias_spread %g" \
            $spread [dict get $spec bias_spread]]
    }

    # SHARE OF THE SUPPLY
    if {$warningsVar ne ""} {
        upvar 1 $warningsVar warnings
        lassign [most_drawn $predicted] - own current
        set line [share_warning $own $current [dict get $spec idd_max]]
        if {$line ne ""} {
            lappend warnings $line
        }
    }

    # DETECTOR
    # bias_ok rises when the copy of the delivered current across RD reaches the VGS of MD2
    # at the current of the weak pull-up MD3.
    set threshold [expr {$threshold_share * [lindex [dict get $predicted tt] 0]}]
    set pull_up [weak_current $limits $cache $tt]
    set on [vgs $limits $cache $tt $pull_up 2.0 1.0 1.65]
    set rd [expr {$on / $threshold}]

    # RESISTOR SEGMENTS
    # The kit draws a resistor narrower or wider than its drawn width (weff and xw).
    set resistors {}
    foreach {key value} [list rb $rb rv $rv rd $rd] {
        set kind [dict get $kinds $key]
        set effective_um [expr {[dict get $widths $key] + [::todamp::kit::width_change $kind] * 1e6}]
        set total_um [expr {$value / [sheet $kind $tt] * $effective_um}]
        set count [dict get $segments $key]
        dict set resistors $key [dict create w_um [dict get $widths $key] \
            l_um [::todamp::sizes::grid [expr {$total_um / $count}]] segments $count]
    }

    # DEVICES
    set sized [dict create \
        MB1 [dict create type nmos w_um $width l_um $length fingers 1] \
        MB2 [dict create type nmos w_um $width l_um $length fingers 1 units $multiplier] \
        MV1 [dict create type nmos w_um $width l_um $length fingers 1] \
        MP1 [dict create type nmos w_um [::todamp::sizes::grid [expr {$weight * $width}]] l_um $length \
            fingers [::todamp::drawn::fingers sg13_hv_nmos [::todamp::sizes::grid [expr {$weight * $width}]]]] \
        MD1 [dict create type pmos w_um [dict get $m8 w_um] l_um [dict get $m8 l_um] \
            fingers [expr {[dict exists $m8 fingers] ? [dict get $m8 fingers] : 1}]]]
    dict for {name entry} $devices {
        lassign $entry type w l fingers series
        dict set sized $name [dict create type $type w_um $w l_um $l fingers $fingers]
        if {$series ne ""} {
            dict set sized $name series $series
        }
    }
    set ordered {}
    foreach name [dict keys $::todamp::netlist::reference_nets] {
        dict set ordered $name [dict get $sized $name]
    }
    return [dict create devices $ordered {*}$resistors cy [dict create w_um $cy_um l_um $cy_um] \
        ce [dict create w_um $ce_um l_um $ce_um] \
        clamp $clamp predicted $predicted spread $spread threshold $threshold source $limits \
        rb_ohm $rb rv_ohm $rv rd_ohm $rd]
}

# The saturation current of a weak pull-up (MD3, MS2) at a full VSG: the PMOS table of the
# longest length, 4 um, at VGS = VDD, scaled to the whole length of its stack as a long channel
# goes, 1/L.
proc ::todamp::reference::weak_current {limits cache corner {device MD3}} {
    variable devices
    lassign [dict get $devices $device] - width unit - series
    set length [expr {$series eq "" ? $unit : $unit * $series}]
    set row [::todamp::tables::point $limits $cache pmos [dict get $corner name] 4 1.65 vgs \
        [dict get $corner vdd] {puts stderr}]
    return [expr {[lindex $row 3] * 1e-6 * $width * 4.0 / $length}]
}

# OWN SUPPLY CURRENT
# The three branches of the multiplier and MV1, the copy MD1 of the delivered current and the
# pull-ups MD3 and MS2. The cell draws about 10 % more in simulation, mostly in MD3.
proc ::todamp::reference::own {limits cache corner branch delivered} {
    return [expr {3 * $branch + $delivered + [weak_current $limits $cache $corner MD3] \
        + [weak_current $limits $cache $corner MS2]}]
}

# The corner where the reference and M8 draw the most: its name, the own and the delivered current
proc ::todamp::reference::most_drawn {predicted} {
    set found ""
    dict for {name entry} $predicted {
        lassign $entry current - own
        if {$found eq "" || $own + $current > $most} {
            set found [list $name $own $current]
            set most [expr {$own + $current}]
        }
    }
    return $found
}

# The line that names bias_floor where the reference and M8 take more than half of idd_max.
# Currents in A, and "" where they take half or less.
proc ::todamp::reference::share_warning {own_a m8_a idd_max_a} {
    set drawn [expr {$own_a + $m8_a}]
    if {[::todamp::spec::meets $drawn max [expr {$idd_max_a / 2.0}]]} {
        return ""
    }
    return [format "the reference and M8 draw %.3g uA, more than half of idd_max (%.3g uA); lower\
        bias_floor to leave the amplifier more" [expr {$drawn * 1e6}] [expr {$idd_max_a * 1e6}]]
}

# SIZES FILE
# The reference and clamp sections, as lines of JSON to close a sizes file
proc ::todamp::reference::json {reference} {
    set entries {}
    dict for {name device} [dict get $reference devices] {
        set fields [list "\"type\": \"[dict get $device type]\"" "\"w_um\": [dict get $device w_um]" \
            "\"l_um\": [dict get $device l_um]" "\"fingers\": [dict get $device fingers]"]
        foreach key {units series} {
            if {[dict exists $device $key]} {
                lappend fields "\"$key\": [dict get $device $key]"
            }
        }
        lappend entries "      \"$name\": \{[join $fields {, }]\}"
    }
    set lines [list "  \"reference\": \{" "    \"devices\": \{" [join $entries ",\n"] "    \},"]
    foreach key {rb rv rd} {
        set resistor [dict get $reference $key]
        lappend lines [format {    "%s": {"w_um": %s, "l_um": %s, "segments": %d},} $key \
            [dict get $resistor w_um] [dict get $resistor l_um] [dict get $resistor segments]]
    }
    lappend lines [format {    "cy": {"w_um": %s, "l_um": %s},} [dict get $reference cy w_um] \
        [dict get $reference cy l_um]] [format {    "ce": {"w_um": %s, "l_um": %s}} \
        [dict get $reference ce w_um] [dict get $reference ce l_um]] "  \},"
    set clamp [dict get $reference clamp]
    lappend lines [format {  "clamp": {"w_um": %s, "l_um": %s, "fingers": %d}} [dict get $clamp w_um] \
        [dict get $clamp l_um] [dict get $clamp fingers]]
    return [join $lines \n]
}

proc ::todamp::reference::table {reference} {
    set lines [list "" "reference: RB [format %.4g [expr {[dict get $reference rb_ohm] / 1e3}]] kohm,\
        RV [format %.4g [expr {[dict get $reference rv_ohm] / 1e3}]] kohm,\
        RD [format %.4g [expr {[dict get $reference rd_ohm] / 1e3}]] kohm (rhigh)" \
        [format "%-8s %14s %14s %14s" corner "delivered (uA)" "branch (uA)" "own (uA)"]]
    dict for {name entry} [dict get $reference predicted] {
        lassign $entry current branch own
        lappend lines [format "%-8s %14.4g %14.4g %14.4g" $name [expr {$current * 1e6}] [expr {$branch * 1e6}] \
            [expr {$own * 1e6}]]
    }
    set least ""
    set greatest ""
    dict for {name entry} [dict get $reference predicted] {
        set current [lindex $entry 0]
        if {$least eq "" || $current < [lindex $least 1]} {
            set least [list $name $current]
        }
        if {$greatest eq "" || $current > [lindex $greatest 1]} {
            set greatest [list $name $current]
        }
    }
    lappend lines [format "over the %d corners of %s: least %.4g uA at %s, greatest %.4g uA at %s" \
        [dict size [dict get $reference predicted]] [file tail [dict get $reference source]] \
        [expr {[lindex $least 1] * 1e6}] [lindex $least 0] [expr {[lindex $greatest 1] * 1e6}] [lindex $greatest 0]]
    lappend lines [format "spread %.3g, detector threshold %.4g uA" [dict get $reference spread] \
        [expr {[dict get $reference threshold] * 1e6}]]
    return [join $lines \n]
}
