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
test reference-delivered-tt {the predicted current delivered to M8 at tt lies within 15 % of the simulated one} -body {
    set spec [::todamp::spec::read [file join $root design opamp.spec]]
    set m8 [dict get [::todamp::sizes::read [file join $root design opamp_sizes.json]] devices M8]
    set predicted [lindex [dict get [::todamp::reference::size $spec $limits $cache $m8] predicted tt] 0]
    set simulated [simulated_delivered]
    puts [format "reference-delivered-tt: predicted %.4g uA, simulated %.4g uA" \
        [expr {$predicted * 1e6}] [expr {$simulated * 1e6}]]
    expr {abs($predicted / $simulated - 1) <= 0.15}
} -result 1

file delete -force $scratch
cleanupTests
