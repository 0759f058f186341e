source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root tools score.tcl]

set scratch [scratch_folder score]
set cases [file join $root tests cases score]
set spec [file join $cases refine_round.spec]
set generator [file join $root tools score.tcl]

# Figures that hold the round limits of refine_round.spec, sr_rise with the least margin of 16 %
set holding {gain 84 gbw 12.5 pm 75 sr_rise 5.8 sr_fall 6.5 idd 78}
set limits {gain 70 gbw 10 pm 60 sr_rise 5 sr_fall 5 idd 100}
set figureKeys {gain gain_db gbw gbw_mhz pm pm_deg sr_rise sr_rise_vus sr_fall sr_fall_vus idd idd_ua}

# PLANTED RUNS
# A sizes file as refine writes its figures and verdicts, the verdicts from the round limits
proc sizes_text {figures {suffix ""}} {
    set shown {}
    set verdicts {}
    foreach {row key} $::figureKeys {
        set value [dict get $figures $row]
        lappend shown "\"$key$suffix\": $value"
        set limit [dict get $::limits $row]
        set holds [expr {$row eq "idd" ? $value <= $limit : $value >= $limit}]
        lappend verdicts "\"$row$suffix\": [expr {$holds ? "true" : "false"}]"
    }
    return "\{\n  \"written_by\": \"todampsizer refine refine_round.spec\",\n\
        \"figures\": \{[join $shown {, }]\},\n  \"met\": \{[join $verdicts {, }]\}\n\}\n"
}

# A run folder: out is pass or miss (the files of tests/cases/score) or a text of its own.
proc plant {name code out sizes} {
    set folder [file join $::scratch runs $name]
    file delete -force $folder
    file mkdir $folder
    if {$code ne "absent"} {
        write [file join $folder exit] "$code\n"
    }
    if {$out in {pass miss}} {
        file copy [file join $::cases $out.out] [file join $folder refine.out]
    } elseif {$out ne "absent"} {
        write [file join $folder refine.out] $out
    }
    if {$sizes ne "absent"} {
        write [file join $folder sizes.json] $sizes
    }
    return $folder
}

proc planted {name code out figures} {
    return [::score::result [plant $name $code $out [sizes_text $figures]] $::spec]
}

proc shown {result} {
    return [list [dict get $result verdict] [dict get $result iterations] [dict get $result runs] \
        [dict get $result least] [format %.4f [dict get $result margin]]]
}

# READ RIGHT
test score-pass {a pass gives its counts and the row of the least margin} -body {
    shown [planted pass 0 pass $holding]
} -result {pass 1 105 sr_rise 0.1600}

test score-miss {a miss gives its counts, its reason and the row past its limit} -body {
    set result [planted miss 1 miss [dict merge $holding {pm 55.4 idd 98.9}]]
    list {*}[shown $result] [dict get $result reason]
} -result {miss 3 30 pm -0.0767 {the step returns to a sizing already simulated (Cc 1.85 pF)}}

test score-miss-samples {a miss over the mismatch samples is read from the figures with _mc} -body {
    set folder [plant samples 1 miss [sizes_text [dict merge $holding {sr_fall 4.8}] _mc]]
    shown [::score::result $folder $spec]
} -result {miss 3 30 sr_fall_mc -0.0400}

test score-table-cells {a row of the table gives the limits and the least margin in percent} -body {
    lrange [::score::cells [planted cells 1 miss [dict merge $holding {pm 55.4}]]] 0 10
} -result {``refine_round.spec`` {10 pF} {5 V/us} {10 MHz} {100 uA} miss 3 30 pm {55.4 deg} {-7.7 %}}

# LEAST MARGIN
test score-least-pm {pm nearer its limit than gbw is the least} -body {
    dict get [planted pm-first 0 pass [dict merge $holding {gbw 11.5 pm 66.6}]] least
} -result pm

test score-least-gbw {gbw nearer its limit than pm is the least} -body {
    dict get [planted gbw-first 0 pass [dict merge $holding {gbw 11 pm 69}]] least
} -result gbw

test score-least-idd {the supply current counts down from its limit} -body {
    set result [planted idd-first 0 pass [dict merge $holding {idd 88}]]
    list [dict get $result least] [format %.4f [dict get $result margin]]
} -result {idd 0.1200}

