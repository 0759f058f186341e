namespace eval ::todamp::refine {
    variable slew_cpar 0.5e-12       ;# output node's own capacitance in the slew budget, extracted
    variable rise_share 1.25         ;# k, the share of Cc in the load of a rising edge
}

# LOOP
# The small-signal loop of the two stages on the nodes st1 (C1, g1), out (C2, g2) and the node
# between Rz and Cc, solved exactly at each frequency, times the pole-zero pair of the mirror
# (a pole at gm4/Cmirror and a zero at twice that on half the signal) and a pole at the fT of
# the pair. g1 = gds2 + gds4 and g2 = gds6 + gds7. The pole at fT stands for the charge
# currents of the pair's drains, which lag its gm by about 0.4 deg per MHz in the operating
# points of the schematic (doc/refine.rst, Phase margin). The crossing is found by bisection
# on log f, and the phase is followed from 1 Hz to the crossing in small steps so that it does
# not wrap. Returns the crossing in Hz and the phase margin in degrees.
proc ::todamp::refine::loop {node where} {
    set values [lmap key {gm1 ft1 gm4 gm6 g1 g2 cc rz c1 c2 cmirror} {dict get $node $key}]
    if {[lindex [response {*}$values 1.0] 0] <= 0} {
        fail "the loop $where has no positive gain at 1 Hz"
    }
    set crossing [::todamp::numeric::bisect [list ::todamp::refine::magnitude $values] 1.0 1e10 \
        "the loop's unity-gain crossing $where"]
    set phase 0.0
    set previous [response {*}$values 1.0]
    # Each step turns the phase by well under 180 deg, so the sum unwraps it exactly.
    set steps 25
    for {set step 1} {$step <= $steps} {incr step} {
        set here [response {*}$values [expr {$crossing ** ($step / double($steps))}]]
        lassign [divide $here $previous] re im
        set phase [expr {$phase + atan2($im, $re)}]
        set previous $here
    }
    return [list $crossing [expr {180 + $phase * 180 / acos(-1)}]]
}

proc ::todamp::refine::magnitude {values f} {
    lassign [response {*}$values $f] re im
    return [expr {hypot($re, $im)}]
}

# The loop gain at f, as {re im}
proc ::todamp::refine::response {gm1 ft1 gm4 gm6 g1 g2 cc rz c1 c2 cmirror f} {
    set w [expr {2 * acos(-1) * $f}]

    # Rz and Cc in series
    set b [expr {-1 / ($w * $cc)}]
    set norm [expr {$rz * $rz + $b * $b}]
    set zr [expr {$rz / $norm}]
    set zi [expr {-$b / $norm}]

    set first [list [expr {$g1 + $zr}] [expr {$w * $c1 + $zi}]]
    set second [list [expr {$g2 + $zr}] [expr {$w * $c2 + $zi}]]
    set across [list [expr {$gm6 - $zr}] [expr {-$zi}]]
    set denominator [add [divide [multiply $first $second] $across] [list $zr $zi]]
    set gain [divide [list $gm1 0] $denominator]
    set gain [divide $gain [list 1 [expr {$w / (2 * acos(-1) * $ft1)}]]]
    set mirror [expr {$gm4 / $cmirror}]
    return [multiply $gain [divide [list 1 [expr {$w / (2 * $mirror)}]] [list 1 [expr {$w / $mirror}]]]]
}

# COMPLEX NUMBERS, as {re im}
proc ::todamp::refine::add {a b} {
    return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]]
}

proc ::todamp::refine::multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc ::todamp::refine::divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    return [list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]]
}

# The drain junction of the clamp switch on out, which is off while the amplifier runs
proc ::todamp::refine::clamp_drain {context sizes corner} {
    if {[dict exists $sizes clamp]} {
        set clamp [dict get $sizes clamp]
    } elseif {[dict exists $context reference clamp]} {
        set clamp [dict get $context reference clamp]
    } else {
        fail "no clamp switch in the sizes or the reference, whose drain loads out"
    }
    set row [point $context nmos $corner 1.0 vdd2 vgs 0.0]
    return [expr {[lindex $row 9] * [dict get $clamp w_um] * 1e-6 \
        * [::todamp::drawn::drain_share [dict get $clamp fingers]]}]
}

