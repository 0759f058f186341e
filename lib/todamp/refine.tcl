package require csv

namespace eval ::todamp::refine {
    variable margin 0.10
    variable cpar 0.5e-12            ;# output node's own capacitance beside CL
    variable c1_wiring 0.1e-12       ;# first-stage node beyond the gate of M6
    variable slew_measure 1.05       ;# the 20 % to 80 % measure reads below the current ratio

    # Rows that the amplifier alone can show: name, spec name, sense, figure of signoff
    variable rows {
        gain    gain  min gain_db
        gbw     gbw   min gbw_mhz
        pm      pm    min pm_deg
        sr_rise slew  min sr_rise_vus
        sr_fall slew  min sr_fall_vus
    }

    # Role of each device: type, length knob, VDS of its table look-up (vdd2 is VDD/2)
    variable roles {
        M1 {pmos l_pair 1.5}   M2 {pmos l_pair 1.5}
        M3 {nmos l_load 0.75}  M4 {nmos l_load 0.75}
        M5 {pmos l_source 0.6} M6 {nmos l_load vdd2}
        M7 {pmos l_source vdd2} M8 {pmos l_source 0.9}
    }
    variable pair_width_max_um 200.0
}

proc ::todamp::refine::fail {message} {
    return -code error -errorcode {TODAMP REFINE} "refine: $message"
}

# A decimal number; Tcl alone would also take nan and inf
proc ::todamp::refine::number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

# CONTEXT
# The specification, the corners of the limits file with their bias and passives, and
# where the tables lie.
proc ::todamp::refine::context {spec limits cache} {
    foreach name {gain pm gbw slew cl idd_max vdd} {
        if {![dict exists $spec $name]} {
            fail "the specification has no $name, which refine chases"
        }
    }
    set read [::todamp::corners::read $limits]
    set corners {}
    foreach corner [dict get $read corners] {
        set name [dict get $corner name]
        if {![dict exists $spec ibias_$name]} {
            fail "the specification names no bias current for corner $name (ibias_$name)"
        }
        lassign [::todamp::corners::sections $corner] - - - res - cap
        dict set corners $name [dict create corner $corner vdd [dict get $corner vdd] \
            bias [dict get $spec ibias_$name] \
            density [::todamp::kit::parameter cornerCAP.lib $cap cap_carea] \
            sheet [::todamp::kit::parameter cornerRES.lib $res rsh_rppd]]
    }
    set least ""
    dict for {name corner} $corners {
        if {$least eq "" || [dict get $corner bias] < [dict get $corners $least bias]} {
            set least $name
        }
    }
    foreach key [dict keys $spec ibias_*] {
        if {![dict exists $corners [string range $key 6 end]]} {
            fail "the specification's $key names no corner of [file tail $limits]"
        }
    }
    if {![dict exists $corners tt]} {
        fail "the limits file has no corner tt, at which the devices are sized"
    }
    return [dict create spec $spec limits $limits cache $cache corners $corners least $least]
}

proc ::todamp::refine::point {context device corner length vds by value} {
    if {$vds eq "vdd2"} {
        set vds [expr {[dict get $context corners $corner vdd] / 2.0}]
    }
    return [::todamp::tables::point [dict get $context limits] [dict get $context cache] $device \
        $corner $length $vds $by $value {puts stderr}]
}

