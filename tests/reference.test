source [file join [file dirname [file normalize [info script]]] common.tcl]
package require todamp

set scratch [scratch_folder reference]
set limits [file join $root signoff opamp.limits.toml]
set cache $testTables

# The current through M8 of the committed sizes, fed by opamp_bias of the committed sizes, and
# the cell's own supply current, from a direct ngspice operating point at tt with the kit's models
proc simulated_currents {} {
    set sizes [file join $::root design opamp_sizes.json]
    set cells [file join $::scratch cells]
    run_tool netlist $sizes $cells
    set m8 [dict get [::todamp::sizes::read $sizes] devices M8]
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $::scratch
    write [file join $::scratch delivered.sp] [join [list \
        "current delivered to M8 at tt" \
        ".lib cornerMOShv.lib mos_tt" ".lib cornerRES.lib res_typ" ".lib cornerCAP.lib cap_typ" ".temp 27" \
        ".include [file join $cells opamp_bias.spice]" \
        "vdd vdd 0 3.3" "ven en 0 3.3" \
        "xbias vdd 0 en ibias ok opamp_bias" \
        "xm8 ibias ibias vdd vdd sg13_hv_pmos w=[dict get $m8 w_um]u l=[dict get $m8 l_um]u ng=1" \
        ".control" "set num_threads=1" "op" \
        "let delivered = abs(@n.xm8.nsg13_hv_pmos\[ids\])" "let own = -i(vdd) - delivered" \
        "print delivered own" ".endc" ".end"] \n]\n
    set here [pwd]
    cd $::scratch
    set status [catch {exec env PDK=ihp-sg13g2 ngspice -b delivered.sp 2>@1} log]
    cd $here
    if {$status || ![regexp -line {^delivered = (\S+)} $log -> delivered]
            || ![regexp -line {^own = (\S+)} $log -> own]} {
        return -code error "the operating point of opamp_bias failed: $log"
    }
    return [dict create delivered $delivered own $own]
}

# The tool's prediction comes from the tables and the weak-inversion relation; a lost ln(K)
# or a factor of 2 in RV moves it far outside 15 %.
# The committed reference is sized over the crossings that tools/bias_sweep.tcl writes.
source [file join $root tools bias_sweep.tcl]
set ::todamp::corners::root $root
set crossings [file join $root build test-reference-[pid] crossings.toml]
::bias_sweep::write_configuration $crossings [::bias_sweep::crossings]
set simulated [simulated_currents]

test reference-delivered-tt {the predicted current delivered to M8 at tt lies within 15 % of the simulated one} -body {
    set spec [::todamp::spec::read [file join $root design opamp.spec]]
    set m8 [dict get [::todamp::sizes::read [file join $root design opamp_sizes.json]] devices M8]
    set predicted [lindex [dict get [::todamp::reference::size $spec $crossings $cache $m8] predicted tt] 0]
    set delivered [dict get $simulated delivered]
    puts [format "reference-delivered-tt: predicted %.4g uA, simulated %.4g uA" \
        [expr {$predicted * 1e6}] [expr {$delivered * 1e6}]]
    expr {abs($predicted / $delivered - 1) <= 0.15}
} -result 1

# The estimate leaves out part of the weak pull-ups and reads about 10 % low.
test reference-own-tt {the predicted own supply current at tt lies within 15 % of the simulated one} -body {
    set spec [::todamp::spec::read [file join $root design opamp.spec]]
    set m8 [dict get [::todamp::sizes::read [file join $root design opamp_sizes.json]] devices M8]
    set predicted [lindex [dict get [::todamp::reference::size $spec $crossings $cache $m8] predicted tt] 2]
    set own [dict get $simulated own]
    puts [format "reference-own-tt: predicted %.4g uA, simulated %.4g uA" [expr {$predicted * 1e6}] [expr {$own * 1e6}]]
    expr {abs($predicted / $own - 1) <= 0.15}
} -result 1