# RISING EDGE
# The two limits of a rising edge, in V/s: M7 into CL, k Cc and the output's own capacitance,
# and the tail that sinks the current of Cc. The currents may be in any unit that both share,
# for a ratio of two edges.
proc ::todamp::refine::rising {i5 i7 cc cl} {
    variable rise_share
    variable slew_cpar
    return [list [expr {double($i7) / ($cl + $rise_share * $cc + $slew_cpar)}] [expr {double($i5) / $cc}]]
}

# ESTIMATES
# First-order figures of a sizing at one corner from the tables. They guide the next step;
# the verdict is the simulation's.
proc ::todamp::refine::estimate {context sizes corner} {
    variable roles
    set spec [dict get $context spec]
    set cl [dict get $spec cl]
    set bias [dict get $context corners $corner bias]
    set scale [expr {$bias / ([dict get $sizes ibias_ua] * 1e-6)}]

    foreach name {M1 M3 M4 M6 M7} {
        set device [dict get $sizes devices $name]
        lassign [dict get $roles $name] type - vds
        set current($name) [expr {[dict get $device id_ua] * 1e-6 * $scale}]
        set row [point $context $type $corner [dict get $device l_um] $vds id_w \
            [expr {$current($name) * 1e6 / [dict get $device w_um]}]]
        set gm($name) [expr {[lindex $row 4] * $current($name)}]
        set gds($name) [expr {$gm($name) / [lindex $row 5]}]
        set cgg($name) [expr {[lindex $row 7] * [dict get $device w_um] * 1e-6}]
        set drain($name) [expr {[lindex $row 9] * [dict get $device w_um] * 1e-6 \
            * [::todamp::drawn::drain_share [dict get $device fingers]]}]
    }
    set i5 [expr {[dict get $sizes devices M5 id_ua] * 1e-6 * $scale}]
    set i7 $current(M7)

    # cap_carea is in F/um2
    set cc [expr {[dict get $sizes cc w_um] * [dict get $sizes cc l_um] \
        * [dict get $context corners $corner density]}]
    set rz [expr {[dict get $sizes rz segments] * [dict get $sizes rz l_um] / [dict get $sizes rz w_um] \
        * [dict get $context corners $corner sheet]}]

    # NODES
    # st1 holds the gate of M6 and the drain junctions of M2 and M4, out the load and the drain
    # junctions of M6, M7 and the clamp switch, and mir the gates of M3, M4 and the drain
    # junctions of M1 and M3, as on the schematic.
    set c1 [expr {$cgg(M6) + $drain(M1) + $drain(M4)}]
    set c2 [expr {$cl + $drain(M6) + $drain(M7) + [clamp_drain $context $sizes $corner]}]
    set cmirror [expr {$cgg(M3) + $cgg(M4) + $drain(M1) + $drain(M3)}]
    set node [dict create gm1 $gm(M1) ft1 [expr {$gm(M1) / (2 * acos(-1) * $cgg(M1))}] gm4 $gm(M4) gm6 $gm(M6) \
        g1 [expr {$gds(M1) + $gds(M4)}] \
        g2 [expr {$gds(M6) + $gds(M7)}] cc $cc rz $rz c1 $c1 c2 $c2 cmirror $cmirror]
    lassign [loop $node "at $corner"] gbw pm
    set gain [expr {20 * log10($gm(M1) / ($gds(M1) + $gds(M4)) * $gm(M6) / ($gds(M6) + $gds(M7)))}]

    # SLEW AND SUPPLY
    # A rising edge is held by M7 into CL, k Cc and the output's own capacitance, or by the
    # tail that sinks the current of Cc, whichever is less. The supply feeds M5, M7, M8 and
    # the reference's own branches.
    lassign [rising $i5 $i7 $cc $cl] rise_output rise_internal
    set rise_output [expr {$rise_output / 1e6}]
    set rise_internal [expr {$rise_internal / 1e6}]
    return [dict create gain_db $gain gbw_mhz [expr {$gbw / 1e6}] pm_deg $pm node $node \
        sr_rise_vus [expr {min($rise_output, $rise_internal)}] sr_fall_vus $rise_internal \
        rise_output_vus $rise_output rise_internal_vus $rise_internal \
        idd_ua [expr {($bias + $i5 + $i7 + [dict get $context corners $corner own]) * 1e6}]]
}