# SIZING FROM THE KNOBS
# Knobs: n5 and n7 (fingers of the M8 unit in M5 and M7), cc (F), gm_id_pair, gm_id_load,
# gm_id_source, l_pair, l_load, l_source (um) and rz_scale.
proc ::todamp::refine::design {context knobs} {
    variable pair_width_max_um
    dict with knobs {}
    set spec [dict get $context spec]
    set least [dict get $context least]
    set i8 [dict get $context corners $least bias]
    set i8_ua [expr {$i8 * 1e6}]

    # MIRROR UNIT
    # M8 is one unit, in as many fingers as the kit's widest finger asks, and M5 and M7 repeat them.
    set unit_id_w [lindex [point $context pmos tt $l_source 0.9 gm_id $gm_id_source] 3]
    set unit_um [expr {max(0.5, [::todamp::sizes::grid [expr {$i8_ua / $unit_id_w}]])}]
    set unit_fingers [::todamp::drawn::count sg13_hv_pmos $unit_um]
    set unit_um [expr {$unit_fingers * [::todamp::sizes::grid_floor [expr {$unit_um / $unit_fingers}]]}]

    # INPUT PAIR
    set i1_ua [expr {$n5 * $i8_ua / 2.0}]
    set pair_id_w [lindex [point $context pmos tt $l_pair 1.5 gm_id $gm_id_pair] 3]
    set pair_um [expr {min($i1_ua / $pair_id_w, $pair_width_max_um)}]
    set pair_fingers [::todamp::drawn::count sg13_hv_pmos $pair_um 1]
    set pair_finger [::todamp::sizes::grid_floor [expr {$pair_um / $pair_fingers}]]

    # MIRROR LOAD
    set load_id_w [lindex [point $context nmos tt $l_load 0.75 gm_id $gm_id_load] 3]
    set load_um [expr {$i1_ua / $load_id_w}]
    set load_fingers [::todamp::drawn::count sg13_hv_nmos $load_um 1]
    set load_finger [expr {max(0.5, [::todamp::sizes::grid [expr {$load_um / $load_fingers}]])}]

    # SECOND STAGE
    # Equal length and current density in M6 and M4 keep the systematic offset at zero.
    set second_um [expr {$load_fingers * $load_finger * 2.0 * $n7 / $n5}]
    set second_fingers [expr {max(1, round($second_um / $load_finger))}]
    set second_finger [::todamp::sizes::grid [expr {$second_um / $second_fingers}]]

    set devices [dict create \
        M1 [list pmos [expr {$pair_fingers * $pair_finger}] $l_pair $pair_fingers $i1_ua] \
        M2 [list pmos [expr {$pair_fingers * $pair_finger}] $l_pair $pair_fingers $i1_ua] \
        M3 [list nmos [expr {$load_fingers * $load_finger}] $l_load $load_fingers $i1_ua] \
        M4 [list nmos [expr {$load_fingers * $load_finger}] $l_load $load_fingers $i1_ua] \
        M5 [list pmos [expr {$n5 * $unit_um}] $l_source [expr {$n5 * $unit_fingers}] [expr {$n5 * $i8_ua}]] \
        M6 [list nmos [expr {$second_fingers * $second_finger}] $l_load $second_fingers [expr {$n7 * $i8_ua}]] \
        M7 [list pmos [expr {$n7 * $unit_um}] $l_source [expr {$n7 * $unit_fingers}] [expr {$n7 * $i8_ua}]] \
        M8 [list pmos $unit_um $l_source $unit_fingers $i8_ua]]
    set sized {}
    dict for {name device} $devices {
        lassign $device type w l fingers current
        dict set sized $name [dict create type $type w_um [::todamp::sizes::grid $w] l_um $l fingers $fingers \
            id_ua [expr {round($current * 1000) / 1000.0}]]
    }

    # PASSIVES AT TT
    set density [dict get $context corners tt density]
    set side [::todamp::sizes::grid [expr {sqrt($cc / $density)}]]
    set cc_nominal [expr {$side * $side * $density}]
    set m6 [dict get $sized M6]
    set gm6 [expr {[lindex [point $context nmos tt $l_load vdd2 id_w \
        [expr {[dict get $m6 id_ua] / [dict get $m6 w_um]}]] 4] * [dict get $m6 id_ua] * 1e-6}]
    set rz [expr {$rz_scale * (1 + [dict get $spec cl] / $cc_nominal) / $gm6}]
    set passives [::todamp::drawn::passives $cc_nominal $rz]
    return [dict create ibias_ua $i8_ua devices $sized cc [dict get $passives cc] rz [dict get $passives rz] \
        cc_f $cc_nominal rz_ohm $rz]
}

