source [file join [file dirname [file normalize [info script]]] common.tcl]
package require todamp

set scratch [scratch_folder refine]
set cache $testTables
set config [file join $root signoff opamp.toml]
set design [file join $root design opamp.spec]
set designText [slurp $design]
set signed [lmap corner [dict get [::todamp::corners::read $config $root] corners] {dict get $corner name}]

# A PATH whose signoff is the stand-in of tests/cases, which copies planted figures
set standIn [file join $scratch bin]
file mkdir $standIn
file link -symbolic [file join $standIn signoff] [file join $root tests cases refine_signoff.sh]

# A copy of design/opamp.spec with one line changed
proc spec_variant {name from to} {
    if {[string first $from $::designText] < 0} {
        return -code error "spec variant $name: '$from' not found"
    }
    set path [file join $::scratch $name.spec]
    write $path [string map [list $from $to] $::designText]
    return $path
}

# PLANTED FIGURES
# figures: row -> value at every corner, with places -> value pairs to override
proc planted {name figures {overrides {}} {corners ""}} {
    if {![llength $corners]} {
        set corners $::signed
    }
    set lines [list "row,where,value,unit,netlist"]
    foreach {row value} $figures {
        foreach corner $corners {
            set shown $value
            if {[dict exists $overrides "$row $corner"]} {
                set shown [dict get $overrides "$row $corner"]
            }
            if {$shown ne "absent"} {
                lappend lines "$row,$corner,$shown,unit,schematic"
            }
        }
    }
    set path [file join $::scratch $name.csv]
    write $path [join $lines \n]\n
    return $path
}

proc planted_mismatch {name figures {overrides {}}} {
    set lines [list "row,where,value,unit,netlist"]
    foreach {row value} $figures {
        for {set sample 1} {$sample <= 30} {incr sample} {
            set shown $value
            if {[dict exists $overrides "$row $sample"]} {
                set shown [dict get $overrides "$row $sample"]
            }
            lappend lines "${row}_mc,tt sample $sample,$shown,unit,schematic"
        }
    }
    set path [file join $::scratch $name.csv]
    write $path [join $lines \n]\n
    return $path
}

# Every row on its target with margin, so that no economy step follows a pass
set passing {gain 81 gbw 11 pm 66.5 sr_rise 5.5 sr_fall 5.5 idd 110}
set delivered {bias_least 2.73 bias_supply 9.5}

proc refine_planted {corners mismatch args} {
    set saved $::env(PATH)
    set ::env(PATH) "$::standIn:$saved"
    set ::env(REFINE_PLANTED) $corners
    set ::env(REFINE_PLANTED_MISMATCH) $mismatch
    if {![info exists ::env(REFINE_PLANTED_BIAS)]} {
        set ::env(REFINE_PLANTED_BIAS) [planted bias $::delivered]
    }
    if {"--work" ni $args} {
        lappend args --work [file join $::scratch work]
    }
    # The bias bench is planted, so the reference is taken from the committed sizes rather
    # than sized again from bias_floor, which takes seconds a run.
    if {"--from" ni $args && "--reference" ni $args} {
        lappend args --reference [file join $::root design opamp_sizes.json]
    }
    set run [run_tool refine $::design --cache $::cache -j 1 {*}$args]
    set ::env(PATH) $saved
    unset ::env(REFINE_PLANTED_BIAS)
    return $run
}

# The context of the committed run: the currents of the reference as doc/refine.out prints them
proc committed_context {} {
    set context [::todamp::refine::context [::todamp::spec::read $::design] $::config $::cache]
    set found 0
    foreach {- name delivered own} [regexp -all -inline -line \
            {^reference at (\S+) +delivers (\S+) uA to M8 and draws (\S+) uA} [slurp [file join $::root doc refine.out]]] {
        dict set context corners $name bias [expr {$delivered * 1e-6}]
        dict set context corners $name own [expr {$own * 1e-6}]
        incr found
    }
    if {$found != [dict size [dict get $context corners]]} {
        return -code error "doc/refine.out gives the reference's currents at $found corners"
    }
    return [::todamp::refine::take_reference $context [::todamp::sizes::read [file join $::root design opamp_sizes.json]]]
}

# WORST CORNER
test refine-worst-min {the least is the worst of a row with a minimum, in both orders} -body {
    list [::todamp::refine::worst {tt 5 ss_cold 4} min] [::todamp::refine::worst {tt 4 ss_cold 5} min]
} -result {{ss_cold 4} {tt 4}}

test refine-worst-max {the greatest is the worst of a row with a maximum, in both orders} -body {
    list [::todamp::refine::worst {tt 5 ss_cold 4} max] [::todamp::refine::worst {tt 4 ss_cold 5} max]
} -result {{tt 5} {ss_cold 5}}

test refine-worst-text {a figure that is not a number is an error, not a worst} -body {
    list [catch {::todamp::refine::worst {tt 5 ss_cold nan} min} message] $message
} -result {1 {refine: figure at ss_cold is not a number: 'nan'}}

test refine-worst-none {no figures at all is an error} -body {
    catch {::todamp::refine::worst {} min}
} -result 1

