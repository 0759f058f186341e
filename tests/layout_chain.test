source [file join [file dirname [file normalize [info script]]] common.tcl]
package require todamp

set scratch [scratch_folder layout_chain]

# Runs a layout script of layout/ in the background and returns its pipe.
proc draw {script variables log} {
    return [open |[list {*}[klayout_command [file join $::root layout $script] $variables] 2> $log] r]
}

proc finish {pipe} {
    read $pipe
    set status [catch {close $pipe} message options]
    return [expr {$status ? [exit_status $options] : 0}]
}

# SIZER TO LAYOUT
# size writes a sizes file, netlist its records, and the layout script must draw the amplifier.
# size exits 1 on design/opamp.spec, whose square-law bandwidth misses its row, and still
# writes the sizes file.
foreach {name spec code} {
    design opamp.spec 1
    report course_report.spec 0
} {
    test layout-chain-$name "size, netlist and the layout of opamp_core on $spec" -body {
        set path [expr {$name eq "design" ? [file join $root design $spec] : [file join $root tests cases $spec]}]
        set sizes [file join $scratch $name.json]
        set cells [file join $scratch ${name}_cells]
        set gds [file join $scratch $name.gds]
        set sized [run_tool size $path --json $sizes]
        set netlisted [run_tool netlist $sizes $cells]
        set log [file join $scratch $name.log]
        set drawn [finish [draw opamp_core.py [list record [file join $cells opamp_core.devices.json] out $gds] $log]]
        list [dict get $sized code] [dict get $netlisted code] $drawn [file exists $gds] \
            [expr {$drawn ? [slurp $log] : ""}]
    } -result [list $code 0 0 1 {}]
}

# The sizer builds M5, M7 and M8 from one finger of M8, as the layout interdigitates them.
test layout-chain-units {the sizer's M5, M7 and M8 share one finger width and length} -body {
    set fingers {}
    foreach name {design report} {
        set sizes [::todamp::sizes::read [file join $scratch $name.json]]
        set shapes {}
        foreach device {M5 M7 M8} {
            dict with sizes devices $device {
                lappend shapes [format %.2f/%.2f [expr {$w_um / $fingers}] $l_um]
            }
        }
        lappend fingers [llength [lsort -unique $shapes]]
    }
    set fingers
} -result {1 1}

# CC AND RZ
# size and refine draw Cc and Rz by one procedure, so the same Cc and Rz give the same square
# and segments. Each command's own output is held to that procedure.
test layout-chain-passives-size {the square and segments of size are those of the shared procedure} -body {
    set sizes [::todamp::sizes::read [file join $scratch report.json]]
    set drawn [::todamp::drawn::passives [expr {[dict get $sizes figures cc_pf] * 1e-12}] \
        [expr {[dict get $sizes figures rz_kohm] * 1e3}]]
    list [expr {[dict get $drawn cc] eq [dict get $sizes cc]}] \
        [expr {[dict get $drawn rz l_um] == [dict get $sizes rz l_um]
            && [dict get $drawn rz segments] == [dict get $sizes rz segments]}]
} -result {1 1}

test layout-chain-passives-equal {the two commands give one square and one chain for the same Cc and Rz} -body {
    set spec [::todamp::spec::read [file join $root tests cases course_report_rule.spec]]
    set sizing [::todamp::square::size $spec]
    set passives [dict get $sizing passives]
    set drawn [::todamp::drawn::passives [dict get $sizing cc] [dict get $passives rz]]
    list [dict get $passives cc_side_um] [dict get $drawn cc w_um] [dict get $passives rz_segments] \
        [dict get $drawn rz segments] [dict get $passives rz_segment_um] [dict get $drawn rz l_um]
} -result {38.3 38.3 4 4 6.67 6.67}

# TWO LAYOUTS AT ONCE
# Each run has a temporary folder of its own, so both must draw.
test layout-chain-two-at-once {two layouts drawn at the same time both finish} -body {
    set cells [file join $scratch design_cells]
    set pipes {}
    foreach index {1 2} {
        lappend pipes [draw opamp_core.py [list record [file join $cells opamp_core.devices.json] \
            out [file join $scratch twice$index.gds]] [file join $scratch twice$index.log]]
    }
    set codes [lmap pipe $pipes {finish $pipe}]
    list $codes [file exists [file join $scratch twice1.gds]] [file exists [file join $scratch twice2.gds]]
} -result {{0 0} 1 1}

file delete -force $scratch
cleanupTests