# ESTIMATES
# First-order figures of a sizing at one corner from the tables. They guide the next step;
# the verdict is the simulation's.
proc ::todamp::refine::estimate {context sizes corner} {
    variable cpar
    variable c1_wiring
    variable roles
    set spec [dict get $context spec]
    set cl [dict get $spec cl]
    set bias [dict get $context corners $corner bias]
    set scale [expr {$bias / ([dict get $sizes ibias_ua] * 1e-6)}]
    set pi [expr {acos(-1)}]

    foreach name {M1 M4 M6 M7} {
        set device [dict get $sizes devices $name]
        lassign [dict get $roles $name] type - vds
        set current($name) [expr {[dict get $device id_ua] * 1e-6 * $scale}]
        set row [point $context $type $corner [dict get $device l_um] $vds id_w \
            [expr {$current($name) * 1e6 / [dict get $device w_um]}]]
        set gm($name) [expr {[lindex $row 4] * $current($name)}]
        set gds($name) [expr {$gm($name) / [lindex $row 5]}]
        set cgg($name) [expr {[lindex $row 7] * [dict get $device w_um] * 1e-6}]
    }
    set i5 [expr {[dict get $sizes devices M5 id_ua] * 1e-6 * $scale}]
    set i7 $current(M7)

    # cap_carea is in F/um2
    set cc [expr {[dict get $sizes cc w_um] * [dict get $sizes cc l_um] \
        * [dict get $context corners $corner density]}]
    set rz [expr {[dict get $sizes rz segments] * [dict get $sizes rz l_um] / [dict get $sizes rz w_um] \
        * [dict get $context corners $corner sheet]}]

    # LOOP
    # Integrator gm1/(2 pi f Cc) with the second pole, the zero of Rz, the pole of Rz on the
    # first-stage node and the mirror's pole-zero pair. The crossing is found by bisection.
    # The first-stage node holds the gate of M6 and the drains of M2 and M4, each taken as
    # a third of that device's gate capacitance.
    set c1 [expr {$cgg(M6) + ($cgg(M1) + $cgg(M4)) / 3.0 + $c1_wiring}]
    set c2 [expr {$cl + $cpar}]
    set p2 [expr {$gm(M6) * $cc / (2 * $pi * ($c1 * $cc + $c2 * $cc + $c1 * $c2))}]
    set zero_time [expr {2 * $pi * $cc * ($rz - 1 / $gm(M6))}]
    set p3 [expr {1 / (2 * $pi * $rz * $c1)}]
    set mirror [expr {$gm(M4) / (2 * $pi * (2 * $cgg(M4) + 0.3 * $cgg(M1)))}]
    set magnitude {{gm1 cc zero_time p2 p3 f} {
        expr {$gm1 / (2 * acos(-1) * $f * $cc) * hypot(1, $f * $zero_time) / hypot(1, $f / $p2) / hypot(1, $f / $p3)}
    }}
    set gbw [::todamp::numeric::bisect [list apply $magnitude $gm(M1) $cc $zero_time $p2 $p3] 1e3 1e10 \
        "the loop's unity-gain crossing at $corner"]
    set degrees [expr {180 / $pi}]
    set pm [expr {90 - atan($gbw / $p2) * $degrees + atan($gbw * $zero_time) * $degrees \
        - atan($gbw / $p3) * $degrees - (atan($gbw / $mirror) - atan($gbw / (2 * $mirror))) * $degrees}]
    set gain [expr {20 * log10($gm(M1) / ($gds(M1) + $gds(M4)) * $gm(M6) / ($gds(M6) + $gds(M7)))}]
    return [dict create gain_db $gain gbw_mhz [expr {$gbw / 1e6}] pm_deg $pm \
        sr_rise_vus [expr {$i7 / ($cl + $cc + $cpar) / 1e6}] sr_fall_vus [expr {$i5 / $cc / 1e6}] \
        idd_ua [expr {($bias + $i5 + $i7) * 1e6}]]
}