# KNOB CHOICE
test refine-rise-knob {a short rising edge takes M5 while I5/Cc is the lower limit and M7 otherwise, in both orders} -body {
    list [::todamp::refine::rise_knob 4.8 5.6] [::todamp::refine::rise_knob 5.6 4.8]
} -result {n5 n7}

test refine-bandwidth-knob {a short bandwidth takes the knob with the least phase margin lost per MHz, in both orders} -body {
    list [::todamp::refine::bandwidth_knob {n5 {1.6 1.65} gm_id_pair {4.9 0.58}}] \
        [::todamp::refine::bandwidth_knob {n5 {4.9 0.58} gm_id_pair {1.6 1.65}}]
} -result {n5 gm_id_pair}

test refine-bandwidth-knob-none {a knob that gains no bandwidth is never taken, and none may be left} -body {
    list [::todamp::refine::bandwidth_knob {n5 {0.1 -0.2} gm_id_pair {3 0.5}}] \
        [::todamp::refine::bandwidth_knob {n5 {0.1 0} gm_id_pair {0.1 -1}}]
} -result {gm_id_pair {}}

test refine-bandwidth-knob-garbled {a cost that is not a pair of numbers is an error} -body {
    list [catch {::todamp::refine::bandwidth_knob {n5 {1.6 nan}}} message] $message
} -result {1 {refine: the cost of n5 is not a pair of numbers: '1.6 nan'}}

# Finding 13 of the design review: at the corner where the phase margin binds (ff_hot), one more
# unit of M5 costs less phase margin per MHz than a higher gm/ID of the wide pair.
test refine-bandwidth-finding-13 {on the committed sizes at ff_hot a unit of M5 is cheaper than a wider pair} -body {
    set context [committed_context]
    lassign [::todamp::refine::knobs_from $context [::todamp::sizes::read [file join $root design opamp_sizes.json]]] \
        context knobs
    set costs [::todamp::refine::bandwidth_costs $context $knobs ff_hot]
    list [::todamp::refine::bandwidth_knob $costs] [expr {[lindex [dict get $costs n5] 1] > 0}]
} -result {n5 1}

# PLANTED FIGURES
test refine-planted-pass {figures that hold with margin end the run after one iteration and write the sizes} -body {
    set json [file join $scratch pass.json]
    set run [refine_planted [planted pass $passing] [planted_mismatch pass_mc $passing] --json $json]
    list [dict get $run code] [regexp {every row holds .* after 1 iterations} [dict get $run stdout]] \
        [string match "*\"written_by\": \"todampsizer refine $design\"*" [slurp $json]]
} -result {0 1 1}

test refine-out-of-reach {a bandwidth that never holds stops at the iteration limit, names the row and writes the best sizing with it} -body {
    set json [file join $scratch reach.json]
    set figures [dict replace $passing gbw 9]
    set run [refine_planted [planted reach $figures] [planted_mismatch reach_mc $figures] \
        --iterations 3 --json $json]
    set sizes [::todamp::sizes::read $json]
    list [dict get $run code] \
        [regexp {stopped after 3 iterations .* because the count of 3 iterations is spent} [dict get $run stdout]] \
        [regexp -line {^gbw +9 tt +10 no +11 no$} [dict get $run stdout]] \
        [dict get $sizes met gbw] [dict get $sizes held gbw] [dict get $sizes met pm] [dict get $sizes figures gbw_mhz] \
        [dict exists $sizes reference]
} -result {1 1 1 false false true 9 1}

# A row past its limit but short of the margin: the console and the sizes file both say met
# and not held.
test refine-verdicts-agree {a rising edge that meets its limit but not its margin is met and not held, on the console and in the sizes file} -body {
    set json [file join $scratch margin_only.json]
    set figures [dict replace $passing sr_rise 5.398]
    set run [refine_planted [planted margin_only $figures] [planted_mismatch margin_only_mc $figures] \
        --iterations 1 --json $json]
    set sizes [::todamp::sizes::read $json]
    list [dict get $run code] [regexp -line {^sr_rise +5.398 tt +5 yes +5.5 no$} [dict get $run stdout]] \
        [dict get $sizes met sr_rise] [dict get $sizes held sr_rise] [dict get $sizes held gain]
} -result {1 1 true false true}

test refine-economy {a sizing with figures to spare is followed by a step of economy, and the sizing of least supply current is kept} -body {
    set figures [dict replace $passing gbw 12.5 pm 72 sr_rise 6.2 sr_fall 7]
    set run [refine_planted [planted spare_pass $figures] [planted_mismatch spare_pass_mc $figures] --iterations 3]
    list [dict get $run code] [regexp -line {^2 +economy: } [dict get $run stdout]] \
        [regexp {every row holds .* after 3 iterations .* of iteration 1:} [dict get $run stdout]]
} -result {0 1 1}

test refine-no-knob {a supply current that no source can give up stops refine before the count and says why} -body {
    set json [file join $scratch stuck.json]
    set figures [dict replace $passing idd 200 sr_rise 5.5 sr_fall 5.5 gbw 11]
    set run [refine_planted [planted stuck $figures] [planted_mismatch stuck_mc $figures] --json $json]
    list [dict get $run code] [regexp {stopped after 1 iterations .* because no knob moves against idd} \
        [dict get $run stdout]] [dict get [::todamp::sizes::read $json] met idd]
} -result {1 1 false}

