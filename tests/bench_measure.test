source [file join [file dirname [file normalize [info script]]] common.tcl]

set cases [file join $root tests cases]
set work [scratch_folder bench_measure]

# The circuits are synthetic, so no kit start-up file may be read from the home folder.
set env(SPICE_USERINIT_DIR) $work

# BENCH TEXT
proc measurement_block {bench} {
    set lines [split [slurp [file join $::root benches $bench.sp]] \n]
    set start [lsearch -exact $lines "* MEASURE"]
    set end [lsearch -exact $lines "* END MEASURE"]
    if {$start < 0 || $end < $start} {
        error "benches/$bench.sp has no * MEASURE ... * END MEASURE block"
    }
    join [lrange $lines [expr {$start + 1}] [expr {$end - 1}]] \n
}

# RUN ON A SYNTHETIC CIRCUIT
proc run_block {name bench circuit parameters} {
    set deck [file join $::work $name.sp]
    set handle [open $deck w]
    puts $handle "$name, synthetic circuit for the $bench measurement"
    puts $handle ".param [join [lmap {key value} $parameters {string cat $key = $value}]]"
    puts $handle ".include [file join $::cases $circuit]"
    puts $handle ".control\nset num_threads=1"
    puts $handle [measurement_block $bench]
    puts $handle ".endc\n.end"
    close $handle

    set status [catch {exec ngspice -b $deck 2>@1} log]
    set void {^\s*(Error|error:|ERROR|Fatal|FATAL)|^Warning from checkvalid|^Warning: (upper|lower) limit|failed!|Timestep too small|aborted|no such command|Undefined parameter}
    if {$status || [regexp -line "^.*($void).*\$" $log problem]} {
        error "ngspice run $name is void: [expr {[info exists problem] ? $problem : $log}]"
    }

    set values [dict create log $log]
    foreach {line key value} [regexp -all -inline -line {^(\w+) = (\S+)$} $log] {
        dict set values $key $value
    }
    return $values
}

# CHECKS
proc within {values key expected tolerance} {
    if {![dict exists $values $key]} {
        return "$key not printed"
    }
    set value [dict get $values $key]
    if {abs($value - $expected) > $tolerance} {
        return "$key is $value, expected $expected within $tolerance"
    }
    return ""
}

proc below {values key limit} {
    if {![dict exists $values $key]} {
        return "$key not printed"
    }
    set value [dict get $values $key]
    if {!($value < $limit)} {
        return "$key is $value, not below $limit"
    }
    return ""
}

proc at_least {values key limit} {
    if {![dict exists $values $key]} {
        return "$key not printed"
    }
    set value [dict get $values $key]
    if {!($value >= $limit)} {
        return "$key is $value, below $limit"
    }
    return ""
}

proc says {values pattern} {
    if {![regexp -line $pattern [dict get $values log]]} {
        return "no message matching $pattern"
    }
    return ""
}

proc problems {args} {
    join [lsearch -all -inline -not -exact $args ""] "; "
}

# HAND VALUES OF A THREE-POLE LOOP
proc loop_magnitude {gain poles frequency} {
    set magnitude $gain
    foreach pole $poles {
        set magnitude [expr {$magnitude/sqrt(1 + ($frequency/$pole)**2)}]
    }
    return $magnitude
}