test score-least-order {the least of unequal margins in both orders} -body {
    list [::score::least {gbw 0.15 pm 0.05}] [::score::least {gbw 0.05 pm 0.15}] \
        [::score::least {pm 0.05 gbw 0.15}] [::score::least {pm 0.15 gbw 0.05}]
} -result {pm gbw pm gbw}

test score-past-limit {a row just past its limit gives a negative margin} -body {
    set gain [planted gain-past 1 miss [dict merge $holding {gain 69.99}]]
    set idd [planted idd-past 1 miss [dict merge $holding {idd 100.01}]]
    list [dict get $gain least] [expr {[dict get $gain margin] < 0}] \
        [dict get $idd least] [expr {[dict get $idd margin] < 0}]
} -result {gain 1 idd 1}

test score-at-limit {a row exactly at its limit gives a margin of zero} -body {
    set result [planted at-limit 1 miss [dict merge $holding {sr_rise 5}]]
    list [dict get $result least] [dict get $result margin]
} -result {sr_rise 0.0}

# PHASE MARGIN OF ESTIMATE AND SIMULATION
proc with_margins {text line} {
    return [regsub -line {^phase margin, estimate/simulation \(deg\): .*$} $text $line]
}

test score-deviation {the difference of the greatest size is taken, with its sign, in both orders} -body {
    set text [slurp [file join $cases pass.out]]
    set one [planted dev-one 0 [with_margins $text "phase margin, estimate/simulation (deg): tt 70.00/71.50, ff_hot 66.00/65.20"] $holding]
    set other [planted dev-other 0 [with_margins $text "phase margin, estimate/simulation (deg): tt 70.00/69.20, ff_hot 66.00/67.50"] $holding]
    list [format %.2f [dict get $one deviation]] [format %.2f [dict get $other deviation]] \
        [format %.2f [dict get [planted dev-pass 0 pass $holding] deviation]]
} -result {-1.50 -1.50 -1.00}

test score-deviation-missing {a pass without the phase margin of estimate and simulation fails} -body {
    set text [slurp [file join $cases pass.out]]
    ::score::result [plant dev-missing 0 [with_margins $text ""] [sizes_text $holding]] $spec
} -returnCodes error -match glob -result {score: */runs/dev-missing/refine.out ends with the pass line but gives no phase margin*}

test score-deviation-garbled {a garbled corner of the phase margin line fails with the file named} -body {
    set text [slurp [file join $cases pass.out]]
    ::score::result [plant dev-garbled 0 [with_margins $text "phase margin, estimate/simulation (deg): tt 70.00/nan"] \
        [sizes_text $holding]] $spec
} -returnCodes error -match glob -result {score: */runs/dev-garbled/refine.out: cannot read 'tt 70.00/nan'*}

# MISSING OR GARBLED
test score-no-out {a run without refine.out fails with the file named} -body {
    ::score::result [plant no-out 1 absent [sizes_text $holding]] $spec
} -returnCodes error -match glob -result {score: cannot read */runs/no-out/refine.out}

test score-no-exit {a run without its exit code fails with the file named} -body {
    ::score::result [plant no-exit absent pass [sizes_text $holding]] $spec
} -returnCodes error -match glob -result {score: cannot read */runs/no-exit/exit}

test score-exit-2 {an exit code of 2 fails with the file named} -body {
    ::score::result [plant exit-2 2 pass [sizes_text $holding]] $spec
} -returnCodes error -match glob -result {score: */runs/exit-2/exit gives exit code 2,*}

test score-exit-garbled {an exit file that holds no number fails with the file named} -body {
    ::score::result [plant exit-garbled "1 or 2" pass [sizes_text $holding]] $spec
} -returnCodes error -match glob -result {score: */runs/exit-garbled/exit holds '1 or 2', not an exit code}

test score-no-final-line {an output cut before refine's final line fails with the file named} -body {
    set text [slurp [file join $cases pass.out]]
    set cut [string range $text 0 [string first "\nrefine: " $text]]
    ::score::result [plant cut 0 $cut [sizes_text $holding]] $spec
} -returnCodes error -match glob -result {score: */runs/cut/refine.out holds no final line of refine*}