# HAND CHECK AT A CROSSING
# The delivered current is VGS(MV1)/RV + w I(MB1), with w the width of the PTAT copy MP1 over that
# of MB1. An operating point of the committed cell at ff, 85 C, 3.0 V with wcs passives gives
# VGS, I(MB1) and the delivered current; RV is the committed segments at the corner's sheet
# resistance and the kit's width change, without the heads.
test reference-hand-crossing {VGS/RV plus the weighted PTAT copy gives the delivered current at ff, 85 C, 3.0 V, wcs within 2 %} -body {
    set sizes [::todamp::sizes::read [file join $root design opamp_sizes.json]]
    set folder [file join $scratch hand]
    file mkdir $folder
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    write [file join $folder hand.sp] [join [list "delivered current at ff, 85 C, 3.0 V, wcs" \
        ".lib cornerMOShv.lib mos_ff" ".lib cornerRES.lib res_wcs" ".lib cornerCAP.lib cap_wcs" ".temp 85" \
        ".include [file join $root cells opamp_bias.spice]" \
        "vdd vdd 0 3.0" "ven en 0 3.0" "xbias vdd 0 en ibias ok opamp_bias" "vdiode vdd ibias 0.9" \
        ".control" "set num_threads=1" "op" \
        "let gate = v(xbias.x)" "let branch = @n.xbias.xmb1.nsg13_hv_nmos\[ids\]" "let delivered = i(vdiode)" \
        "print gate branch delivered" ".endc" ".end"] \n]\n
    set here [pwd]
    cd $folder
    set status [catch {exec env PDK=ihp-sg13g2 ngspice -b hand.sp 2>@1} log]
    cd $here
    foreach name {gate branch delivered} {
        if {$status || ![regexp -line "^$name = (\\S+)" $log -> value($name)]} {
            return -code error "the operating point at the crossing failed: $log"
        }
    }
    set corner {name hand process ff vdd 3.0 temp 85 res wcs cap wcs}
    set rv [dict get $sizes reference rv]
    set ohms [expr {[dict get $rv segments] * [dict get $rv l_um] \
        / ([dict get $rv w_um] + [::todamp::kit::width_change rppd] * 1e6) * [::todamp::reference::sheet rppd $corner]}]
    set weight [expr {[dict get $sizes reference devices MP1 w_um] / [dict get $sizes reference devices MB1 w_um]}]
    set formula [expr {$value(gate) / $ohms + $weight * $value(branch)}]
    puts [format "reference-hand-crossing: VGS %.4g V, RV %.4g kohm, branch %.4g uA, weight %.3g, formula %.4g uA, simulated %.4g uA" \
        $value(gate) [expr {$ohms / 1e3}] [expr {$value(branch) * 1e6}] $weight [expr {$formula * 1e6}] \
        [expr {$value(delivered) * 1e6}]]
    expr {abs($formula / $value(delivered) - 1) <= 0.02}
} -result 1

# PREDICTION OVER THE RANGE
# size over the crossings of tools/bias_sweep.tcl against the committed sweep of the schematic
test reference-range-prediction {the least and greatest predicted over the crossings lie within 10 % of the committed sweep} -body {
    set m8 [dict get [::todamp::sizes::read [file join $root design opamp_sizes.json]] devices M8]
    set reference [::todamp::reference::size [::todamp::spec::read [file join $root design opamp.spec]] $crossings \
        $cache $m8]
    set currents [lmap {name entry} [dict get $reference predicted] {lindex $entry 0}]
    set sweep [slurp [file join $root doc bias_sweep.out]]
    if {![regexp -line {^least delivered current +(\S+) uA} $sweep -> least]
            || ![regexp -line {^greatest delivered current +(\S+) uA} $sweep -> greatest]} {
        return -code error "doc/bias_sweep.out gives no least or greatest"
    }
    set predicted_least [expr {[tcl::mathfunc::min {*}$currents] * 1e6}]
    set predicted_greatest [expr {[tcl::mathfunc::max {*}$currents] * 1e6}]
    puts [format "reference-range-prediction: least %.4g uA predicted, %.4g uA swept; greatest %.4g uA predicted, %.4g uA swept" \
        $predicted_least $least $predicted_greatest $greatest]
    list [llength $currents] [expr {abs($predicted_least / $least - 1) <= 0.1}] \
        [expr {abs($predicted_greatest / $greatest - 1) <= 0.1}]
} -result [list [expr {20 + [llength [dict get [::todamp::corners::read [file join $root signoff opamp.toml] $root] corners]]}] 1 1]