test refine-idd-output {a supply current over its target takes units from M7 where the rising edge leaves them spare} -body {
    set figures [dict replace $passing idd 140 sr_rise 7 sr_fall 5.5 gbw 11]
    set run [refine_planted [planted spare $figures] [planted_mismatch spare_mc $figures] --iterations 2]
    regexp -line {^2 +M7 [0-9]+ units } [dict get $run stdout]
} -result 1

test refine-spare {units spare above a row's target, none at or below it} -body {
    set context [dict create spec [::todamp::spec::read $design]]
    list [::todamp::refine::spare $context {sr_rise {tt 5.5 ss_cold 7}} 20 sr_rise] \
        [::todamp::refine::spare $context {sr_rise {tt 11 ss_cold 6.9}} 20 sr_rise] \
        [::todamp::refine::spare $context {sr_rise {tt 6.9 ss_cold 5.49}} 20 sr_rise] \
        [::todamp::refine::spare $context {sr_rise {tt 5.6}} 20 sr_rise]
} -result {0 4 0 0}

test refine-target-stretch {the gain holds the stretch gain with its guard where that lies above the binding row's margin} -body {
    set targets {}
    foreach stretch {80 76 none} {
        set spec [dict create gain 70]
        if {$stretch ne "none"} {
            dict set spec gain_stretch $stretch
        }
        lappend targets [format %.2f [lindex [::todamp::refine::target [dict create spec $spec] gain] 2]]
    }
    set targets
} -result {80.50 77.00 77.00}

test refine-mismatch-miss {a sample short of the target sends refine on from that sizing at tt, and the sizes file says which} -body {
    set json [file join $scratch sample.json]
    set run [refine_planted [planted sample $passing] \
        [planted_mismatch sample_mc $passing {{sr_rise 7} 4.9}] --iterations 2 --json $json]
    set sizes [::todamp::sizes::read $json]
    list [dict get $run code] [regexp -line {tt sample 7 misses sr_rise: 4.9, wanted 5.5} [dict get $run stdout]] \
        [regexp -line {^2 +M[57] [0-9]+ units } [dict get $run stdout]] \
        [dict get $sizes met sr_rise_mc] [dict get $sizes figures sr_rise_vus_mc]
} -result {1 1 1 false 4.9}

test refine-mismatch-margin {a sample that holds the limit but not its 10 % margin sends refine on} -body {
    set run [refine_planted [planted margin $passing] \
        [planted_mismatch margin_mc $passing {{gbw 3} 10.5}] --iterations 1]
    list [dict get $run code] [regexp -line {tt sample 3 misses gbw: 10.5, wanted 11} [dict get $run stdout]]
} -result {1 1}

test refine-missing-op {a supply current missing from the op bench's figures is an error} -body {
    set run [refine_planted [planted no_op $passing {{idd ff_hot} absent}] [planted_mismatch no_op_mc $passing]]
    list [dict get $run code] [string match "*holds no figure of idd at ff_hot*" [dict get $run stderr]]
} -result {1 1}

test refine-missing-bias {a bias bench that prints no current is an error} -body {
    set env(REFINE_PLANTED_BIAS) [planted no_bias $delivered {{bias_least ss_cold} absent}]
    set run [refine_planted [planted bias_pass $passing] [planted_mismatch bias_pass_mc $passing]]
    list [dict get $run code] [string match "*holds no figure of bias_least at ss_cold*" [dict get $run stderr]]
} -result {1 1}

test refine-failing-bias {a bias bench that reads the current as failed (-1 uA) is an error} -body {
    set env(REFINE_PLANTED_BIAS) [planted sourced $delivered {{bias_least tt} -1}]
    set run [refine_planted [planted sourced_pass $passing] [planted_mismatch sourced_pass_mc $passing]]
    list [dict get $run code] [string match "*delivers no current to M8 at tt (-1 uA)*" [dict get $run stderr]]
} -result {1 1}

test refine-reference-printed {the currents of the bias bench are printed per corner and size the mirror unit on the least} -body {
    set env(REFINE_PLANTED_BIAS) [planted unequal $delivered {{bias_least ff_hot} 2.6 {bias_least ss_cold} 2.9}]
    set json [file join $scratch unequal.json]
    set run [refine_planted [planted unequal_pass $passing] [planted_mismatch unequal_pass_mc $passing] --json $json]
    list [dict get $run code] \
        [regexp -line {^reference at ff_hot +delivers 2.6 uA to M8 and draws 9.5 uA itself} [dict get $run stdout]] \
        [dict get [::todamp::sizes::read $json] ibias_ua]
} -result {0 1 2.6}

test refine-missing-figure {a figure missing from signoff's report is an error} -body {
    set run [refine_planted [planted missing $passing {{pm ss_cold} absent}] [planted_mismatch missing_mc $passing]]
    list [dict get $run code] [string match "*holds no figure of pm at ss_cold*" [dict get $run stderr]]
} -result {1 1}