test score-crash {a refine that stopped on an error fails with the file named} -body {
    set text "[slurp [file join $cases miss.out]]"
    set crashed [string range $text 0 [string first "\nrefine: " $text]]
    append crashed "todampsizer: can't read \"l_source\": no such variable\n"
    ::score::result [plant crash 1 $crashed [sizes_text $holding]] $spec
} -returnCodes error -match glob -result {score: */runs/crash/refine.out holds no final line of refine (its last line is 'todampsizer: can't read "l_source": no such variable')}

test score-final-line-garbled {a final line without its counts fails with the file named} -body {
    set text [string map {"after 3 iterations and 30 ngspice runs" "after some iterations"} \
        [slurp [file join $cases miss.out]]]
    ::score::result [plant garbled-line 1 $text [sizes_text $holding]] $spec
} -returnCodes error -match glob -result {score: */runs/garbled-line/refine.out: cannot read the final line 'refine: stopped after some iterations*}

test score-exit-0-miss {an exit of 0 without the pass line fails with both files named} -body {
    ::score::result [plant zero-miss 0 miss [sizes_text $holding]] $spec
} -returnCodes error -match glob -result {score: */runs/zero-miss/exit gives 0 but */runs/zero-miss/refine.out ends without the pass line}

test score-exit-1-pass {an exit of 1 with the pass line fails with both files named} -body {
    ::score::result [plant one-pass 1 pass [sizes_text $holding]] $spec
} -returnCodes error -match glob -result {score: */runs/one-pass/exit gives 1 but */runs/one-pass/refine.out ends with the pass line}

test score-figure-text {a figure written as text fails with the file named} -body {
    set text [string map {"\"pm_deg\": 75" "\"pm_deg\": \"75 deg\""} [sizes_text $holding]]
    ::score::result [plant figure-text 0 pass $text] $spec
} -returnCodes error -match glob -result {score: */runs/figure-text/sizes.json: figures.pm_deg is not a number: '75 deg'}

test score-figure-garbled {a figure that is no JSON number fails with the file named} -body {
    set text [string map {"\"gbw_mhz\": 12.5" "\"gbw_mhz\": nan"} [sizes_text $holding]]
    ::score::result [plant figure-nan 0 pass $text] $spec
} -returnCodes error -match glob -result {score: */runs/figure-nan/sizes.json is not one valid JSON object:*}

test score-figure-missing {a missing figure fails with the file named} -body {
    set text [string map {"\"idd_ua\": 78" "\"psrr_db\": 78"} [sizes_text $holding]]
    ::score::result [plant figure-missing 0 pass $text] $spec
} -returnCodes error -match glob -result {score: */runs/figure-missing/sizes.json: figures.idd_ua is missing}

test score-no-sizes {a run without sizes.json fails with the file named} -body {
    ::score::result [plant no-sizes 0 pass absent] $spec
} -returnCodes error -match glob -result {score: cannot read */runs/no-sizes/sizes.json}

test score-met-disagrees {a verdict that disagrees with the figure and the limit fails with the file named} -body {
    set text [string map {"\"pm\": true" "\"pm\": false"} [sizes_text $holding]]
    ::score::result [plant met-disagrees 1 miss $text] $spec
} -returnCodes error -match glob -result {score: */runs/met-disagrees/sizes.json: met.pm is false, but pm_deg of 75 deg against 60 deg says otherwise}

test score-pass-missed-row {a pass line beside a row past its limit fails with the file named} -body {
    ::score::result [plant pass-missed 0 pass [sizes_text [dict merge $holding {sr_fall 4.9}]]] $spec
} -returnCodes error -match glob -result {score: */runs/pass-missed/sizes.json: sr_fall_vus of 4.9 V/us misses its limit, but */refine.out ends with the pass line}

# GENERATOR
# A tree of its own: specifications, run folders, the commit files of make score and a document
proc tree {name} {
    set tree [file join $::scratch $name]
    file delete -force $tree
    file mkdir [file join $tree cases]
    foreach case {refine_a refine_b refine_c} {
        file copy [file join $::cases refine_round.spec] [file join $tree cases $case.spec]
    }
    write [file join $tree runs commit] "abc1234\n"
    write [file join $tree runs changes] ""
    write [file join $tree refine.rst] "Refine\n======\n\nScore\n-----\n\n.. score table begins\nold line\n.. score table ends\n\nAfter.\n"
    return $tree
}

proc generate {tree} {
    set status [catch {exec [info nameofexecutable] $::generator --runs [file join $tree runs] \
        --cases [file join $tree cases] --doc [file join $tree refine.rst] \
        --command "make score SCORE_JOBS=4" 2> [file join $tree stderr]} output options]
    set code [expr {$status ? [exit_status $options] : 0}]
    return [list $code [string trim [slurp [file join $tree stderr]]] [slurp [file join $tree refine.rst]]]
}

proc plant_in {tree name code out sizes} {
    set saved $::scratch
    set ::scratch $tree
    plant $name $code $out $sizes
    set ::scratch $saved
}

test score-generate {the table between the marks, the command, the commit and the score} -body {
    set tree [tree clean]
    file mkdir [file join $tree runs]
    plant_in $tree refine_a 0 pass [sizes_text $holding]
    plant_in $tree refine_b 1 miss [sizes_text [dict merge $holding {pm 55.4}]]
    plant_in $tree refine_c 1 miss [sizes_text [dict merge $holding {idd 90}]]
    lassign [generate $tree] code errors text
    set lines [split $text \n]
    list $code $errors [lrange $lines 0 6] [lindex $lines 8] [lrange $lines end-4 end] \
        [llength [lsearch -all $lines "   \\* - ``refine_*"]] [lsearch -inline $lines "The score is *"]
} -result {0 {} {Refine ====== {} Score ----- {} {.. score table begins}} {The table below is written by ``tools/score.tcl`` from the runs of ``make score SCORE_JOBS=4`` on the tree of commit abc1234.} {{} {.. score table ends} {} After. {}} 3 {The score is 1 passes of 3 specifications.}}

test score-generate-again {a second run gives the same document} -body {
    set tree [file join $scratch clean]
    set first [lindex [generate $tree] 2]
    set second [lindex [generate $tree] 2]
    expr {$first eq $second}
} -result 1

test score-generate-error {a run that cannot be read is an error row, named on stderr, and exit 1} -body {
    set tree [tree failing]
    plant_in $tree refine_a 0 pass [sizes_text $holding]
    plant_in $tree refine_b 2 miss [sizes_text $holding]
    plant_in $tree refine_c 1 absent [sizes_text $holding]
    lassign [generate $tree] code errors text
    list $code [llength [split $errors \n]] [string match "*runs/refine_b/exit gives exit code 2*" $errors] \
        [string match "*cannot read */runs/refine_c/refine.out*" $errors] \
        [llength [lsearch -all [split $text \n] "     - error"]] \
        [lsearch -inline [split $text \n] "The score is *"]
} -result {1 2 1 1 2 {The score is 1 passes of 3 specifications.}}

test score-generate-no-run {a specification without a run folder is an error} -body {
    set tree [tree unrun]
    plant_in $tree refine_a 0 pass [sizes_text $holding]
    plant_in $tree refine_b 0 pass [sizes_text $holding]
    lassign [generate $tree] code errors
    list $code $errors
} -match glob -result {1 {score: cannot read */unrun/runs/refine_c/exit}}

test score-generate-changes {local changes at the start of make score are named with the commit} -body {
    set tree [tree changed]
    foreach name {refine_a refine_b refine_c} {
        plant_in $tree $name 0 pass [sizes_text $holding]
    }
    write [file join $tree runs changes] " M lib/todamp/refine.tcl\n M Makefile\n"
    lsearch -inline [split [lindex [generate $tree] 2] \n] "The table below*"
} -result {The table below is written by ``tools/score.tcl`` from the runs of ``make score SCORE_JOBS=4`` on the tree of commit abc1234 with local changes to 2 files.}

test score-generate-no-commit {runs without the commit of make score fail with the file named} -body {
    set tree [tree uncommitted]
    file delete [file join $tree runs commit]
    lassign [generate $tree] code errors
    list $code $errors
} -match glob -result {1 {score: cannot read */uncommitted/runs/commit}}

test score-generate-no-marks {a document without the marks fails with the file named and stays as it was} -body {
    set tree [tree unmarked]
    foreach name {refine_a refine_b refine_c} {
        plant_in $tree $name 0 pass [sizes_text $holding]
    }
    write [file join $tree refine.rst] "Refine\n======\n"
    lassign [generate $tree] code errors text
    list $code $errors $text
} -match glob -result {1 {score: */unmarked/refine.rst needs one line '.. score table begins' and after it one line '.. score table ends'} {Refine
======
}}

# The .part file beside the document is a folder, so the document cannot be written even by root.
test score-generate-unwritable {a document that cannot be written fails in one line that names it, not its .part file} -body {
    set tree [tree unwritable]
    foreach name {refine_a refine_b refine_c} {
        plant_in $tree $name 0 pass [sizes_text $holding]
    }
    file mkdir [file join $tree refine.rst.part]
    lassign [generate $tree] code errors text
    list $code $errors [string match *.part* $errors] [lindex [split $text \n] 7] \
        [file isdirectory [file join $tree refine.rst.part]]
} -match glob -result {1 {score: cannot write */unwritable/refine.rst: *} 0 {old line} 1}

# MISUSED OPTIONS
# Each is refused before any run is read, with the option named above the usage.
foreach {name arguments option} {
    unknown     {--run build/score}             '--run'
    no-value    {--doc}                         --doc
    empty       {--doc {}}                      --doc
    runs-twice  {--runs a --runs b}             --runs
    doc-twice   {--doc a.rst --doc b.rst}       --doc
} {
    test score-misused-$name "a misused option ($arguments) is named above the usage" -body {
        catch {::score::main $arguments} message
        set lines [split $message \n]
        list [llength $lines] [string match "score: *$option*" [lindex $lines 0]] \
            [string match "usage: tclsh tools/score.tcl *" [lindex $lines 1]]
    } -result {2 1 1}
}

test score-escaped {the marks of reStructuredText in refine's text are escaped} -body {
    ::score::text "no knob moves against sr_rise, *pm* and `gain` | idd\\"
} -result {no knob moves against sr\_rise, \*pm\* and \`gain\` \| idd\\}

# MAKE SCORE
# Only the plan of make, so no refine runs here.
# Every target is planned as if out of date, since a score run of the tree may have left its
# exit files in build/score.
proc plan {target args} {
    return [split [exec env -u MAKEFLAGS -u MAKELEVEL make --no-print-directory -n -B -C $::root $target {*}$args 2>@1] \n]
}

test score-make-plan {make score plans one refine a specification, SCORE_JOBS at once, then the generator} -body {
    set lines [plan score SCORE_JOBS=3]
    set wanted {}
    foreach path [lsort [glob -directory [file join $root tests cases] refine_*.spec]] {
        set name [file rootname [file tail $path]]
        lappend wanted "bin/todampsizer refine tests/cases/$name.spec -j 1 --work build/score/$name/work\
            --json build/score/$name/sizes.json > build/score/$name/refine.out 2>&1; \\"
    }
    list [expr {[lsearch -all -inline -glob $lines "bin/todampsizer refine *"] eq $wanted}] \
        [expr {[llength $wanted] >= 8}] [lsearch -inline -glob $lines "make * score-runs"] \
        [lsearch -inline -glob $lines "tclsh tools/score.tcl *"]
} -result {1 1 {make --no-print-directory -j 3 score-runs} {tclsh tools/score.tcl --command "make score SCORE_JOBS=3"}}

test score-make-default {two refines at once unless SCORE_JOBS is given} -body {
    lsearch -inline -glob [plan score] "make * score-runs"
} -result {make --no-print-directory -j 2 score-runs}

test score-make-apart {neither make nor make test runs the score} -body {
    list [lsearch -glob [plan all] "*score*"] [lsearch -glob [plan test] "*score*"]
} -result {-1 -1}

# RECORDED SCORE
# The table of the last committed run: every pass must have its phase margin estimated within
# 2 deg of the simulation at every corner.
test score-pm-estimate-recorded {every pass of the recorded score has its phase margin estimated within 2 deg} -body {
    set text [slurp [file join $root doc refine.rst]]
    if {![regexp {\.\. score table begins\n(.*)\n\.\. score table ends} $text -> table]} {
        error "doc/refine.rst holds no score table"
    }
    set rows [lrange [regexp -all -inline {\* - ``[^`]+``(?:\n +-[^\n]*)+} $table] 0 end]
    if {![llength $rows]} {
        error "the score table of doc/refine.rst holds no row"
    }
    set problems {}
    foreach row $rows {
        set cells [lmap line [lrange [split $row \n] 1 end] {string trim [string range [string trim $line] 1 end]}]
        regexp {``([^`]+)``} $row -> name
        if {[llength $cells] != 12} {
            error "the score row of $name has [llength $cells] cells after its name, not 12"
        }
        if {[lindex $cells 4] ne "pass"} {
            continue
        }
        if {![regexp {^([-+][0-9.]+) deg$} [lindex $cells 10] -> deviation]} {
            error "the score row of $name gives no phase margin difference: '[lindex $cells 10]'"
        }
        if {abs($deviation) > 2.0} {
            lappend problems "$name $deviation deg"
        }
    }
    set problems
} -result {}

file delete -force $scratch
cleanupTests