proc unity_crossing {gain poles} {
    set low 0.0
    set high 9.0
    for {set step 0} {$step < 100} {incr step} {
        set middle [expr {($low + $high)/2}]
        if {[loop_magnitude $gain $poles [expr {10**$middle}]] >= 1} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {10**$low}
}

proc phase_margin {poles frequency} {
    set margin 180.0
    foreach pole $poles {
        set margin [expr {$margin - atan($frequency/$pole)*180/acos(-1)}]
    }
    return $margin
}

proc loop_parameters {polarity gain poles} {
    lassign $poles pole1 pole2 pole3
    list polarity $polarity gain $gain pole1 $pole1 pole2 $pole2 pole3 $pole3
}

# AC
test ac_negative_margin {an unstable loop prints its true negative margin, which fails the row} -body {
    set gain 1e5
    set poles {1e3 5e6 20e6}
    set crossing [unity_crossing $gain $poles]
    set margin [phase_margin $poles $crossing]

    # The phase at 1 Hz is near 0 and the gain crosses 0 dB once, so the block
    # does not fall back to 0. It prints the true margin because cph() keeps the
    # phase below -180 deg, where vp() would have wrapped it to margin + 360.
    set values [run_block ac_negative_margin ac ac_three_pole.sp [loop_parameters 1 $gain $poles]]
    problems \
        [expr {$margin < -20 && $margin + 360 > 60 ? "" : "hand margin $margin is no test of wrapping"}] \
        [below $values pm_deg 60] \
        [within $values pm_deg $margin 1.0]
} -result {}

test ac_positive_margin {a stable loop prints the hand gain, crossing and margin} -body {
    set gain 1e4
    set poles {1e3 30e6 200e6}
    set crossing [unity_crossing $gain $poles]
    set margin [phase_margin $poles $crossing]
    set gain_db [expr {20*log10([loop_magnitude $gain $poles 1.0])}]

    set values [run_block ac_positive_margin ac ac_three_pole.sp [loop_parameters 1 $gain $poles]]
    problems \
        [within $values pm_deg $margin 1.0] \
        [within $values gbw_mhz [expr {$crossing/1e6}] [expr {0.01*$crossing/1e6}]] \
        [within $values gain_db $gain_db 0.1]
} -result {}

test ac_low_first_pole {a loop whose first pole is at 20 Hz reads its gain at 1 Hz, not later in the sweep} -body {
    set gain 1e5
    set poles {20 5e6 50e6}
    set crossing [unity_crossing $gain $poles]
    set margin [phase_margin $poles $crossing]
    set gain_db [expr {20*log10([loop_magnitude $gain $poles 1.0])}]

    set values [run_block ac_low_first_pole ac ac_three_pole.sp [loop_parameters 1 $gain $poles]]
    problems \
        [within $values pm_deg $margin 1.0] \
        [within $values gbw_mhz [expr {$crossing/1e6}] [expr {0.01*$crossing/1e6}]] \
        [within $values gain_db $gain_db 0.1]
} -result {}

test ac_no_crossing {a loop still above 0 dB at the end of the sweep prints failing values and says why} -body {
    set values [run_block ac_no_crossing ac ac_three_pole.sp [loop_parameters 1 1e4 {10e6 1e9 10e9}]]
    problems \
        [within $values gbw_mhz -1 0] \
        [within $values pm_deg 0 0] \
        [says $values {^ac: gain crosses 0 dB 0 times falling}]
} -result {}

test ac_below_unity {a loop below 0 dB everywhere prints failing values and says why} -body {
    set values [run_block ac_below_unity ac ac_three_pole.sp [loop_parameters 1 0.5 {1e3 30e6 200e6}]]
    problems \
        [within $values gbw_mhz -1 0] \
        [within $values pm_deg 0 0] \
        [says $values {^ac: gain crosses 0 dB 0 times falling}]
} -result {}

test ac_inverting {a loop whose phase at 1 Hz is 180 deg prints failing values and says why} -body {
    set values [run_block ac_inverting ac ac_three_pole.sp [loop_parameters -1 1e4 {1e3 30e6 200e6}]]
    problems \
        [within $values gbw_mhz -1 0] \
        [within $values pm_deg 0 0] \
        [says $values {^ac: phase at 1 Hz is}]
} -result {}

test ac_three_crossings {a resonant peak that lifts the gain back above 0 dB prints failing values and says why} -body {
    set values [run_block ac_three_crossings ac ac_resonant.sp {gain 1e4 pole1 1e3 resonance 30e6 quality 10}]
    problems \
        [within $values gbw_mhz -1 0] \
        [within $values pm_deg 0 0] \
        [says $values {^ac: gain crosses 0 dB 2 times falling and 1 times rising}]
} -result {}

# SLEW
set slope 5e6
set expected [expr {$slope/1e6}]

test slew_rise_first {a rising then a falling ramp of 5 V/us read 5 V/us on both edges} -body {
    set values [run_block slew_rise_first slew slew_ramp.sp \
        [list start 0.5 finish 1.5 first 0.5u second 2.5u slope $slope]]
    problems \
        [within $values sr_rise_vus $expected [expr {0.01*$expected}]] \
        [within $values sr_fall_vus $expected [expr {0.01*$expected}]]
} -result {}

test slew_fall_first {a falling then a rising ramp of 5 V/us read 5 V/us on both edges} -body {
    set values [run_block slew_fall_first slew slew_ramp.sp \
        [list start 1.5 finish 0.5 first 0.5u second 2.5u slope $slope]]
    problems \
        [within $values sr_rise_vus $expected [expr {0.01*$expected}]] \
        [within $values sr_fall_vus $expected [expr {0.01*$expected}]]
} -result {}

test slew_flat {a dead output prints failing rates on both edges and says why} -body {
    set values [run_block slew_flat slew slew_flat.sp {level 0.5}]
    problems \
        [within $values sr_rise_vus -1 0] \
        [within $values sr_fall_vus -1 0] \
        [says $values {^slew: output never rose}] \
        [says $values {^slew: output never fell}]
} -result {}

test slew_stuck_high {an output that rises and never falls prints the rise and a failing fall} -body {
    set values [run_block slew_stuck_high slew slew_ramp.sp \
        [list start 0.5 finish 1.5 first 0.5u second 20u slope $slope]]
    problems \
        [within $values sr_rise_vus $expected [expr {0.01*$expected}]] \
        [within $values sr_fall_vus -1 0] \
        [says $values {^slew: output never fell}]
} -result {}

# PSRR
test psrr_lowpass {a low-pass from the supply with its pole at 4 kHz reads its hand rejection at 200 kHz} -body {
    set pole 4e3
    set rejection [expr {10*log10(1 + (200e3/$pole)**2)}]
    set values [run_block psrr_lowpass psrr bench_psrr_lowpass.sp [list pole $pole]]
    problems \
        [within $values psrr_db $rejection 0.1]
} -result {}

test psrr_below_limit {a divider of 39.9 dB reads 39.9 dB, which fails the 40 dB row} -body {
    set values [run_block psrr_below_limit psrr bench_psrr_divider.sp \
        [list transfer [expr {10**(-39.9/20)}]]]
    problems \
        [within $values psrr_db 39.9 0.01] \
        [below $values psrr_db 40]
} -result {}

test psrr_above_limit {a divider of 40.1 dB reads 40.1 dB, which passes the 40 dB row} -body {
    set values [run_block psrr_above_limit psrr bench_psrr_divider.sp \
        [list transfer [expr {10**(-40.1/20)}]]]
    problems \
        [within $values psrr_db 40.1 0.01] \
        [at_least $values psrr_db 40]
} -result {}

test psrr_flat_supply {a supply without ripple prints a failing value and says why} -body {
    set values [run_block psrr_flat_supply psrr bench_psrr_flat.sp {level 3.3}]
    problems \
        [within $values psrr_db 0 0] \
        [says $values {^psrr: ripple at 200 kHz is 0}]
} -result {}

test psrr_held_output {an output without ripple prints a failing value, not an infinite rejection} -body {
    set values [run_block psrr_held_output psrr bench_psrr_held.sp {level 1.65}]
    problems \
        [within $values psrr_db 0 0] \
        [says $values {^psrr: ripple at 200 kHz is 1\S* V on vdd and 0}]
} -result {}

test psrr_amplified {an output ripple twice that of the supply prints a failing value and says why} -body {
    set values [run_block psrr_amplified psrr bench_psrr_gain.sp {gain 2}]
    problems \
        [within $values psrr_db 0 0] \
        [says $values {^psrr: supply to output is -6\.0\d* dB of rejection}]
} -result {}

# OFFSET
# The block reads out - inp, so the hand value holds the follower's gain error as well.
proc follower_offset {level offset gain} {
    expr {($gain*$offset - $level)/(1 + $gain)*1000}
}

test offset_positive {a follower with +3 mV of input offset reads its hand offset with its sign} -body {
    set parameters {level 1.65 offset 3m gain 1e4}
    set values [run_block offset_positive offset bench_offset_follower.sp $parameters]
    problems \
        [within $values vos_mv [follower_offset 1.65 3e-3 1e4] 0.01]
} -result {}

test offset_negative {a follower with -2 mV of input offset reads its hand offset with its sign} -body {
    set parameters {level 1.65 offset -2m gain 1e4}
    set values [run_block offset_negative offset bench_offset_follower.sp $parameters]
    problems \
        [within $values vos_mv [follower_offset 1.65 -2e-3 1e4] 0.01]
} -result {}

# SUPPLY CURRENT
test op_drawn {a supply that feeds 120 uA into its load reads 120 uA} -body {
    set values [run_block op_drawn op bench_op_supply.sp {level 3.3 load 120u back 0}]
    problems \
        [within $values idd_ua 120 1.2]
} -result {}

test op_fed_back {a supply that takes in more current than it delivers prints a failing value and says why} -body {
    set values [run_block op_fed_back op bench_op_supply.sp {level 3.3 load 1u back 5u}]
    problems \
        [within $values idd_ua 1e6 0] \
        [says $values {^op: the supply carries -4(\.0\d*)? uA}]
} -result {}

# POWER-DOWN CURRENT
test pd_leakage {a supply that feeds 37 nA into a leakage path reads 37 nA} -body {
    set values [run_block pd_leakage pd bench_pd_leakage.sp {level 3.3 leakage 37n back 0}]
    problems \
        [within $values ipd_na 37 0.37]
} -result {}

test pd_fed_back {a supply that takes in more current than it delivers prints a failing value and says why} -body {
    set values [run_block pd_fed_back pd bench_pd_leakage.sp {level 3.3 leakage 10n back 25n}]
    problems \
        [within $values ipd_na 1e6 0] \
        [says $values {^pd: the supply carries -15(\.0\d*)? nA}]
} -result {}

# REFERENCE CURRENT
test bias_sunk {a reference that sinks 2.88 uA from ibias and draws 7.5 uA of its own reads both apart} -body {
    set values [run_block bias_sunk bias bench_bias_sink.sp {level 3.3 sink 2.88u own 7.5u}]
    problems \
        [within $values idel_ua 2.88 0.0288] \
        [within $values iref_ua 7.5 0.075]
} -result {}

test bias_sourced {a reference that drives 1 uA into ibias prints a failing value and says why} -body {
    set values [run_block bias_sourced bias bench_bias_sink.sp {level 3.3 sink -1u own 7.5u}]
    problems \
        [within $values idel_ua -1 0] \
        [says $values {^bias: the reference sinks -1(\.0\d*)? uA from ibias}]
} -result {}

test bias_own_fed_back {a reference that feeds 2 uA back into the supply prints a failing value and says why} -body {
    set values [run_block bias_own_fed_back bias bench_bias_sink.sp {level 3.3 sink 2.88u own -2u}]
    problems \
        [within $values iref_ua 1e6 0] \
        [says $values {^bias: the supply carries -2(\.0\d*)? uA}]
} -result {}

# START-UP
# The block ramps the supply over 1 us, then again over 1 ms after alterparam.
test startup_edge {a bias_ok edge 0.7 us after each ramp reads 1.7 us and 1000.7 us} -body {
    set values [run_block startup_edge startup bench_startup_edge.sp {ramp 1u level 3.3 delay 0.7u}]
    problems \
        [within $values startup_fast_us 1.705 0.017] \
        [within $values startup_slow_us 1000.705 1.0]
} -result {}

test startup_late {a bias_ok edge 5 us after each ramp reads 6 us and 1005 us, which fail both rows} -body {
    set values [run_block startup_late startup bench_startup_edge.sp {ramp 1u level 3.3 delay 5u}]
    problems \
        [within $values startup_fast_us 6.005 0.06] \
        [within $values startup_slow_us 1005.005 1.0] \
        [at_least $values startup_fast_us 3] \
        [at_least $values startup_slow_us 1002]
} -result {}

test startup_after_window {a bias_ok edge 30 us after each ramp, past both runs, prints failing values and says why} -body {
    set values [run_block startup_after_window startup bench_startup_edge.sp {ramp 1u level 3.3 delay 30u}]
    problems \
        [within $values startup_fast_us 1e6 0] \
        [within $values startup_slow_us 1e6 0] \
        [says $values {^startup: bias_ok never rose above half the supply within 20 us}] \
        [says $values {^startup: bias_ok never rose above half the supply within 1\.02 ms}]
} -result {}

test startup_never {a bias_ok that stops at 0.45 of the supply prints failing values and says why} -body {
    set values [run_block startup_never startup bench_startup_low.sp {ramp 1u level 3.3}]
    problems \
        [within $values startup_fast_us 1e6 0] \
        [within $values startup_slow_us 1e6 0] \
        [says $values {^startup: bias_ok never rose above half the supply within 20 us}] \
        [says $values {^startup: bias_ok never rose above half the supply within 1\.02 ms}]
} -result {}

test startup_falling {a bias_ok that is high as soon as the supply holds 1.8 V reads that time, and one that then falls does not rise again} -body {
    set values [run_block startup_falling startup bench_startup_falling.sp {ramp 1u level 3.3 delay 0.7u}]
    problems \
        [within $values startup_fast_us 0.5455 0.011] \
        [within $values startup_slow_us 545.5 1.0]
} -result {}

test startup_glitch {a pulse on bias_ok while the supply is below 1.8 V is not a rise} -body {
    set values [run_block startup_glitch startup bench_startup_glitch.sp {ramp 1u level 3.3 glitch 0.4u delay 0.7u}]
    problems \
        [within $values startup_fast_us 1.705 0.017] \
        [within $values startup_slow_us 1000.705 1.0]
} -result {}

test startup_glitch_valid {a pulse on bias_ok once the supply holds 1.8 V is its first rise} -body {
    set values [run_block startup_glitch_valid startup bench_startup_glitch.sp {ramp 1u level 3.3 glitch 0.7u delay 0.9u}]
    problems \
        [within $values startup_fast_us 0.705 0.004] \
        [within $values startup_slow_us 1000.905 1.0]
} -result {}

file delete -force $work
cleanupTests
