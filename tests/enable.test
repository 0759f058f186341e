source [file join [file dirname [file normalize [info script]]] common.tcl]

set cases [file join $root tests cases]
set work [scratch_folder enable]

# The circuits are synthetic, so no kit start-up file may be read from the home folder.
# signoff sets its own start-up folder for the run on the kit.
set env(SPICE_USERINIT_DIR) $work

# BENCH TEXT
proc measurement_block {} {
    set lines [split [slurp [file join $::root benches enable.sp]] \n]
    set start [lsearch -exact $lines "* MEASURE"]
    set end [lsearch -exact $lines "* END MEASURE"]
    if {$start < 0 || $end < $start} {
        error "benches/enable.sp has no * MEASURE ... * END MEASURE block"
    }
    join [lrange $lines [expr {$start + 1}] [expr {$end - 1}]] \n
}

# RUN ON A SYNTHETIC CIRCUIT
proc run_block {name circuit parameters {edits {}}} {
    set deck [file join $::work $name.sp]
    write $deck [join [list \
        "$name, synthetic circuit for the enable measurement" \
        ".param [join [lmap {key value} $parameters {string cat $key = $value}]]" \
        ".include [file join $::cases $circuit]" \
        ".control" "set num_threads=1" [string map $edits [measurement_block]] ".endc" ".end" ""] \n]

    set status [catch {exec ngspice -b $deck 2>@1} log]
    set void {^\s*(Error|error:|ERROR|Fatal|FATAL)|^Warning from checkvalid|^Warning: (upper|lower) limit|failed!|Timestep too small|aborted|no such command|Undefined parameter}
    if {$status || [regexp -line "^.*($void).*\$" $log problem]} {
        error "ngspice run $name is void: [expr {[info exists problem] ? $problem : $log}]"
    }
    read_values $log
}

