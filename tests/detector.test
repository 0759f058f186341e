source [file join [file dirname [file normalize [info script]]] common.tcl]

set scratch [scratch_folder detector]
set sizes [file join $root design opamp_sizes.json]
set cells [file join $scratch cells]
set vdd 3.3

# KIT RUNS
# Each deck runs in a folder of its own beside the kit's start-up file, at tt.
proc kit_run {name lines} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    set header [list ".lib cornerMOShv.lib mos_tt" ".lib cornerRES.lib res_typ" \
        ".lib cornerCAP.lib cap_typ" ".temp 27"]
    write [file join $folder $name.sp] [join [concat [list "$name of opamp_bias"] $header $lines] \n]\n
    set here [pwd]
    cd $folder
    set status [catch {exec env PDK=ihp-sg13g2 ngspice -b $name.sp 2>@1} log]
    cd $here
    if {$status || [regexp -line -nocase {^.*(error|failed|too small|aborted).*$} $log problem]} {
        return -code error "ngspice run $name is void: [expr {[info exists problem] ? $problem : $log}]"
    }
    return $log
}

# Columns of a wrdata file written with a single scale
proc columns {path} {
    lmap line [split [string trim [slurp $path]] \n] {regexp -all -inline {\S+} $line}
}

# NETLIST
proc cell_text {cell} {
    if {![file exists [file join $::cells $cell.spice]]} {
        set run [run_tool netlist $::sizes $::cells]
        if {[dict get $run code]} {
            error "netlist failed: [dict get $run stderr]"
        }
    }
    slurp [file join $::cells $cell.spice]
}

# Device lines of a cell whose instance name matches the pattern
proc devices {cell pattern} {
    set found [lsearch -all -inline -regexp [split [cell_text $cell] \n] "^($pattern)\\s"]
    if {![llength $found]} {
        error "no device of $cell matches $pattern"
    }
    return $found
}

# A length of an instance line, in um
proc instance_value {line key} {
    if {![regexp "(?:^|\\s)$key=(\[0-9.\]+)u(?:\\s|\$)" $line -> value]} {
        error "no $key in um in $line"
    }
    return $value
}

# DETECTOR
# The copy current from MD1 is replaced by an ideal current into d, swept up to 3 uA.
proc detector_threshold {} {
    set lines [list "Vdd vdd 0 $::vdd" "Vss vss 0 0" "Isense 0 d dc 0"]
    lappend lines {*}[devices opamp_bias {XMD2|XMD3(_[0-9]+)?|XRD[0-9]+|XMO1|XMO2}]
    lappend lines ".control" "set num_threads=1" "set wr_singlescale" "option numdgt=7" \
        "dc isense 0 3u 1n" "wrdata sweep.dat v(bias_ok)" ".endc" ".end"
    kit_run threshold $lines
    set rows [columns [file join $::scratch threshold sweep.dat]]

    set half [expr {$::vdd/2}]
    set rising {}
    set falling 0
    foreach before [lrange $rows 0 end-1] after [lrange $rows 1 end] {
        lassign $before current level
        lassign $after next next_level
        if {$level <= $half && $next_level > $half} {
            lappend rising [expr {$current + ($half - $level)*($next - $current)/($next_level - $level)}]
        } elseif {$level > $half && $next_level <= $half} {
            incr falling
        }
    }
    dict create first [lindex $rows 0 1] last [lindex $rows end 1] rising $rising falling $falling
}

# Gate voltage of MD2 at the current of MD3, both drains at VDD/2. MD3 may be a stack of devices
# in series, whose first device holds the drain on e.
proc switching_voltage {} {
    set pullup [devices opamp_bias {XMD3(_[0-9]+)?}]
    set pulldown [lindex [devices opamp_bias XMD2] 0]
    set lines [list "Vdd vdd 0 $::vdd" "Vss vss 0 0" "Vhalf half 0 [expr {$::vdd/2}]" \
        "Vpull pull half 0" "Fcopy 0 g Vpull 1" \
        {*}[lmap line $pullup {regsub {^(XMD3(?:_1)?)\s+e\s} $line {\1 pull }}] \
        [regsub {^(\S+)\s+\S+\s+\S+} $pulldown {\1 g g}] \
        ".control" "set num_threads=1" "op" "print v(g)" "print i(vpull)" ".endc" ".end"]
    set log [kit_run switching $lines]
    if {![regexp -line {^v\(g\) = (\S+)} $log -> gate] || ![regexp -line {^i\(vpull\) = (\S+)} $log -> pull]} {
        error "switching point not printed: $log"
    }
    list $gate $pull
}