test refine-garbled-figure {a figure that is not a number is an error, nan among them} -body {
    set codes {}
    foreach text {fast nan} {
        set run [refine_planted [planted garbled_$text $passing [list {gbw tt} $text]] \
            [planted_mismatch garbled_mc $passing]]
        lappend codes [dict get $run code] [string match "*gbw at tt is not a number: '$text'*" [dict get $run stderr]]
    }
    set codes
} -result {1 1 1 1}

test refine-failed-run {a run that signoff reports as failed is an error} -body {
    set path [file join $scratch failed.csv]
    write $path "ERROR\n"
    set run [refine_planted $path $path]
    list [dict get $run code] [string match "*SIGNOFF ERROR: planted failure*" [dict get $run stderr]]
} -result {1 1}

# CONDITIONS OF THE SPECIFICATION
# Every call of signoff sim, the bias bench and the samples among them, carries the load of the
# specification, and a supply other than that of tt moves every corner's.
test refine-conditions-load {every bench but the bias bench runs at the specification's load, and the first line names it} -body {
    set env(REFINE_PLANTED_LOG) [file join $scratch load.log]
    file delete $env(REFINE_PLANTED_LOG)
    set run [refine_planted [planted load $passing] [planted_mismatch load_mc $passing]]
    unset env(REFINE_PLANTED_LOG)
    set calls [split [string trim [slurp [file join $scratch load.log]]] \n]
    list [dict get $run code] [llength $calls] [llength [lsearch -all $calls "* --at cload=1e-11*"]] \
        [llength [lsearch -all $calls "* bias *--at*"]] [llength [lsearch -all $calls "* --at vdd=*"]] \
        [regexp {^refine: load 10 pF; supply tt 3.3 V, ss_cold 3 V, ff_hot 3.6 V(, [a-z_]+ 3(.6)? V)*\n} [dict get $run stdout]]
} -result {0 3 2 0 0 1}

test refine-conditions-supply {a supply of 3.0 V moves every corner by 3.0/3.3, in a call for each supply, and the figures are read back} -body {
    set env(REFINE_PLANTED_LOG) [file join $scratch supply.log]
    file delete $env(REFINE_PLANTED_LOG)
    set saved $design
    set design [spec_variant supply "vdd     3.3" "vdd     3.0"]
    set run [refine_planted [planted supply $passing {{pm ff_hot} 66.3}] [planted_mismatch supply_mc $passing]]
    set design $saved
    unset env(REFINE_PLANTED_LOG)
    set calls [split [string trim [slurp [file join $scratch supply.log]]] \n]
    list [dict get $run code] [llength $calls] \
        [llength [lsearch -all $calls "* --corner *ss_cold* --at cload=1e-11 --at vdd=2.72727"]] \
        [llength [lsearch -all $calls "* --corner *ff_hot* --at cload=1e-11 --at vdd=3.27273"]] \
        [llength [lsearch -all $calls "* --corner tt --at cload=1e-11 --at vdd=3"]] \
        [llength [lsearch -all $calls "sim * bias * --corner tt --at vdd=3"]] \
        [regexp -line {^1 .* 66.3 ff_hot } [dict get $run stdout]]
} -result [list 0 [expr {2 * [llength [lsort -unique [lmap corner [dict get [::todamp::corners::read $config $root] corners] {
    dict get $corner vdd}]]] + 1}] 1 1 2 1 1]

test refine-places {a place read back from signoff loses the conditions of --at, and keeps its sample} -body {
    list [::todamp::refine::place "tt cload=3e-11 vdd=3.1"] [::todamp::refine::place "tt cload=3e-11 sample 4"] \
        [::todamp::refine::place "ss_cold"]
} -result {tt {tt sample 4} ss_cold}

# The load passed or not: the committed cells in refine's simulate at tt with a copy of the
# specification at 30 pF, against signoff sim run directly at 30 pF and at its 10 pF default.
test refine-conditions-simulated {refine's simulate at 30 pF gives the rising edge of signoff sim at 30 pF, not that at 10 pF} -body {
    set spec [::todamp::spec::read [spec_variant load30 "cl      10p" "cl      30p"]]
    set context [::todamp::refine::context $spec $config $cache]
    dict set context corners [dict create tt [dict get $context corners tt]]
    dict set context root $root
    set committed [::todamp::sizes::read [file join $root design opamp_sizes.json]]
    set context [::todamp::refine::take_reference $context $committed]
    set folder [file join $scratch load30]
    lassign [::todamp::refine::simulate $context $committed $folder 2 slew 0 {sr_rise tt}] found
    set refined [dict get $found sr_rise tt]

    set direct {}
    foreach load {30p 10p} {
        set out [file join $scratch direct_$load]
        set here [pwd]
        cd $root
        catch {exec signoff sim $config slew --corner tt --schematic --samples 0 -j 1 \
            -D cells=[file join $folder cells] --at cload=$load --out $out 2>@1}
        cd $here
        lassign [::todamp::refine::read_values [file join $out spec values.csv] {sr_rise tt}] found
        dict set direct $load [dict get $found sr_rise tt]
    }
    puts [format "refine-conditions-simulated: refine %.4g V/us, signoff sim at 30 pF %.4g V/us, at 10 pF %.4g V/us" \
        $refined [dict get $direct 30p] [dict get $direct 10p]]
    list [expr {abs($refined / [dict get $direct 30p] - 1) <= 0.05}] \
        [expr {abs($refined / [dict get $direct 10p] - 1) > 0.2}]
} -result {1 1}