proc read_values {log} {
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

proc says {values pattern} {
    if {![regexp -line $pattern [dict get $values log]]} {
        return "no message matching $pattern"
    }
    return ""
}

proc problems {args} {
    join [lsearch -all -inline -not -exact $args ""] "; "
}

# HAND VALUES
# Enable crosses half the supply 0.5 ns into its 1 ns edge, and out starts its ramp 1 ns
# after the release. The band is 0.1 % of VDD/2 around the level that the ramp ends at.
proc settle_time {level release ramp offset} {
    set target [expr {$level/2 + $offset}]
    expr {($release + 1.5e-9 + $ramp*(1 - 1e-3*$level/2/$target))*1e6}
}

# SETTLING
test enable-final-worst {the slower final pulse reads its hand settling time, against the offset read at its end} -body {
    set values [run_block final_worst enable_settle.sp {level 3.3 first 1.5u second 2u ramp 1u offset 3m}]
    set expected [settle_time 3.3 2e-6 1e-6 3e-3]
    problems \
        [within $values settle_us $expected [expr {0.01*$expected}]] \
        [says $values {^enable: pulse 1 settled 2\.50\d* us}]
} -result {}

test enable-first-worst {the slower first pulse reads its hand settling time} -body {
    set values [run_block first_worst enable_settle.sp {level 3.3 first 2.5u second 1u ramp 1u offset -3m}]
    set expected [settle_time 3.3 2.5e-6 1e-6 -3e-3]
    problems \
        [within $values settle_us $expected [expr {0.01*$expected}]] \
        [says $values {^enable: pulse 2 settled 2\.00\d* us}]
} -result {}

test enable-offset-near {an offset of 49 mV at the end of the final pulse is judged against} -body {
    set values [run_block offset_near enable_settle.sp {level 3.3 first 1.5u second 2u ramp 1u offset 49m}]
    set expected [settle_time 3.3 2e-6 1e-6 49e-3]
    problems \
        [within $values settle_us $expected [expr {0.01*$expected}]]
} -result {}

test enable-offset-far {an offset of 51 mV at the end of the final pulse prints a failing value and says why} -body {
    set values [run_block offset_far enable_settle.sp {level 3.3 first 1.5u second 2u ramp 1u offset 51m}]
    problems \
        [within $values settle_us 1000 0] \
        [says $values {^enable: out - inp is more than 50 mV from 0 at the end of the final pulse}]
} -result {}

# DEAD OUTPUT
test enable-dead {an output that stops just below VDD/4 in the first pulse counts that pulse's on-time} -body {
    set values [run_block dead enable_dead.sp {level 3.3 peak 0.8}]
    problems \
        [within $values settle_us 8 0.08] \
        [says $values {^enable: pulse 1 never took out above VDD/4}] \
        [says $values {^enable: pulse 2 settled}]
} -result {}

test enable-unsettled {an output that passes VDD/4 but ends a pulse outside the band counts that pulse's on-time} -body {
    set values [run_block unsettled enable_dead.sp {level 3.3 peak 0.85}]
    problems \
        [within $values settle_us 8 0.08] \
        [says $values {^enable: out was outside the band at the end of pulse 1}]
} -result {}

# ORDER OF BIAS_OK AND CLAMP
test enable-release-after {a clamp released 10 ns after bias_ok rose passes the order check} -body {
    set values [run_block release_after enable_early.sp {level 3.3 ready 1.49u rest 0}]
    set expected [settle_time 3.3 1.5e-6 1e-6 0]
    problems \
        [within $values settle_us $expected [expr {0.01*$expected}]]
} -result {}

test enable-release-before {a clamp released 10 ns before bias_ok rose counts that pulse's on-time and says why} -body {
    set values [run_block release_before enable_early.sp {level 3.3 ready 1.51u rest 0}]
    problems \
        [within $values settle_us 8 0.08] \
        [says $values {^enable: clamp fell at 2\.50\d* us in pulse 1, before bias_ok rose}]
} -result {}

test enable-stale-bias {a bias_ok left high from the last pulse is no rise, so the release counts the on-time} -body {
    set values [run_block stale_bias enable_early.sp {level 3.3 ready 1u rest 3.3}]
    problems \
        [within $values settle_us 76 0.76] \
        [says $values {^enable: clamp fell at 21\.50\d* us in pulse 2, before bias_ok rose}]
} -result {}

# CLAMP HOLD
test enable-held-low {an output at 90 mV while the clamp is high passes} -body {
    set values [run_block held_low enable_leak.sp {level 3.3 leak 0.09}]
    set expected [settle_time 3.3 1.5e-6 1e-6 0]
    problems \
        [within $values settle_us $expected [expr {0.01*$expected}]]
} -result {}

test enable-held-high {an output at 110 mV while the clamp is high prints a failing value and says why} -body {
    set values [run_block held_high enable_leak.sp {level 3.3 leak 0.11}]
    problems \
        [within $values settle_us 1000 0] \
        [says $values {^enable: v\(out\) reached 0\.11\d* V while clamp was high}]
} -result {}

# A transient cut at 60 us stands in for one that stopped early, whose partial waveform
# would otherwise read as settled.
test enable-ended-early {a transient that ends before 96 us prints a failing value and says why} -body {
    set values [run_block ended_early enable_settle.sp {level 3.3 first 1.5u second 2u ramp 1u offset 3m} \
        {{tran 50n 96u} {tran 50n 60u}}]
    problems \
        [within $values settle_us 1000 0] \
        [says $values {^enable: the transient ended at 60 us, before 96 us}]
} -result {}

test enable-ended-on-time {a transient that reaches 96 us is judged as usual} -body {
    set values [run_block ended_on_time enable_settle.sp {level 3.3 first 1.5u second 2u ramp 1u offset 3m}]
    expr {[dict get $values settle_us] < 1000 && ![regexp {transient ended} [dict get $values log]]}
} -result 1

# EN HELD LOW ON THE KIT
# The bench runs under signoff sim at tt on the schematic, from a copy whose en is tied to
# vss while the sequencer still drives clamp. The reference never starts, so every pulse
# counts its on-time, and the final pulse's 10 us is the worst.
proc held_low_run {} {
    set library [file join $::root build sequencer sequencer.so]
    if {![file exists $library]} {
        error "$library is missing; make test builds it"
    }
    set deck [file join $::work enable_en_low.sp]
    set text [slurp [file join $::root benches enable.sp]]
    if {![regsub -line {^Adrive \[en_d clamp_d\] \[en clamp\] driver$} $text \
            "Adrive \[en_d clamp_d\] \[en_unused clamp\] driver\nVheld en 0 0" text]} {
        error "benches/enable.sp has no driver line for en and clamp"
    }
    write $deck $text

    set configuration [file join $::work opamp.toml]
    set settings [slurp [file join $::root signoff opamp.toml]]
    if {![regsub -line {^deck = "benches/enable\.sp"$} $settings "deck = \"$deck\"" settings]} {
        error "signoff/opamp.toml has no enable bench"
    }
    write $configuration $settings

    set cells [file join $::work cells]
    set run [run_tool netlist [file join $::root design opamp_sizes.json] $cells]
    if {[dict get $run code]} {
        error "netlist failed: [dict get $run stderr]"
    }

    # signoff sim exits non-zero when the row is missed, as it must be here.
    set out [file join $::work signoff]
    set here [pwd]
    cd $::root
    catch {exec signoff sim $configuration enable --schematic --corner tt --samples 0 \
        -D cells=$cells --out $out -j 1 2>@1} summary
    cd $here
    set log [file join $out spec enable tt run.log]
    if {![file exists $log]} {
        error "signoff sim left no run log: $summary"
    }
    return [dict merge [read_values [slurp $log]] [dict create summary $summary]]
}

test enable-en-low {with en held low every pulse counts its on-time, and the row is missed} -body {
    set values [held_low_run]
    problems \
        [within $values settle_us 10 0.1] \
        [says $values {^enable: pulse 1 never took out above VDD/4}] \
        [says $values {^enable: pulse 4 never took out above VDD/4}] \
        [expr {[regexp -line {^row settle, missed} [dict get $values summary]] ? "" : "signoff did not report the row missed: [dict get $values summary]"}]
} -result {}

file delete -force $work
cleanupTests