# Resistance of RD from its segments at the sheet resistance of rhigh at tt. The kit narrows
# rhigh by 0.04 um in its subcircuit and by 0.04 um more in its model, which is 16 % of a
# 0.5 um segment, so the drawn width alone would put the hand value 19 % too low.
proc detector_resistance {{narrowing 0.08}} {
    set segments [devices opamp_bias {XRD[0-9]+}]
    set first [lindex $segments 0]
    expr {[llength $segments] * [instance_value $first l] / ([instance_value $first w] - $narrowing) * 1360.0}
}

# Current into M8 from the bias bench at tt, with the bench's own measurement
proc delivered_current {} {
    set lines [lrange [split [slurp [file join $::root benches bias.sp]] \n] 1 end]
    set log [kit_run delivered [concat [list ".param vdd=$::vdd" ".include [file join $::cells opamp_bias.spice]"] $lines]]
    if {![regexp -line {^idel_ua = (\S+)} $log -> current]} {
        error "idel_ua not printed: $log"
    }
    expr {$current * 1e-6}
}

test detector-threshold {bias_ok rises once, as the current into d rises, within 10 % of V_on/R_D} -body {
    cell_text opamp_bias
    set sweep [detector_threshold]
    lassign [switching_voltage] gate pull
    set resistance [detector_resistance]
    set drawn [detector_resistance 0]
    set hand [expr {$gate/$resistance}]
    set threshold [lindex [dict get $sweep rising] 0]
    puts [format "detector-threshold: switches at %.3f uA; V_on %.4f V at %.1f nA of MD3, R_D %.1f kohm,\
        hand %.3f uA (%.1f kohm and %.3f uA on the drawn width)" [expr {$threshold*1e6}] $gate \
        [expr {$pull*1e9}] [expr {$resistance/1e3}] [expr {$hand*1e6}] [expr {$drawn/1e3}] \
        [expr {$gate/$drawn*1e6}]]
    list [expr {[dict get $sweep first] < 0.1*$vdd}] [expr {[dict get $sweep last] > 0.9*$vdd}] \
        [llength [dict get $sweep rising]] [dict get $sweep falling] \
        [expr {abs($threshold/$hand - 1) <= 0.1}]
} -result {1 1 1 0 1}

test detector-margin {the threshold lies below 0.6 of the current delivered to M8 at tt} -body {
    set threshold [lindex [dict get [detector_threshold] rising] 0]
    set delivered [delivered_current]
    puts [format "detector-margin: threshold %.3f uA, delivered %.3f uA, ratio %.3f" \
        [expr {$threshold*1e6}] [expr {$delivered*1e6}] [expr {$threshold/$delivered}]]
    list [expr {$delivered > 0}] [expr {$threshold < 0.6*$delivered}]
} -result {1 1}

# ENABLE
# en is high, low from 10 us to 20 us, then high again. The low phase must pull bias_ok
# down even though the detector had seen the full current just before.
test detector-disable {bias_ok is low while en is low, after being high, and comes back with en} -body {
    set diode [lindex [devices opamp_core XM8] 0]
    set lines [list "Vdd vdd 0 $vdd" \
        "Ven en 0 pwl(0 $vdd 10u $vdd 10.01u 0 20u 0 20.01u $vdd)" \
        ".include [file join $cells opamp_bias.spice]" \
        "Xbias vdd 0 en ibias bias_ok opamp_bias" \
        [regsub -all {\mvss\M} $diode 0] \
        ".control" "set num_threads=1" "set wr_singlescale" "option numdgt=7" \
        "tran 10n 40u 0 20n" "wrdata enable.dat v(bias_ok) v(en)" ".endc" ".end"]
    kit_run enable $lines
    set before 0
    set low_phase {}
    set after 0
    foreach row [columns [file join $scratch enable enable.dat]] {
        lassign $row time level
        if {$time >= 9e-6 && $time < 10e-6} {
            set before [expr {max($before, $level)}]
        } elseif {$time >= 10.5e-6 && $time < 20e-6} {
            lappend low_phase $level
        } elseif {$time >= 35e-6} {
            set after [expr {max($after, $level)}]
        }
    }
    set highest [tcl::mathfunc::max {*}$low_phase]
    puts [format "detector-disable: bias_ok %.3f V before, at most %.3f V while disabled, %.3f V after" \
        $before $highest $after]
    list [expr {$before > 0.9*$vdd}] [expr {$highest < 0.1*$vdd}] [expr {$after > 0.9*$vdd}]
} -result {1 1 1}

file delete -force $scratch
cleanupTests
