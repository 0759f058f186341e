source [file join [file dirname [file normalize [info script]]] common.tcl]
package require todamp

set scratch [scratch_folder refine]
set cache [file join $scratch tables]
set limits [file join $root signoff opamp.limits.toml]
set design [file join $root design opamp.spec]
set designText [slurp $design]

# A PATH whose signoff is the stand-in of tests/cases, which copies planted figures
set standIn [file join $scratch bin]
file mkdir $standIn
file link -symbolic [file join $standIn signoff] [file join $root tests cases refine_signoff.sh]

# PLANTED FIGURES
# figures: row -> value at every corner, with places -> value pairs to override
proc planted {name figures {overrides {}}} {
    set lines [list "row,where,value,unit,netlist"]
    foreach {row value} $figures {
        foreach corner {tt ss_cold ff_hot} {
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
    lappend lines {offset_sigma,"tt, sigma of 30 samples",2.1,mV,schematic}
    set path [file join $::scratch $name.csv]
    write $path [join $lines \n]\n
    return $path
}

set passing {gain 81 gbw 12 pm 70 sr_rise 5.8 sr_fall 7}

proc refine_planted {corners mismatch args} {
    set saved $::env(PATH)
    set ::env(PATH) "$::standIn:$saved"
    set ::env(REFINE_PLANTED) $corners
    set ::env(REFINE_PLANTED_MISMATCH) $mismatch
    set run [run_tool refine $::design --cache $::cache --work [file join $::scratch work] -j 1 {*}$args]
    set ::env(PATH) $saved
    return $run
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

# PLANTED FIGURES
test refine-planted-pass {figures that hold with margin end the run after one iteration and write the sizes} -body {
    set json [file join $scratch pass.json]
    set run [refine_planted [planted pass $passing] [planted_mismatch pass_mc $passing] --json $json]
    list [dict get $run code] [regexp {every row holds .* after 1 iterations} [dict get $run stdout]] \
        [string match "*\"written_by\": \"todampsizer refine $design\"*" [slurp $json]]
} -result {0 1 1}

test refine-out-of-reach {a bandwidth that never holds stops at the iteration limit and names the row} -body {
    set json [file join $scratch reach.json]
    set figures [dict replace $passing gbw 9]
    set run [refine_planted [planted reach $figures] [planted_mismatch reach_mc $figures] \
        --iterations 3 --json $json]
    list [dict get $run code] [regexp {out of reach after 3 iterations} [dict get $run stdout]] \
        [regexp -line {^missed gbw +9 at tt, wanted 11$} [dict get $run stdout]] [file exists $json]
} -result {1 1 1 0}

test refine-mismatch-miss {a sample below the limit sends refine on} -body {
    set run [refine_planted [planted sample $passing] \
        [planted_mismatch sample_mc $passing {{sr_rise 7} 4.9}] --iterations 1]
    list [dict get $run code] [regexp -line {tt sample 7 misses sr_rise: 4.9, limit 5} [dict get $run stdout]]
} -result {1 1}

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
proc spec_variant {name from to} {
    if {[string first $from $::designText] < 0} {
        return -code error "spec variant $name: '$from' not found"
    }
    set path [file join $::scratch $name.spec]
    write $path [string map [list $from $to] $::designText]
    return $path
}

foreach {name from to message} {
    bias-missing  "ibias_ss_cold 2.77u" ""                  "names no bias current for corner ss_cold"
    bias-corner   "ibias_ff_hot  2.71u" "ibias_ff_hot  2.71u\nibias_hot 2.5u" "ibias_hot names no corner"
    gain-missing  "gain          70"    ""                  "has no gain, which refine chases"
    gain-zero     "gain          70"    "gain          0"   "gain must be positive"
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
    set cells [regexp -all -inline {(\S+) +(\S+) +(tt|ss_cold|ff_hot)} $last]
    set context [::todamp::refine::context [::todamp::spec::read $design] $limits $cache]
    set sizes [::todamp::sizes::read [file join $root design opamp_sizes.json]]
    set problems {}
    foreach {- estimate simulated where} $cells figure {gain_db gbw_mhz pm_deg sr_rise_vus sr_fall_vus} {
        set again [dict get [::todamp::refine::estimate $context $sizes $where] $figure]
        if {abs($again / $estimate - 1) > 0.01} {
            lappend problems "$figure at $where: printed $estimate, made again $again"
        }
        if {$figure ne "gain_db" && abs($again / $simulated - 1) > 0.2} {
            lappend problems "$figure at $where: estimate $again, simulated $simulated"
        }
    }
    list [llength $cells] $problems
} -result {20 {}}

# STARTING FROM A SIZES FILE
test refine-from-sizes {the knobs read back from the committed sizes give the committed sizes again} -body {
    set context [::todamp::refine::context [::todamp::spec::read $design] $limits $cache]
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
    set context [::todamp::refine::context [::todamp::spec::read $design] $limits $cache]
    set sizes [::todamp::sizes::read [file join $root design opamp_sizes.json]]
    lassign [::todamp::refine::knobs_from $context $sizes] context knobs
    set again [::todamp::refine::design $context $knobs]
    set drawn [::todamp::drawn::passives [dict get $again cc_f] [dict get $again rz_ohm]]
    list [expr {[dict get $drawn cc] eq [dict get $again cc]}] [expr {[dict get $drawn rz] eq [dict get $again rz]}]
} -result {1 1}

test refine-from-planted {refine --from starts from the given sizes} -body {
    set run [refine_planted [planted from $passing] [planted_mismatch from_mc $passing] \
        --from [file join $root design opamp_sizes.json]]
    list [dict get $run code] [regexp -line {^M7 +pmos +99.12/1.0 +28 } [dict get $run stdout]]
} -result {0 1}

# OWN SPECIFICATIONS
# Real runs under signoff sim on the schematic, two workers
foreach {name spec} {own-20p refine_20p.spec own-5p refine_5p.spec} {
    test refine-$name "refine reaches a schematic pass for tests/cases/$spec" -body {
        set run [run_tool refine [file join $root tests cases $spec] --cache $cache \
            --work [file join $scratch work_$name] -j 2]
        list [dict get $run code] [regexp {every row holds} [dict get $run stdout]]
    } -result {0 1}
}

file delete -force $scratch
cleanupTests