# RANGE OF THE FLOOR
# Over the three corners of opamp.limits.toml, RV of 28 rppd segments from 6 um to 1 mm serves
# floors from 0.838 uA to 13.13 uA.
proc floor_sizing {floor} {
    set spec [dict create bias_floor $floor bias_spread 10 idd_max 1e-3]
    if {[catch {::todamp::reference::size $spec $::limits $::cache {w_um 1 l_um 1}} reference]} {
        return $reference
    }
    set least [tcl::mathfunc::min {*}[lmap {name entry} [dict get $reference predicted] {lindex $entry 0}]]
    return [expr {$least >= $floor * 1.05 * (1 - 1e-6) ? "served" : "served below the floor"}]
}

foreach {name floor outcome} {
    below-least    0.83e-6  "reference: bias_floor of 830 nA lies outside 838.2 nA to 13.13 uA, the floors that opamp_bias serves at the corners of opamp.limits.toml with RV in 28 segments of rppd 6 um to 1000 um long"
    above-least    0.85e-6  served
    below-greatest 13.1e-6  served
    above-greatest 13.2e-6  "reference: bias_floor of 13.2 uA lies outside 838.2 nA to 13.13 uA, the floors that opamp_bias serves at the corners of opamp.limits.toml with RV in 28 segments of rppd 6 um to 1000 um long"
} {
    test reference-floor-$name "a floor of $floor A against the floors that RV can serve" -body {
        floor_sizing $floor
    } -result $outcome
}

test reference-floor-missing {a specification without bias_floor is refused} -body {
    list [catch {::todamp::reference::size {bias_spread 2 idd_max 1e-3} $limits $cache {w_um 1 l_um 1}} message] $message
} -result {1 {reference: the specification has no bias_floor, from which the reference is sized}}

# SHARE OF THE SUPPLY
# Half of idd_max = 151 uA is 75.5 uA, shared between the reference's own current and M8.
foreach {name factor wanted} {above 1.000001 1 at 1 0 below 0.999999 0} {
    test reference-share-$name "the reference and M8 at $factor times half of idd_max" -body {
        set drawn [expr {75.5e-6 * $factor}]
        list [expr {[::todamp::reference::share_warning [expr {$drawn - 2.7e-6}] 2.7e-6 151e-6] ne ""}] \
            [expr {[::todamp::reference::share_warning 2.7e-6 [expr {$drawn - 2.7e-6}] 151e-6] ne ""}]
    } -result [list $wanted $wanted]
}

test reference-share-text {the warning gives the drawn current, idd_max and bias_floor} -body {
    ::todamp::reference::share_warning 75e-6 2.7e-6 151e-6
} -result {the reference and M8 draw 77.7 uA, more than half of idd_max (151 uA); lower bias_floor to leave the amplifier more}

test reference-share-garbled {a current that is not a number is an error} -body {
    list [catch {::todamp::reference::share_warning lots 2.7e-6 151e-6}] \
        [catch {::todamp::reference::share_warning 75e-6 2.7e-6}]
} -result {1 1}

# Entries are delivered, branch and own current. The greater own current of a sits beside the
# greater sum of b.
test reference-most-drawn {the corner of the greatest own and delivered current is picked in either order} -body {
    set a {1e-6 0.5e-6 9e-6}
    set b {3e-6 0.5e-6 7.5e-6}
    list [lindex [::todamp::reference::most_drawn [list a $a b $b]] 0] \
        [lindex [::todamp::reference::most_drawn [list b $b a $a]] 0] \
        [lindex [::todamp::reference::most_drawn [list a $a c {1e-6 0.5e-6 9.6e-6}]] 0] \
        [lindex [::todamp::reference::most_drawn [list c {1e-6 0.5e-6 9.6e-6} a $a]] 0]
} -result {b b c c}

# size_share.spec draws 8.3 uA at ff_hot, over half of 15 uA; size_share_under.spec gives 17 uA.
test reference-size-share {the reference's sizing adds the warning to the list it is given} -body {
    set lines {}
    foreach name {size_share size_share_under} {
        set spec [::todamp::spec::read [file join $root tests cases $name.spec]]
        set warnings {}
        ::todamp::reference::size $spec $limits $cache {w_um 2 l_um 1} warnings
        lappend lines [llength $warnings] [string match "the reference and M8 draw 8.3 uA*" [lindex $warnings 0]]
    }
    set lines
} -result {1 1 0 0}

file delete -force $scratch [file dirname $crossings]
cleanupTests
