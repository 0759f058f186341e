source [file join [file dirname [file normalize [info script]]] common.tcl]
package require todamp

set scratch [scratch_folder reference]
set limits [file join $root signoff opamp.limits.toml]
set cache [file join $scratch tables]

# The current through M8 of the committed sizes, fed by opamp_bias of the committed sizes,
# from a direct ngspice operating point at tt with the kit's models
proc simulated_delivered {} {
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
        "let delivered = abs(@n.xm8.nsg13_hv_pmos\[ids\])" "print delivered" ".endc" ".end"] \n]\n
    set here [pwd]
    cd $::scratch
    set status [catch {exec env PDK=ihp-sg13g2 ngspice -b delivered.sp 2>@1} log]
    cd $here
    if {$status || ![regexp -line {^delivered = (\S+)} $log -> value]} {
        return -code error "the operating point of opamp_bias failed: $log"
    }
    return $value
}

# The tool's prediction comes from the tables and the weak-inversion relation; a lost ln(K)
# or a factor of 2 in RV moves it far outside 15 %.
# The committed reference is sized over the crossings that tools/bias_sweep.tcl writes.
source [file join $root tools bias_sweep.tcl]
set ::todamp::corners::root $root
set crossings [file join $root build test-reference-[pid] crossings.toml]
::bias_sweep::write_configuration $crossings [::bias_sweep::crossings] $root

test reference-delivered-tt {the predicted current delivered to M8 at tt lies within 15 % of the simulated one} -body {
    set spec [::todamp::spec::read [file join $root design opamp.spec]]
    set m8 [dict get [::todamp::sizes::read [file join $root design opamp_sizes.json]] devices M8]
    set predicted [lindex [dict get [::todamp::reference::size $spec $crossings $cache $m8] predicted tt] 0]
    set simulated [simulated_delivered]
    puts [format "reference-delivered-tt: predicted %.4g uA, simulated %.4g uA" \
        [expr {$predicted * 1e6}] [expr {$simulated * 1e6}]]
    expr {abs($predicted / $simulated - 1) <= 0.15}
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
} -result {23 1 1}

file delete -force $scratch [file dirname $crossings]
cleanupTests