# BOUND AND SHARE OF THE REFERENCE
test refine-bound {a supply limit below the least current of any sizing stops refine before the amplifier is simulated} -body {
    set env(REFINE_PLANTED_LOG) [file join $scratch bound.log]
    file delete $env(REFINE_PLANTED_LOG)
    set env(REFINE_PLANTED_BIAS) [planted bound_bias $delivered {{bias_supply ff_hot} 140}]
    set run [refine_planted [planted bound $passing] [planted_mismatch bound_mc $passing]]
    unset env(REFINE_PLANTED_LOG)
    set calls [split [string trim [slurp [file join $scratch bound.log]]] \n]
    list [dict get $run code] [llength $calls] \
        [string match "*cannot be met: M7 needs at least 19 units of M8 for SR CL = 50 uA at tt,*at ff_hot the reference's own 140 uA*more than idd_max of 151 uA*" \
            [dict get $run stderr]]
} -result {1 1 1}

test refine-bound-edge {the bound holds a supply just inside the limit and refuses one just past it} -body {
    set context [dict create spec [dict create slew 5e6 cl 10e-12 idd_max 151e-6] corners \
        [dict create tt [dict create bias 2.5e-6 own 0]]]
    # 5 V/us into 10 pF is 50 uA, 20 units of 2.5 uA; with M5 and M8, 22 units draw 55 uA
    set inside [::todamp::refine::bound [dict set context corners tt own 95.9e-6]]
    set past [::todamp::refine::bound [dict set context corners tt own 96.1e-6]]
    list [expr {$inside eq ""}] [string match "*at least 20 units*151.1 uA*" $past]
} -result {1 1}

test refine-share {the reference and M8 over half of idd_max are named in one line with bias_floor} -body {
    set env(REFINE_PLANTED_BIAS) [planted share_bias $delivered {{bias_supply ff_hot} 75}]
    set run [refine_planted [planted share $passing] [planted_mismatch share_mc $passing] --iterations 1]
    list [llength [regexp -all -line -inline {^refine: warning: .*bias_floor.*$} [dict get $run stdout]]] \
        [string match "*the reference and M8 draw 77.7 uA, more than half of idd_max (151 uA)*" [dict get $run stdout]]
} -result {1 1}

# WORK FOLDER
test refine-work-emptied {a run starts from an empty work folder, with no iteration of an earlier run beside its own} -body {
    set work [file join $scratch work]
    file mkdir [file join $work iteration_9] [file join $work iteration_2_mismatch]
    set run [refine_planted [planted work $passing] [planted_mismatch work_mc $passing]]
    list [dict get $run code] [lsort [glob -tails -directory $work *]]
} -result {0 {iteration_1 iteration_1_mismatch reference}}

test refine-work-foreign {a work folder that holds a file refine did not write is refused and left as it was} -body {
    set work [file join $scratch foreign]
    file mkdir [file join $work iteration_3]
    write [file join $work notes.txt] "kept\n"
    set run [refine_planted [planted foreign $passing] [planted_mismatch foreign_mc $passing] --work $work]
    list [dict get $run code] [string match "*holds notes.txt, which refine did not write*" [dict get $run stderr]] \
        [lsort [glob -tails -directory $work *]]
} -result {1 1 {iteration_3 notes.txt}}

# CORNERS FROM THE CONFIGURATION
# A scratch configuration under build/ that includes the sign-off's and adds a corner
set configs [file join $root build test-refine-[pid]]
file mkdir $configs
proc scratch_config {name corner} {
    set path [file join $::configs $name.toml]
    write $path "include = \"signoff/opamp.toml\"\n\n$corner\n"
    return $path
}
set hot {[[corner]]
name = "ss_hot"
process = "ss"
vdd = 3.0
temp = 85
res = "wcs"
cap = "wcs"}

test refine-config-corner {a corner that a scratch configuration adds is simulated, measured and sized for} -body {
    set path [scratch_config hot $hot]
    set corners [concat $signed ss_hot]
    set env(REFINE_PLANTED_BIAS) [planted hot_bias $delivered {{bias_least ss_hot} 2.55} $corners]
    set env(REFINE_PLANTED_LOG) [file join $scratch hot.log]
    set run [refine_planted [planted hot $passing {{pm ss_hot} 66.2} $corners] \
        [planted_mismatch hot_mc $passing] --config $path --json [file join $scratch hot.json]]
    unset env(REFINE_PLANTED_LOG)
    set calls [split [string trim [slurp [file join $scratch hot.log]]] \n]
    list [dict get $run code] [llength $calls] \
        [llength [lsearch -all $calls "sim [file normalize $path] *"]] \
        [regexp -line {^reference at ss_hot +delivers 2.55 uA} [dict get $run stdout]] \
        [regexp -line {^1 .* 66.2 ss_hot } [dict get $run stdout]] \
        [dict get [::todamp::sizes::read [file join $scratch hot.json]] ibias_ua]
} -result {0 3 3 1 1 2.55}