# WORST CORNER
# figures: corner -> value. The least for a row with a minimum, the greatest for one with a maximum.
proc ::todamp::refine::worst {figures sense} {
    if {![dict size $figures]} {
        fail "no figures to pick the worst from"
    }
    set found ""
    dict for {where value} $figures {
        if {![number $value]} {
            fail "figure at $where is not a number: '$value'"
        }
        if {$found eq "" || ($sense eq "min" ? $value < $best : $value > $best)} {
            set found $where
            set best $value
        }
    }
    return [list $found $best]
}

# SIGNOFF'S FIGURES
# values.csv of signoff sim: row,where,value,unit,netlist. Every row and place asked
# for must be there with a number.
proc ::todamp::refine::read_values {path wanted} {
    if {![file isfile $path]} {
        fail "signoff wrote no $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        fail "$path does not start with signoff's header: '[lindex $lines 0]'"
    }
    set values {}
    foreach line [lrange $lines 1 end] {
        if {[catch {::csv::split $line} fields] || [llength $fields] != 5} {
            fail "$path: cannot read '$line'"
        }
        lassign $fields row where value
        dict set values $row $where $value
    }
    set found {}
    foreach {row places} $wanted {
        foreach where $places {
            if {![dict exists $values $row $where]} {
                fail "$path holds no figure of $row at $where"
            }
            set value [dict get $values $row $where]
            if {![number $value]} {
                fail "$path: $row at $where is not a number: '$value'"
            }
            dict set found $row $where $value
        }
    }
    return [list $found $values]
}

# SIZES FILE
proc ::todamp::refine::json {sizes written_by {reference ""}} {
    set lines [list "\{" "  \"written_by\": \"$written_by\"," "  \"ibias_ua\": [dict get $sizes ibias_ua],"]
    lappend lines "  \"devices\": \{"
    set entries {}
    dict for {name device} [dict get $sizes devices] {
        dict with device {}
        lappend entries [format {    "%s": {"type": "%s", "w_um": %s, "l_um": %s, "fingers": %d, "id_ua": %s}} \
            $name $type $w_um $l_um $fingers $id_ua]
    }
    lappend lines [join $entries ",\n"] "  \},"
    lappend lines [format {  "cc": {"w_um": %s, "l_um": %s},} [dict get $sizes cc w_um] [dict get $sizes cc l_um]]
    lappend lines [format {  "rz": {"w_um": %s, "l_um": %s, "segments": %d}%s} [dict get $sizes rz w_um] \
        [dict get $sizes rz l_um] [dict get $sizes rz segments] [expr {$reference eq "" ? "" : ","}]]
    if {$reference ne ""} {
        lappend lines [::todamp::reference::json $reference]
    }
    lappend lines "\}"
    return [join $lines \n]\n
}

# The reference of a sizing: its copy of M8 follows the sizing, so it is sized again for
# each M8 and kept.
proc ::todamp::refine::reference {context sizes} {
    variable references
    set m8 [dict get $sizes devices M8]
    set key [list [dict get $m8 w_um] [dict get $m8 l_um]]
    if {![info exists references($key)]} {
        set references($key) [::todamp::reference::size [dict get $context spec] \
            [dict get $context limits] [dict get $context cache] $m8]
    }
    return $references($key)
}