foreach {name text message} {
    garbled {[[corner]]
name = "ss_hot"
process = "ss"
vdd = "high"
temp = 85} "vdd must be a number, not \"high\""
    missing-key {[[corner]]
name = "ss_hot"
process = "ss"
temp = 85} "has no vdd"
    twice {[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27} "corner tt is given twice"
} {
    test refine-config-$name "a configuration with a corner that cannot be used stops refine ($name)" -body {
        set run [refine_planted [planted config_$name $passing] [planted_mismatch config_${name}_mc $passing] \
            --config [scratch_config $name $text]]
        list [dict get $run code] [string match "*$message*" [dict get $run stderr]]
    } -result {1 1}
}

test refine-config-include-missing {a configuration whose include is missing stops refine} -body {
    set path [file join $configs lost.toml]
    write $path "include = \"signoff/lost.toml\"\n"
    set run [run_tool refine $design --cache $cache --work [file join $scratch work] --config $path]
    list [dict get $run code] [string match "*cannot read [file join $root signoff lost.toml]*" [dict get $run stderr]]
} -result {1 1}

test refine-config-include-loop {a configuration that includes itself stops refine} -body {
    set path [file join $configs loop.toml]
    write $path "include = \"[file join build test-refine-[pid] loop.toml]\"\n"
    set run [run_tool refine $design --cache $cache --work [file join $scratch work] --config $path]
    list [dict get $run code] [string match "*includes itself*" [dict get $run stderr]]
} -result {1 1}

test refine-config-list {an include may be a list, and the corners of every file add up in order} -body {
    set path [file join $configs list.toml]
    write [file join $configs alone.toml] "$hot\n"
    write $path "include = \[\"signoff/opamp.limits.toml\", \"[file join build test-refine-[pid] alone.toml]\"\]\n"
    set read [::todamp::corners::read $path $root]
    lmap corner [dict get $read corners] {dict get $corner name}
} -result {tt ss_cold ff_hot ss_hot}

# REPORT READER
test refine-values-header {a report without signoff's header is refused} -body {
    set path [file join $scratch header.csv]
    write $path "gain,tt,81,dB,schematic\n"
    catch {::todamp::refine::read_values $path {gain tt}} message
    string match "*does not start with signoff's header*" $message
} -result 1

test refine-values-quoted {a quoted place with a comma is read} -body {
    set path [file join $scratch quoted.csv]
    write $path "row,where,value,unit,netlist\noffset_sigma,\"tt, sigma of 30 samples\",2.5,mV,schematic\n"
    lindex [::todamp::refine::read_values $path {offset_sigma {{tt, sigma of 30 samples}}}] 0
} -result {offset_sigma {{tt, sigma of 30 samples} 2.5}}

# SPECIFICATION

foreach {name from to message} {
    bias-given    "pm            60"    "pm            60\nibias_tt 2.73u" "ibias_tt is not taken, because refine simulates the currents"
    gain-missing  "gain          70"    ""                  "has no gain, which refine chases"
    gain-zero     "gain          70"    "gain          0"   "gain must be positive"
    floor-missing "bias_floor    2.5u"  ""                  "has no bias_floor, which refine chases"
} {
    test refine-spec-$name "a specification that refine cannot use is refused ($name)" -body {
        set run [run_tool refine [spec_variant $name $from $to] --cache $cache --work [file join $scratch work]]
        list [dict get $run code] [string match "*$message*" [dict get $run stderr]]
    } -result {1 1}
}

# ESTIMATES AGAINST THE COMMITTED RUN
# doc/refine.out holds the run that wrote design/opamp_sizes.json. Its last iteration gives each
# row's estimate and simulated figure at the worst corner. The estimates made again from the
# committed sizes must equal the printed ones, and lie within 20 % of the simulation.
test refine-estimates {estimates of the committed sizes agree with the committed run's simulation} -body {
    set lines [split [slurp [file join $root doc refine.out]] \n]
    set last [lindex [lsearch -all -inline -regexp $lines {^[0-9]+ }] end]
    set cells [regexp -all -inline "(\\S+) +(\\S+) +([join $signed |])( |\$)" $last]
    set context [committed_context]
    set sizes [::todamp::sizes::read [file join $root design opamp_sizes.json]]
    set problems {}
    foreach {- estimate simulated where -} $cells figure {gain_db gbw_mhz pm_deg sr_rise_vus sr_fall_vus idd_ua} {
        set again [dict get [::todamp::refine::estimate $context $sizes $where] $figure]
        if {abs($again / $estimate - 1) > 0.01} {
            lappend problems "$figure at $where: printed $estimate, made again $again"
        }
        if {$figure ne "gain_db" && abs($again / $simulated - 1) > 0.2} {
            lappend problems "$figure at $where: estimate $again, simulated $simulated"
        }
    }
    list [llength $cells] $problems
} -result {30 {}}

# RISING EDGE AGAINST A SECOND SIMULATION
# The committed cells at tt: the current of M7 from an operating point of the follower at the
# middle of the slew bench's step (1.0 V), and the rising edge from the slew bench under signoff
# sim. k = 1.25 must give the edge within 5 %. On the committed cells of ffb9c20, leaving Cc
# out (k = 0) put the prediction 15 % high and counting it twice (k = 2.5) 10 % low.
test refine-rise-share {I7/(CL + k Cc + Cpar) with k = 1.25 gives the slew bench's rising edge at tt within 5 %} -body {
    set cells [file join $root cells]
    set folder [file join $scratch rise]
    file mkdir $folder
    file copy -force [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    write [file join $folder m7.sp] [join [list "current of M7 in the follower at tt" \
        ".lib cornerMOShv.lib mos_tt" ".lib cornerRES.lib res_typ" ".lib cornerCAP.lib cap_typ" ".temp 27" \
        ".include [file join $cells opamp_core.spice]" ".include [file join $cells opamp_bias.spice]" \
        ".include [file join $cells opamp.spice]" \
        "vdd vdd 0 3.3" "ven en 0 3.3" "vclamp clamp 0 0" "vin inp 0 1.0" \
        "xdut vdd 0 inp out out en clamp ok opamp" "cload out 0 10p" \
        ".control" "set num_threads=1" "op" \
        "let i7 = abs(@n.xdut.xcore.xm7.nsg13_hv_pmos\[ids\])" "print i7" ".endc" ".end"] \n]\n
    set here [pwd]
    cd $folder
    set status [catch {exec env PDK=ihp-sg13g2 ngspice -b m7.sp 2>@1} log]
    cd $here
    if {$status || ![regexp -line {^i7 = (\S+)} $log -> i7]} {
        return -code error "the operating point of the follower failed: $log"
    }

    cd $root
    set status [catch {exec signoff sim $config slew --corner tt --schematic -D cells=$cells \
        --out [file join $folder signoff] 2>@1} log]
    cd $here
    lassign [::todamp::refine::read_values [file join $folder signoff spec values.csv] {sr_rise tt}] found
    set measured [dict get $found sr_rise tt]

    set context [committed_context]
    set sizes [::todamp::sizes::read [file join $root design opamp_sizes.json]]
    set cc [expr {[dict get $sizes cc w_um] * [dict get $sizes cc l_um] * [dict get $context corners tt density]}]
    set load [expr {[dict get $context spec cl] + $::todamp::refine::rise_share * $cc + $::todamp::refine::slew_cpar}]
    set predicted [expr {$i7 / $load / 1e6}]
    puts [format "refine-rise-share: I7 %.4g uA, Cc %.4g pF, predicted %.4g V/us, slew bench %.4g V/us" \
        [expr {$i7 * 1e6}] [expr {$cc * 1e12}] $predicted $measured]
    expr {abs($predicted / $measured - 1) <= 0.05}
} -result 1

# LIMITS OF THE SEARCH
test refine-start-light-load {a 2 pF load gets a first sizing with Cc below half the load} -body {
    set context [committed_context]
    dict set context spec cl 2e-12
    lassign [::todamp::refine::start $context] context knobs
    list [expr {[dict get $knobs cc] < 1e-12}] [expr {[dict get $knobs n7] >= 1}]
} -result {1 1}

test refine-step-finger-limit {a step never asks for more units than the kit's finger count allows} -body {
    set context [committed_context]
    lassign [::todamp::refine::knobs_from $context [::todamp::sizes::read [file join $root design opamp_sizes.json]]] \
        context knobs
    set found {}
    foreach row {gain gbw pm sr_rise sr_fall idd} value {80 12 70 1.0 8 90} {
        foreach corner {tt ss_cold ff_hot} {
            dict set found $row $corner $value
        }
    }
    lassign [::todamp::refine::step $context $knobs {sr_rise {tt 1.0 5.5}} $found] stepped
    set fingers [dict get [::todamp::refine::design $context $stepped] devices M7 fingers]
    list [expr {$fingers <= 100}] [expr {[dict get $stepped n7] > [dict get $knobs n7]}]
} -result {1 1}

test refine-step-gain {a short gain takes the sources to 2 um first, then M3, M4 and M6 longer by the rest of the shortfall} -body {
    set context [committed_context]
    lassign [::todamp::refine::knobs_from $context [::todamp::sizes::read [file join $root design opamp_sizes.json]]] \
        context knobs
    set found {}
    foreach row {gain gbw pm sr_rise sr_fall idd} value {79.3 12 70 6 8 90} {
        foreach corner $signed {
            dict set found $row $corner $value
        }
    }
    set knobs [dict replace $knobs l_source 1.0 l_load 1.0]
    lassign [::todamp::refine::step $context $knobs {gain {tt 79.3 80.5}} $found] first
    lassign [::todamp::refine::step $context $first {gain {tt 79.3 80.5}} $found] second
    lassign [::todamp::refine::step $context $first {gain {tt 80.2 80.5}} $found] small
    list [dict get $first l_source] [dict get $first l_load] [dict get $second l_load] [dict get $small l_load]
} -result {2.0 1.07 1.19 1.12}

test refine-design-m6-fingers {M6 keeps within the kit's finger count and at the current density of M4} -body {
    set context [committed_context]
    lassign [::todamp::refine::knobs_from $context [::todamp::sizes::read [file join $root design opamp_sizes.json]]] \
        context knobs
    set sizes [::todamp::refine::design $context [dict replace $knobs n5 2 n7 60]]
    set m4 [dict get $sizes devices M4]
    set m6 [dict get $sizes devices M6]
    set ratio [expr {([dict get $m6 id_ua] / [dict get $m6 w_um]) / ([dict get $m4 id_ua] / [dict get $m4 w_um])}]
    list [expr {[dict get $m6 fingers] <= 100}] [expr {abs($ratio - 1) < 0.01}]
} -result {1 1}

# PHASE MARGIN AGAINST THE SCHEMATIC
# The ac bench on the committed cells at every corner under signoff sim; the estimate of the
# committed sizes must lie within 2 deg of each.
test refine-pm-estimate {the phase margin estimate lies within 2 deg of the schematic's at every corner} -body {
    set folder [file join $scratch pm]
    set here [pwd]
    cd $root
    catch {exec signoff sim $config ac --schematic --samples 0 -D cells=[file join $root cells] \
        --out $folder 2>@1} log
    cd $here
    set context [committed_context]
    set corners [dict keys [dict get $context corners]]
    lassign [::todamp::refine::read_values [file join $folder spec values.csv] [list pm $corners]] found
    set sizes [::todamp::sizes::read [file join $root design opamp_sizes.json]]
    set problems {}
    foreach corner $corners {
        set simulated [dict get $found pm $corner]
        set estimated [dict get [::todamp::refine::estimate $context $sizes $corner] pm_deg]
        puts [format "refine-pm-estimate: %s estimated %.2f deg, simulated %.2f deg" $corner $estimated $simulated]
        if {abs($estimated - $simulated) > 2.0} {
            lappend problems "$corner: estimated $estimated, simulated $simulated"
        }
    }
    list [llength $corners] $problems
} -result [list [llength $signed] {}]

# STARTING FROM A SIZES FILE
test refine-from-sizes {the knobs read back from the committed sizes give the committed sizes again} -body {
    set context [committed_context]
    set sizes [::todamp::sizes::read [file join $root design opamp_sizes.json]]
    lassign [::todamp::refine::knobs_from $context $sizes] context knobs
    set again [::todamp::refine::design $context $knobs]
    set differing {}
    foreach name {M1 M2 M3 M4 M5 M6 M7 M8} {
        foreach key {w_um l_um fingers} {
            set one [dict get $sizes devices $name $key]
            set other [dict get $again devices $name $key]
            if {abs($one - $other) > 0.01 * $one} {
                lappend differing "$name $key $one $other"
            }
        }
    }
    list $differing [dict get $again cc] [dict get $again rz segments]
} -result [list {} [dict get [::todamp::sizes::read [file join $root design opamp_sizes.json]] cc] \
    [dict get [::todamp::sizes::read [file join $root design opamp_sizes.json]] rz segments]]

# size and refine draw Cc and Rz by one procedure (tests/layout_chain.test holds size to it).
test refine-passives {refine draws its Cc and Rz by the procedure that size uses} -body {
    set context [committed_context]
    set sizes [::todamp::sizes::read [file join $root design opamp_sizes.json]]
    lassign [::todamp::refine::knobs_from $context $sizes] context knobs
    set again [::todamp::refine::design $context $knobs]
    set drawn [::todamp::drawn::passives [dict get $again cc_f] [dict get $again rz_ohm]]
    list [expr {[dict get $drawn cc] eq [dict get $again cc]}] [expr {[dict get $drawn rz] eq [dict get $again rz]}]
} -result {1 1}

test refine-from-planted {refine --from starts from the given sizes and keeps their reference} -body {
    set committed [::todamp::sizes::read [file join $root design opamp_sizes.json]]
    set json [file join $scratch from.json]
    set run [refine_planted [planted from $passing] [planted_mismatch from_mc $passing] \
        --from [file join $root design opamp_sizes.json] --json $json]
    set m7 [dict get $committed devices M7]
    set again [::todamp::sizes::read $json]
    list [dict get $run code] \
        [regexp -line "^M7 +pmos +\\S+/[dict get $m7 l_um] +[dict get $m7 fingers] " [dict get $run stdout]] \
        [expr {[dict get $again reference rv] eq [dict get $committed reference rv]}] \
        [expr {[dict get $again reference devices MD1 w_um] == [dict get $again devices M8 w_um]}]
} -result {0 1 1 1}

# OWN SPECIFICATIONS
# Real runs under signoff sim on the schematic, two workers
foreach {name spec} {own-20p refine_20p.spec own-5p refine_5p.spec} {
    test refine-$name "refine reaches a schematic pass for tests/cases/$spec" -body {
        set run [run_tool refine [file join $root tests cases $spec] --cache $cache \
            --work [file join $scratch work_$name] -j 2]
        list [dict get $run code] [regexp {every row holds} [dict get $run stdout]]
    } -result {0 1}
}

file delete -force $scratch $configs
cleanupTests