# SIMULATION
# The benches run on the schematic under signoff sim, with the netlists of this sizing in a
# folder of its own. Returns the figures per row and place, and the count of ngspice runs.
proc ::todamp::refine::simulate {context sizes folder workers samples} {
    variable rows
    set root [dict get $context root]
    file delete -force $folder
    file mkdir $folder
    set path [file join $folder sizes.json]
    set channel [open $path w]
    puts -nonewline $channel [json $sizes "todampsizer refine" [reference $context $sizes]]
    close $channel
    ::todamp::sizes::read $path
    ::todamp::netlist::write $path [file join $folder cells]

    set cells [file normalize [file join $folder cells]]
    set out [file join $folder signoff]
    set benches [dict get $context [expr {$samples > 0 ? "benches_mismatch" : "benches"}]]
    set command [list signoff sim signoff/opamp.toml {*}$benches --schematic -j $workers \
        -D cells=$cells --out $out --samples $samples]
    if {$samples > 0} {
        lappend command --corner tt
    }
    set here [pwd]
    cd $root
    # signoff sim exits non-zero when a row is missed, so its figures decide, and a run that
    # gave none of them is the failure.
    set status [catch {exec {*}$command 2>@1} log]
    cd $here
    set channel [open [file join $folder signoff.log] w]
    puts $channel $log
    close $channel
    if {[regexp -line {^SIGNOFF (ERROR|FAIL).*$} $log problem]} {
        fail "signoff sim: $problem; see [file join $folder signoff.log]"
    }

    set wanted {}
    foreach {row - - -} $rows {
        if {$samples > 0} {
            set places {}
            for {set sample 1} {$sample <= $samples} {incr sample} {
                lappend places "tt sample $sample"
            }
            lappend wanted ${row}_mc $places
        } else {
            lappend wanted $row [dict keys [dict get $context corners]]
        }
    }
    lassign [read_values [file join $out spec values.csv] $wanted] found all
    set runs [llength [glob -nocomplain -types d -directory [file join $out spec] */*]]
    if {$runs == 0} {
        fail "signoff sim left no run folders in [file join $out spec]"
    }
    return [list $found $all $runs]
}

# TARGETS
# A row holds with margin when its worst place reaches the limit moved by the margin.
proc ::todamp::refine::target {context row} {
    variable rows
    variable margin
    set spec [dict get $context spec]
    foreach {name key sense -} $rows {
        if {$name eq $row} {
            set limit [dict get $spec $key]
            if {$key eq "slew" || $key eq "gbw"} {
                set limit [expr {$limit / 1e6}]
            }
            return [list $sense $limit [expr {$sense eq "min" ? $limit * (1 + $margin) : $limit * (1 - $margin)}]]
        }
    }
    fail "no row $row"
}

# Rows short of their targets, as row -> {place value target}
proc ::todamp::refine::short {context found suffix use_margin} {
    variable rows
    set missed {}
    foreach {row - - -} $rows {
        lassign [target $context $row] sense limit with_margin
        set wanted [expr {$use_margin ? $with_margin : $limit}]
        lassign [worst [dict get $found $row$suffix] $sense] where value
        if {![::todamp::spec::meets $value $sense $wanted]} {
            dict set missed $row [list $where $value $wanted]
        }
    }
    return $missed
}

# STEP
# Moves the knobs against each missed row, in proportion to its shortfall.
proc ::todamp::refine::step {context knobs missed} {
    set changed {}
    set peak [dict get $context pair_peak]
    set bandwidth_short [dict exists $missed gbw]
    dict for {row miss} $missed {
        lassign $miss where value wanted
        set ratio [expr {$value > 0 ? double($wanted) / $value : 2.0}]
        switch -- $row {
            sr_fall {
                dict set knobs n5 [expr {int(ceil([dict get $knobs n5] * $ratio * 1.02))}]
                lappend changed "M5 [dict get $knobs n5] units"
            }
            sr_rise {
                dict set knobs n7 [expr {int(ceil([dict get $knobs n7] * $ratio * 1.02))}]
                lappend changed "M7 [dict get $knobs n7] units"
            }
            gbw {
                set raised [expr {[dict get $knobs gm_id_pair] * $ratio * 1.03}]
                if {$raised <= $peak} {
                    dict set knobs gm_id_pair $raised
                    lappend changed [format "pair gm/ID %.1f" $raised]
                } else {
                    set rest [expr {$raised / $peak}]
                    dict set knobs gm_id_pair $peak
                    dict set knobs n5 [expr {int(ceil([dict get $knobs n5] * $rest))}]
                    lappend changed [format "pair gm/ID %.1f, M5 %d units" $peak [dict get $knobs n5]]
                }
            }
            pm {
                # A larger Cc costs bandwidth, so while that is short too the second pole
                # moves out with the current of M6 and M7 instead.
                set factor [expr {1 + 0.03 * ($wanted - $value) + 0.05}]
                if {$bandwidth_short} {
                    dict set knobs n7 [expr {int(ceil([dict get $knobs n7] * $factor))}]
                    lappend changed "M7 [dict get $knobs n7] units"
                } else {
                    dict set knobs cc [expr {[dict get $knobs cc] * $factor}]
                    lappend changed [format "Cc %.2f pF" [expr {[dict get $knobs cc] * 1e12}]]
                }
            }
            idd {
                # The tail gives up current first, since the slew floors set the output stage.
                set unit [expr {[dict get $context corners [dict get $context least] bias] * 1e6}]
                set units [expr {max(1, int(ceil(($value - $wanted) / $unit)))}]
                if {[dict get $knobs n5] - $units >= 2 && ![dict exists $missed sr_fall]
                        && ![dict exists $missed gbw]} {
                    dict set knobs n5 [expr {[dict get $knobs n5] - $units}]
                    lappend changed "M5 [dict get $knobs n5] units"
                }
            }
            gain {
                if {[dict get $knobs gm_id_load] < 15} {
                    dict set knobs gm_id_load [expr {min(15.0, [dict get $knobs gm_id_load] * 1.25)}]
                    lappend changed [format "M3, M4, M6 at gm/ID %.1f" [dict get $knobs gm_id_load]]
                    continue
                }
                foreach knob {l_load l_source} {
                    dict set knobs $knob [::todamp::sizes::grid [expr {min(4.0, [dict get $knobs $knob] * 1.5)}]]
                }
                lappend changed [format "L of M3, M4, M6 %.2f um, of M5, M7, M8 %.2f um" \
                    [dict get $knobs l_load] [dict get $knobs l_source]]
            }
        }
    }
    return [list $knobs [join $changed ", "]]
}

# START
# Only a look-up past the table's edge is stepped over; any other error stops the search.
proc ::todamp::refine::peak {context device corner length vds} {
    foreach gm_id {30 28 26 25 24 23 22 21 20 19 18 17 16 15 14 13 12} {
        if {![catch {point $context $device $corner $length $vds gm_id $gm_id} message options]} {
            return $gm_id
        }
        if {[dict get $options -errorcode] ne {TODAMP TABLES RANGE}} {
            return -options $options $message
        }
    }
    fail "the $device tables at $corner reach no gm/ID of 12 at L = $length um"
}

# The knobs of the first sizing: lengths and gm/ID by role, currents from the slew floors at
# the least-bias corner, and the smallest Cc whose estimates hold the phase margin and the
# bandwidth with margin at every corner.
proc ::todamp::refine::start {context} {
    variable margin
    variable cpar
    variable slew_measure
    set spec [dict get $context spec]
    set least [dict get $context least]
    set i8 [dict get $context corners $least bias]
    set floor [expr {[dict get $spec slew] * (1 + $margin) * $slew_measure}]
    set stretch [expr {[dict get $context corners $least density] / [dict get $context corners tt density]}]
    set knobs [dict create l_pair 0.5 l_load 1.0 l_source 1.0 gm_id_load 12.0 gm_id_source 8.0 \
        rz_scale 1.0]
    dict set context pair_peak [expr {0.9 * [peak $context pmos tt 0.5 1.5]}]
    dict set knobs gm_id_pair [expr {0.95 * [dict get $context pair_peak]}]

    # The tail current is the slew floor's, rounded up for bandwidth to at most twice that.
    set chosen ""
    set closest ""
    for {set cc 0.6e-12} {$cc < 0.25 * [dict get $spec cl]} {set cc [expr {$cc * 1.05}]} {
        dict set knobs cc $cc
        dict set knobs n7 [expr {int(ceil($floor * ([dict get $spec cl] + $cc * $stretch + $cpar) / $i8))}]
        set slew_units [expr {int(ceil($floor * $cc * $stretch / $i8))}]
        lassign [dict get [::todamp::kit::limits sg13_hv_pmos] fingers_max] key most
        if {[dict get $knobs n7] > $most || 2 * $slew_units > $most} {
            if {$closest ne ""} {
                break
            }
            fail [format "the slew rate of %.3g V/us needs %d units of M8 in M7 and up to %d in M5 at\
                the least bias, more than the kit's %s of %d" [expr {[dict get $spec slew] / 1e6}] \
                [dict get $knobs n7] [expr {2 * $slew_units}] $key $most]
        }
        for {set n5 $slew_units} {$n5 <= 2 * $slew_units} {incr n5} {
            dict set knobs n5 $n5
            set sizes [design $context $knobs]
            set holds 1
            set shortfall 0.0
            dict for {corner -} [dict get $context corners] {
                set figures [estimate $context $sizes $corner]
                foreach {row key} {pm_deg pm gbw_mhz gbw} {
                    set wanted [expr {[dict get $spec $key] * (1 + $margin) / ($key eq "gbw" ? 1e6 : 1)}]
                    if {[dict get $figures $row] < $wanted} {
                        set holds 0
                        set shortfall [expr {$shortfall + ($wanted - [dict get $figures $row]) / $wanted}]
                    }
                }
            }
            if {$holds} {
                break
            }
            if {$closest eq "" || $shortfall < [lindex $closest 1]} {
                set closest [list $knobs $shortfall]
            }
        }
        if {$holds} {
            set chosen $knobs
            break
        }
    }
    # Out of reach in the estimates: the simulation starts from the closest and says what misses.
    if {$chosen eq ""} {
        set chosen [lindex $closest 0]
    }
    return [list $context $chosen]
}

proc ::todamp::refine::idd {context sizes} {
    variable margin
    set greatest ""
    dict for {corner -} [dict get $context corners] {
        set value [dict get [estimate $context $sizes $corner] idd_ua]
        if {$greatest eq "" || $value > [lindex $greatest 1]} {
            set greatest [list $corner $value]
        }
    }
    return [list {*}$greatest [expr {[dict get $context spec idd_max] * 1e6 * (1 - $margin)}]]
}

# LOOP
# Stretch rows are printed and not chased.
proc ::todamp::refine::stretch {values row sense about unit report} {
    if {![dict exists $values $row]} {
        return
    }
    lassign [worst [dict get $values $row] $sense] where value
    {*}$report [format "     %s %.4g %s at %s (stretch, not chased)" $about $value $unit $where]
}

proc ::todamp::refine::cell {estimate simulated where} {
    if {$estimate eq "-"} {
        return [format "%7s %7.4g %-7s" - $simulated $where]
    }
    return [format "%7.4g %7.4g %-7s" $estimate $simulated $where]
}

proc ::todamp::refine::run {context knobs iterations workers report} {
    variable rows
    set runs 0
    set best ""
    set changed "start"
    set header [format "%-4s %-40s" it changed]
    foreach {row - - -} $rows {
        append header [format " %23s" "$row est/sim where"]
    }
    {*}$report "$header   runs"
    for {set iteration 1} {$iteration <= $iterations} {incr iteration} {
        set sizes [design $context $knobs]
        set folder [file join [dict get $context work] iteration_$iteration]
        lassign [simulate $context $sizes $folder $workers 0] found all count
        incr runs $count
        set missed [short $context $found "" 1]

        # SUPPLY CURRENT
        # No bench measures it before the reference lands, so the estimate at the corner of
        # the greatest bias stands in, and a sizing over the limit less the margin misses.
        set idd [idd $context $sizes]
        lassign $idd where value wanted
        if {![::todamp::spec::meets $value max $wanted]} {
            dict set missed idd $idd
        }

        # ROW OF THE TABLE
        set line [format "%-4d %-40s" $iteration [string range $changed 0 39]]
        foreach {row - sense figure} $rows {
            lassign [worst [dict get $found $row] $sense] where value
            set estimate [dict get [estimate $context $sizes $where] $figure]
            append line [format " %23s" [cell $estimate $value $where]]
        }
        {*}$report "$line   $runs"
        {*}$report [format "     supply current %.4g uA at %s (estimate)" [lindex $idd 1] [lindex $idd 0]]
        stretch $all psrr min "PSRR" dB $report

        set shortfall 0.0
        dict for {row miss} $missed {
            lassign $miss where value wanted
            set shortfall [expr {$shortfall + abs($wanted - $value) / abs($wanted)}]
        }
        if {$best eq "" || [dict size $missed] < [dict get $best count]
                || ([dict size $missed] == [dict get $best count] && $shortfall < [dict get $best shortfall])} {
            set best [dict create sizes $sizes found $found missed $missed count [dict size $missed] \
                shortfall $shortfall iteration $iteration]
        }

        if {![dict size $missed]} {
            set folder [file join [dict get $context work] iteration_${iteration}_mismatch]
            lassign [simulate $context $sizes $folder $workers 30] found_mc all_mc count
            incr runs $count
            set missed [short $context $found_mc _mc 0]
            set line [format "%-4s %-40s" "" "30 mismatch samples at tt"]
            foreach {row - sense -} $rows {
                lassign [worst [dict get $found_mc ${row}_mc] $sense] where value
                append line [format " %23s" [cell - $value "#[lindex $where end]"]]
            }
            {*}$report "$line   $runs"
            stretch $all_mc offset_sigma max "offset, one sigma" mV $report
            if {![dict size $missed]} {
                return [dict create sizes $sizes reached 1 runs $runs iterations $iteration \
                    found $found found_mc $found_mc all $all all_mc $all_mc]
            }
            dict for {row miss} $missed {
                {*}$report "     [lindex $miss 0] misses $row: [lindex $miss 1], limit [lindex $miss 2]"
            }
        }
        lassign [step $context $knobs $missed] knobs changed
    }
    return [dict create sizes [dict get $best sizes] reached 0 runs $runs iterations $iterations \
        found [dict get $best found] missed [dict get $best missed] best [dict get $best iteration]]
}

# The knobs of a given sizing, read back through the tables at tt
proc ::todamp::refine::knobs_from {context sizes} {
    set devices [dict get $sizes devices]
    set i8 [dict get $devices M8 id_ua]
    set knobs [dict create n5 [expr {round([dict get $devices M5 id_ua] / $i8)}] \
        n7 [expr {round([dict get $devices M7 id_ua] / $i8)}] \
        l_pair [dict get $devices M1 l_um] l_load [dict get $devices M3 l_um] \
        l_source [dict get $devices M8 l_um] rz_scale 1.0 \
        cc [expr {[dict get $sizes cc w_um] * [dict get $sizes cc l_um] * [dict get $context corners tt density]}]]
    foreach {knob name type vds} {gm_id_pair M1 pmos 1.5 gm_id_load M3 nmos 0.75 gm_id_source M8 pmos 0.9} {
        set device [dict get $devices $name]
        dict set knobs $knob [lindex [point $context $type tt [dict get $device l_um] $vds id_w \
            [expr {[dict get $device id_ua] / [dict get $device w_um]}]] 4]
    }
    set placed [design $context $knobs]
    dict set knobs rz_scale [expr {[dict get $sizes rz segments] * [dict get $sizes rz l_um] \
        / ([dict get $placed rz segments] * [dict get $placed rz l_um])}]
    dict set context pair_peak [expr {0.9 * [peak $context pmos tt [dict get $knobs l_pair] 1.5]}]
    return [list $context $knobs]
}

# REPORT
proc ::todamp::refine::describe {sizes} {
    set lines [list [format "%-7s %-5s %12s %8s %13s" device type "W/L (um)" fingers "current (uA)"]]
    dict for {name device} [dict get $sizes devices] {
        dict with device {}
        lappend lines [format "%-7s %-5s %12s %8d %13s" $name $type "$w_um/$l_um" $fingers $id_ua]
    }
    lappend lines [format "Cc cap_cmim %s um square, Rz rppd %d x %s/%s um" [dict get $sizes cc w_um] \
        [dict get $sizes rz segments] [dict get $sizes rz w_um] [dict get $sizes rz l_um]]
    return [join $lines \n]
}
