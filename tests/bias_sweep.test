source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root tools bias_sweep.tcl]

set scratch [scratch_folder bias_sweep]
set names [lmap crossing [::bias_sweep::crossings] {dict get $crossing name}]
set signed [lmap corner [dict get [::todamp::corners::read [file join $root signoff opamp.toml] $root] corners] {
    dict get $corner name
}]
set corners [concat $signed $names]
set count [llength $corners]

# The line of a corner in the printout, and the current that values_text plants there
proc printed {name own} {
    set index [lsearch -exact $::corners $name]
    set corner [lindex [::bias_sweep::crossings] [expr {$index - [llength $::signed]}]]
    format "%-16s %-8s %8s %8.1f  %-8s %15.3f %9.3f" $name [dict get $corner process] [dict get $corner temp] \
        [dict get $corner vdd] [::bias_sweep::passives $corner] [expr {2.5 + 0.01 * $index}] $own
}

# PLANTED FIGURES
# A values.csv as signoff sim writes it for the bias bench, the delivered current of each
# corner 2.5 uA plus a hundredth for each place in the list, the own current 9 uA.
proc values_text {{changes {}} {netlist schematic} {names {}}} {
    if {![llength $names]} {
        set names $::corners
    }
    set lines [list "row,where,value,unit,netlist"]
    set index 0
    foreach corner $names {
        set delivered [format %.3f [expr {2.5 + 0.01 * $index}]]
        set own 9.0
        if {[dict exists $changes $corner]} {
            lassign [dict get $changes $corner] delivered own
        }
        foreach {row value} [list bias_least $delivered bias_greatest $delivered bias_supply $own] {
            if {$value ne "absent"} {
                lappend lines "$row,$corner,$value,uA,$netlist"
            }
        }
        incr index
    }
    return [join $lines \n]\n
}

proc planted {name text} {
    set path [file join $::scratch $name values.csv]
    write $path $text
    return $path
}

proc read_planted {name text {netlist schematic}} {
    return [::bias_sweep::read_figures [planted $name $text] $::corners $netlist]
}

# SCRATCH CONFIGURATION
test bias-sweep-crossings {twenty crossings, each with the keys of its conditions} -body {
    set text [::bias_sweep::configuration [::bias_sweep::crossings]]
    list [regexp -all -line {^\[\[corner\]\]$} $text] [llength [lsort -unique $names]] \
        [lsearch -all -inline -regexp [split $text \n] {^include}] \
        [lrange $names 0 3] [lrange $names 15 end]
} -result {20 20 {{include = "signoff/opamp.toml"}} {ss_m40_3v0_wcs ss_m40_3v0_bcs ss_m40_3v6_wcs ss_m40_3v6_bcs} {ff_85_3v6_bcs sf_tt fs_tt tt_wcs tt_bcs}}

test bias-sweep-crossing-keys {a crossing's passives are written where they are not typical} -body {
    set text [::bias_sweep::configuration [::bias_sweep::crossings]]
    set blocks [lrange [split [string map [list "\n\[\[corner\]\]\n" \x00] $text] \x00] 1 end]
    list [lindex $blocks 8] [lindex $blocks 17]
} -result [list "name = \"ff_m40_3v0_wcs\"\nprocess = \"ff\"\nvdd = 3.0\ntemp = -40\nres = \"wcs\"\ncap = \"wcs\"\n" \
    "name = \"fs_tt\"\nprocess = \"fs\"\nvdd = 3.3\ntemp = 27\n"]

test bias-sweep-read-back {the corner reader reads the configuration as the sign-off's corners and the 20 crossings} -body {
    set read [::bias_sweep::check_configuration [file join $scratch config crossings.toml] \
        [::bias_sweep::crossings] $root]
    set differ {}
    foreach corner [lrange $read [llength $signed] end] crossing [::bias_sweep::crossings] {
        foreach key {name process vdd temp res cap} {
            if {[dict get $corner $key] ne [dict get $crossing $key]} {
                lappend differ "[dict get $crossing name] $key"
            }
        }
    }
    list [llength $read] [lmap corner $read {dict get $corner name}] $differ
} -result [list $count $corners {}]

test bias-sweep-repeated-name {a crossing named as a corner of the included files stops the sweep} -body {
    set crossings [::bias_sweep::crossings]
    lset crossings 18 [dict replace [lindex $crossings 18] name ss_cold]
    ::bias_sweep::check_configuration [file join $scratch repeated crossings.toml] $crossings $root
} -returnCodes error -match glob -result {bias sweep: corners: */repeated/crossings.toml: corner ss_cold is given twice*}

test bias-sweep-repeated-unwritten {a refused configuration is not written} -body {
    set crossings [::bias_sweep::crossings]
    lset crossings 18 [dict replace [lindex $crossings 18] name ss_cold]
    catch {::bias_sweep::check_configuration [file join $scratch unwritten crossings.toml] $crossings $root}
    file exists [file join $scratch unwritten]
} -result 0

test bias-sweep-written {the configuration written is the one checked} -body {
    set path [file join $scratch written crossings.toml]
    ::bias_sweep::write_configuration $path [::bias_sweep::crossings]
    expr {[slurp $path] eq [::bias_sweep::configuration [::bias_sweep::crossings]]}
} -result 1

# LEAST AND GREATEST
test bias-sweep-extremes-least-first {least before greatest} -body {
    lassign [::bias_sweep::extremes {tt 2.7 ff_85_3v0_wcs 2.1 sf_tt 2.8 ss_m40_3v6_bcs 3.5 fs_tt 2.6}] least greatest spread
    list $least $greatest [format %.4f $spread]
} -result {ff_85_3v0_wcs ss_m40_3v6_bcs 1.6667}

test bias-sweep-extremes-greatest-first {greatest before least} -body {
    lassign [::bias_sweep::extremes {tt 2.7 ss_m40_3v6_bcs 3.5 sf_tt 2.8 ff_85_3v0_wcs 2.1 fs_tt 2.6}] least greatest spread
    list $least $greatest [format %.4f $spread]
} -result {ff_85_3v0_wcs ss_m40_3v6_bcs 1.6667}

test bias-sweep-extremes-two {two unequal currents in both orders} -body {
    list [lrange [::bias_sweep::extremes {a 2.42 b 2.43}] 0 1] [lrange [::bias_sweep::extremes {a 2.43 b 2.42}] 0 1]
} -result {{a b} {b a}}

test bias-sweep-extremes-empty {no current to pick from fails} -body {
    ::bias_sweep::extremes {}
} -returnCodes error -result {bias sweep: no delivered current to pick the least and the greatest from}

# READ RIGHT
test bias-sweep-read {every corner's delivered and own current, in the order of the corners} -body {
    set figures [read_planted good [values_text {ff_hot {2.7077 13.362}}]]
    list [dict size $figures] [dict get $figures tt] [dict get $figures ff_hot] [dict get $figures tt_bcs]
} -result [list $count {2.500 9.0} {2.7077 13.362} [list [format %.3f [expr {2.5 + 0.01 * ($count - 1)}]] 9.0]]

test bias-sweep-read-extracted {extracted figures are read when the layout is asked for} -body {
    dict get [read_planted extracted [values_text {} layout] layout] tt_wcs
} -result [list [format %.3f [expr {2.5 + 0.01 * [lsearch $corners tt_wcs]}]] 9.0]

test bias-sweep-printout {the table gives every corner's conditions and the least, greatest and spread} -body {
    set figures [read_planted printout [values_text {ff_85_3v0_wcs {2.118 9.575} ss_m40_3v6_bcs {3.477 5.079}}]]
    set read [::bias_sweep::check_configuration [file join $scratch printout crossings.toml] \
        [::bias_sweep::crossings] $root]
    set lines [::bias_sweep::printout $read $figures {heading}]
    list [llength $lines] [lindex $lines 2] [lindex $lines [expr {3 + [lsearch $corners ff_85_3v0_wcs]}]] \
        [lindex $lines [expr {3 + [lsearch $corners fs_tt]}]] [lrange $lines end-2 end]
} -result [list [expr {$count + 7}] \
    "corner           process  temp (C)  VDD (V)  passives  delivered (uA)  own (uA)" \
    "ff_85_3v0_wcs    ff             85      3.0  wcs                2.118     9.575" \
    [printed fs_tt 9.0] \
    {{least delivered current     2.118 uA at ff_85_3v0_wcs} {greatest delivered current  3.477 uA at ss_m40_3v6_bcs} {spread, greatest over least 1.642}}]

# MISSING OR GARBLED
test bias-sweep-no-values {a run that left no values.csv fails with the file named} -body {
    ::bias_sweep::read_figures [file join $scratch none values.csv] $corners schematic
} -returnCodes error -match glob -result {bias sweep: signoff wrote no */none/values.csv}

test bias-sweep-missing-corner {a corner without its delivered current fails with the corner and file named} -body {
    read_planted missing [values_text {ff_85_3v6_wcs {absent 11.8}}]
} -returnCodes error -match glob -result {bias sweep: */missing/values.csv holds no figure of bias_least at ff_85_3v6_wcs}

test bias-sweep-missing-own {a corner without its own current fails with the corner and file named} -body {
    read_planted missing-own [values_text {sf_tt {2.826 absent}}]
} -returnCodes error -match glob -result {bias sweep: */missing-own/values.csv holds no figure of bias_supply at sf_tt}

test bias-sweep-garbled {a figure that is not a number fails with the corner and file named} -body {
    read_planted garbled [values_text {tt_wcs {2.4x91 9.17}}]
} -returnCodes error -match glob -result {bias sweep: */garbled/values.csv: bias_least at tt_wcs is not a number: '2.4x91'}

test bias-sweep-nan {nan fails with the corner and file named} -body {
    read_planted nan [values_text {ss_85_3v0_wcs {nan 7.75}}]
} -returnCodes error -match glob -result {bias sweep: */nan/values.csv: bias_least at ss_85_3v0_wcs is not a number: 'nan'}

test bias-sweep-own-text {an own current given as text fails with the corner and file named} -body {
    read_planted own-text [values_text {ff_hot {2.708 failed}}]
} -returnCodes error -match glob -result {bias sweep: */own-text/values.csv: bias_supply at ff_hot is not a number: 'failed'}

test bias-sweep-no-current {the bench's mark of no delivered current fails with the corner and file named} -body {
    read_planted no-current [values_text {ff_m40_3v0_wcs {-1 9.1}}]
} -returnCodes error -match glob -result {bias sweep: */no-current/values.csv: bias_least at ff_m40_3v0_wcs is -1, the bias bench's mark of no current*}

test bias-sweep-zero-current {a delivered current of zero fails with the corner and file named} -body {
    read_planted zero [values_text {tt {0 9.4}}]
} -returnCodes error -match glob -result {bias sweep: */zero/values.csv: bias_least at tt is 0 uA, not a current delivered to M8}

test bias-sweep-least-current {the least positive delivered current is read} -body {
    dict get [read_planted least [values_text {tt {1e-3 9.4}}]] tt
} -result {1e-3 9.4}

test bias-sweep-no-own {the bench's mark of no own current fails with the corner and file named} -body {
    read_planted no-own [values_text {fs_tt {2.633 1e6}}]
} -returnCodes error -match glob -result {bias sweep: */no-own/values.csv: bias_supply at fs_tt is 1e6, the bias bench's mark*}

test bias-sweep-wrong-netlist {figures of the schematic fail where the layout is asked for} -body {
    read_planted wrong-netlist [values_text] layout
} -returnCodes error -match glob -result {bias sweep: */wrong-netlist/values.csv: bias_least at tt was simulated on the schematic netlist, not the layout one}

test bias-sweep-bad-header {a file without signoff's header fails with the file named} -body {
    read_planted header [string map {row,where rows,where} [values_text]]
} -returnCodes error -match glob -result {bias sweep: */header/values.csv does not start with signoff's header*}

test bias-sweep-bad-line {a line of the wrong shape fails with the file named} -body {
    read_planted line "[values_text]bias_least,tt,2.7\n"
} -returnCodes error -match glob -result {bias sweep: */line/values.csv: cannot read 'bias_least,tt,2.7'}

# RUN OF SIGNOFF
# A stand-in on PATH writes the planted values.csv under --out, prints the given line and exits
# with the given status, as signoff sim does with missed rows.
proc stand_in {line status} {
    set folder [file join $::scratch stand-in-$status]
    file mkdir $folder
    set script "#!/bin/sh\nwhile \[ \$# -gt 0 \]; do \[ \"\$1\" = --out \] && out=\$2; shift; done\n"
    set values [planted stand-in [values_text]]
    append script "mkdir -p \"\$out/spec\"\ncp $values \"\$out/spec/values.csv\"\n"
    append script "echo '$line'\nexit $status\n"
    write [file join $folder signoff] $script
    file attributes [file join $folder signoff] -permissions 0755
    return $folder
}

proc simulate_with {folder} {
    set saved $::env(PATH)
    set ::env(PATH) "$folder:$saved"
    set out [file join $::scratch run-[file tail $folder] signoff]
    try {
        ::bias_sweep::simulate config.toml $out 2 schematic cells $::count
    } finally {
        set ::env(PATH) $saved
    }
    return [file exists [file join $out spec values.csv]]
}

test bias-sweep-missed-rows {signoff's exit status of a missed row leaves the figures to decide} -body {
    simulate_with [stand_in "row bias_least, missed" 1]
} -match glob -output "bias sweep: $count runs of the bias bench planned, 2 at once: signoff sim config.toml bias*row bias_least, missed
bias sweep: signoff sim exited 1, *" -result 1

test bias-sweep-signoff-error {a line SIGNOFF ERROR fails the run} -body {
    simulate_with [stand_in "SIGNOFF ERROR: cannot read config.toml" 2]
} -returnCodes error -match glob -output * -result {bias sweep: signoff sim printed 'SIGNOFF ERROR: cannot read config.toml'; see */signoff.log}

# LAYOUT OF THE LAST SIGNOFF RUN
proc layout_files {name layoutTime signedTime} {
    set layout [file join $::scratch $name opamp_bias.gds]
    set signed [file join $::scratch $name opamp_bias.spice]
    foreach {path time} [list $layout $layoutTime $signed $signedTime] {
        if {$time ne "absent"} {
            write $path x
            file mtime $path $time
        }
    }
    return [list $layout $signed]
}

test bias-sweep-layout-signed {a layout drawn before the last signoff run extracted it is taken} -body {
    ::bias_sweep::check_layout {*}[layout_files signed 1700000000 1700000001]
} -result {}

test bias-sweep-layout-newer {a layout drawn a second after the last signoff run fails} -body {
    ::bias_sweep::check_layout {*}[layout_files newer 1700000001 1700000000]
} -returnCodes error -match glob -result {bias sweep: */newer/opamp_bias.gds was drawn after the last signoff run extracted */newer/opamp_bias.spice; run make first}

test bias-sweep-layout-no-run {a layout that no signoff run extracted fails} -body {
    ::bias_sweep::check_layout {*}[layout_files no-run 1700000000 absent]
} -returnCodes error -match glob -result {bias sweep: no signoff run has extracted opamp_bias (*/no-run/opamp_bias.spice is missing); run make first}

test bias-sweep-layout-missing {a signoff run without its layout fails} -body {
    ::bias_sweep::check_layout {*}[layout_files no-layout absent 1700000000]
} -returnCodes error -match glob -result {bias sweep: there is no layout */no-layout/opamp_bias.gds to extract; run make first}

# ARGUMENTS
# main runs with the sweep's folder and the files of the signoff run in the scratch folder,
# and with a signoff on PATH that refuses, so that a check that is lost starts no sweep.
proc main_in_scratch {name arguments} {
    set folder [file join $::scratch main-$name]
    set refusing [file join $::scratch refusing]
    if {![file exists [file join $refusing signoff]]} {
        write [file join $refusing signoff] "#!/bin/sh\necho 'SIGNOFF ERROR: stand-in'\nexit 2\n"
        file attributes [file join $refusing signoff] -permissions 0755
    }
    set saved [list $::bias_sweep::folder $::bias_sweep::layout $::bias_sweep::signed [pwd] $::env(PATH)]
    set ::bias_sweep::folder $folder
    set ::bias_sweep::layout [file join $folder absent opamp_bias.gds]
    set ::bias_sweep::signed [file join $folder absent opamp_bias.spice]
    set ::env(PATH) "$refusing:$::env(PATH)"
    try {
        return -code [catch {::bias_sweep::main $arguments} message] $message
    } finally {
        lassign $saved ::bias_sweep::folder ::bias_sweep::layout ::bias_sweep::signed directory ::env(PATH)
        cd $directory
    }
}

# Each misuse is refused before the sweep's folder is touched, with the option named.
foreach {name arguments message} {
    jobs-zero       {-j 0}                  {bias sweep: -j must be a whole number from 1 to 9999, not '0'}
    jobs-past       {-j 10000}              {bias sweep: -j must be a whole number from 1 to 9999, not '10000'}
    jobs-many       {-j 99999}              {bias sweep: -j must be a whole number from 1 to 9999, not '99999'}
    jobs-octal      {-j 010}                {bias sweep: -j must be a whole number from 1 to 9999, not '010'}
    jobs-text       {-j two}                {bias sweep: -j must be a whole number from 1 to 9999, not 'two'}
    netlist         {--netlist extracted}   {bias sweep: --netlist takes schematic or layout, not extracted}
} {
    test bias-sweep-$name "a bad value ($arguments) is refused" -body {
        main_in_scratch $name $arguments
    } -returnCodes error -result $message
}

test bias-sweep-jobs-most {the greatest count of jobs passes the check} -body {
    ::todamp::options::whole -j 9999
} -result 9999

foreach {name arguments option} {
    unknown     {--jobs 2}                      '--jobs'
    no-value    {--netlist}                     --netlist
    empty       {-j {}}                         -j
    twice       {-j 2 -j 3}                     -j
    netlist-twice {--netlist layout --netlist schematic} --netlist
} {
    test bias-sweep-misused-$name "a misused option ($arguments) is named above the usage" -body {
        catch {main_in_scratch misused-$name $arguments} message
        set lines [split $message \n]
        list [llength $lines] [string match "bias sweep: *$option*" [lindex $lines 0]] \
            [string match "usage: tclsh tools/bias_sweep.tcl *" [lindex $lines 1]]
    } -result {2 1 1}
}

# A sweep of the layout before any signoff run must leave the last table in place and write no
# configuration.
test bias-sweep-layout-untouched {a sweep of the layout without a signoff run writes and deletes nothing} -body {
    set folder [file join $scratch main-untouched]
    write [file join $folder sweep.out] "stale table\n"
    set code [catch {main_in_scratch untouched {--netlist layout}} message]
    list $code [string match "bias sweep: no signoff run has extracted opamp_bias*" $message] \
        [lsort [glob -tails -directory $folder *]] [slurp [file join $folder sweep.out]]
} -result [list 1 1 sweep.out "stale table\n"]

# CORNERS OF THE SIGN-OFF AT THE EXTREMES
# The sweep's corners are read as main reads them, so that the cases still hold once the
# sign-off gains corners. Planted configurations are in tests/cases/bias_check.
set sweep [::bias_sweep::check_configuration [file join $scratch sweep crossings.toml] \
    [::bias_sweep::crossings] $root]
set sweepNames [lmap corner $sweep {dict get $corner name}]

proc planted_config {name} {
    return [::bias_sweep::signoff_corners [file join $::root tests cases bias_check $name] $::root]
}

proc swept {name} {
    foreach corner $::sweep {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    return -code error "no corner $name in the sweep"
}

# The count of uncovered extremes and the lines of the least, the greatest and the verdict
proc judged {name changes config} {
    set path [planted check-$name [values_text $changes schematic $::sweepNames]]
    set figures [::bias_sweep::read_figures $path $::sweepNames schematic]
    set delivered [dict map {corner pair} $figures {lindex $pair 0}]
    set judged [::bias_sweep::judge $::sweep $delivered [planted_config $config]]
    lassign [::bias_sweep::check_lines $judged $config] lines uncovered
    return [list $uncovered {*}[lrange $lines 1 end]]
}

test bias-sweep-covering-renamed {a crossing with the conditions of a corner is covered by it} -body {
    set corners [planted_config three_corners.toml]
    lmap name {ss_m40_3v0_wcs ff_85_3v6_bcs ff_85_3v0_wcs tt_wcs} {
        ::bias_sweep::covering [swept $name] $corners
    }
} -result {ss_cold ff_hot {} {}}

test bias-sweep-covering-typical {typical passives left out of a corner cover a crossing's typ} -body {
    set corners [planted_config three_corners.toml]
    list [::bias_sweep::covering [dict create process tt temp 27 vdd 3.3 res typ cap typ] $corners] \
        [::bias_sweep::covering [dict create process tt temp 27.0 vdd 3.30 res typ cap typ] $corners] \
        [::bias_sweep::covering [swept sf_tt] $corners]
} -result {tt tt {}}

test bias-sweep-covering-one-off {a corner one condition away covers nothing} -body {
    set corner [dict create name least_current process ff temp 85 vdd 3.0 res wcs cap wcs]
    set crossing [swept ff_85_3v0_wcs]
    set found [list [::bias_sweep::covering $crossing [list $corner]]]
    foreach {key value} {process fs temp 86 vdd 3.05 res bcs cap bcs} {
        lappend found [::bias_sweep::covering $crossing [list [dict replace $corner $key $value]]]
    }
    set found
} -result {least_current {} {} {} {} {}}

test bias-sweep-check-least-outside {a least at a crossing below a covered corner fails} -body {
    judged least-outside {ff_85_3v0_wcs {2.118 9.5} ff_hot {2.119 13.2} ss_cold {3.6 6.0}} three_corners.toml
} -result {1 {least     2.118 uA at ff_85_3v0_wcs (ff, 85 C, 3.0 V, wcs), no corner of the sign-off} {greatest  3.600 uA at ss_cold (ss, -40 C, 3.0 V, wcs), corner ss_cold} {bias sweep check: FAIL, the least (ff_85_3v0_wcs) lies at no corner of three_corners.toml}}

test bias-sweep-check-least-covered {a covered corner below the crossing holds the least and passes} -body {
    judged least-covered {ff_85_3v0_wcs {2.119 9.5} ff_hot {2.118 13.2} ss_cold {3.6 6.0}} three_corners.toml
} -result {0 {least     2.118 uA at ff_hot (ff, 85 C, 3.6 V, bcs), corner ff_hot} {greatest  3.600 uA at ss_cold (ss, -40 C, 3.0 V, wcs), corner ss_cold} {bias sweep check: PASS, the least and the greatest lie at corners of three_corners.toml}}

test bias-sweep-check-greatest-outside {a greatest at a crossing above a covered corner fails} -body {
    judged greatest-outside {tt {2.1 9.3} ss_m40_3v6_bcs {3.601 4.6} ss_cold {3.600 6.0}} three_corners.toml
} -result {1 {least     2.100 uA at tt (tt, 27 C, 3.3 V, typ), corner tt} {greatest  3.601 uA at ss_m40_3v6_bcs (ss, -40 C, 3.6 V, bcs), no corner of the sign-off} {bias sweep check: FAIL, the greatest (ss_m40_3v6_bcs) lies at no corner of three_corners.toml}}

test bias-sweep-check-greatest-covered {a covered corner above the crossing holds the greatest and passes} -body {
    judged greatest-covered {tt {2.1 9.3} ss_m40_3v6_bcs {3.600 4.6} ss_cold {3.601 6.0}} three_corners.toml
} -result {0 {least     2.100 uA at tt (tt, 27 C, 3.3 V, typ), corner tt} {greatest  3.601 uA at ss_cold (ss, -40 C, 3.0 V, wcs), corner ss_cold} {bias sweep check: PASS, the least and the greatest lie at corners of three_corners.toml}}

test bias-sweep-check-both-outside {a least and a greatest both at crossings outside the corners fail} -body {
    judged both-outside {ff_85_3v0_wcs {2.418 9.555} ss_m40_3v6_bcs {3.674 4.566}} three_corners.toml
} -result {2 {least     2.418 uA at ff_85_3v0_wcs (ff, 85 C, 3.0 V, wcs), no corner of the sign-off} {greatest  3.674 uA at ss_m40_3v6_bcs (ss, -40 C, 3.6 V, bcs), no corner of the sign-off} {bias sweep check: FAIL, the least (ff_85_3v0_wcs) and the greatest (ss_m40_3v6_bcs) lie at no corner of three_corners.toml}}

test bias-sweep-check-both-covered {the same sweep passes once a corner sits at each extreme} -body {
    judged both-covered {ff_85_3v0_wcs {2.418 9.555} ss_m40_3v6_bcs {3.674 4.566}} extremes.toml
} -result {0 {least     2.418 uA at ff_85_3v0_wcs (ff, 85 C, 3.0 V, wcs), corner least_current} {greatest  3.674 uA at ss_m40_3v6_bcs (ss, -40 C, 3.6 V, bcs), corner greatest_current} {bias sweep check: PASS, the least and the greatest lie at corners of extremes.toml}}

test bias-sweep-check-res-off {a corner at the greatest's conditions but with wcs resistors does not cover it} -body {
    judged res-off {ff_85_3v0_wcs {2.418 9.555} ss_m40_3v6_bcs {3.674 4.566}} greatest_res_wcs.toml
} -result {1 {least     2.418 uA at ff_85_3v0_wcs (ff, 85 C, 3.0 V, wcs), corner least_current} {greatest  3.674 uA at ss_m40_3v6_bcs (ss, -40 C, 3.6 V, bcs), no corner of the sign-off} {bias sweep check: FAIL, the greatest (ss_m40_3v6_bcs) lies at no corner of greatest_res_wcs.toml}}

test bias-sweep-check-renamed {extremes at the crossings of ss_cold and ff_hot are covered by them} -body {
    judged renamed {ss_m40_3v0_wcs {2.0 6.0} ff_85_3v6_bcs {3.7 13.2}} three_corners.toml
} -result {0 {least     2.000 uA at ss_m40_3v0_wcs (ss, -40 C, 3.0 V, wcs), corner ss_cold} {greatest  3.700 uA at ff_85_3v6_bcs (ff, 85 C, 3.6 V, bcs), corner ff_hot} {bias sweep check: PASS, the least and the greatest lie at corners of three_corners.toml}}

test bias-sweep-check-tie {of two corners at the least an uncovered one is named, in both orders} -body {
    set corners [planted_config three_corners.toml]
    lmap delivered {{ss_cold 2.1 ff_85_3v0_wcs 2.1 tt 3.0} {ff_85_3v0_wcs 2.1 ss_cold 2.1 tt 3.0}} {
        lassign [lindex [::bias_sweep::judge $::sweep $delivered $corners] 0] end corner current cover
        list $end [dict get $corner name] $cover
    }
} -result {{least ff_85_3v0_wcs {}} {least ff_85_3v0_wcs {}}}

test bias-sweep-check-unknown-corner {a current of a corner that the sweep does not hold fails} -body {
    ::bias_sweep::judge $::sweep {tt 2.1 tt_hot 3.0} [planted_config three_corners.toml]
} -returnCodes error -result {bias sweep: the sweep gives no conditions for tt_hot}

# MISSING OR GARBLED CONFIGURATION
foreach {name file message} {
    absent      absent.toml     {bias sweep: corners: cannot read */bias_check/absent.toml}
    garbled     garbled.toml    {bias sweep: corners: */bias_check/garbled.toml line 6: vdd must be a number, not "3.0"}
    no-corners  no_corners.toml {bias sweep: corners: */bias_check/no_corners.toml holds no \[\[corner\]\], nor does any file that it includes}
} {
    test bias-sweep-check-config-$name "a configuration that cannot be read ($file) fails" -body {
        planted_config $file
    } -returnCodes error -match glob -result $message
}

# MAIN WITH THE CHECK
# A stand-in signoff on PATH writes the planted values.csv under --out and exits 1, as signoff
# sim does with missed rows. main runs from the root, with the configuration given relative to it.
proc planting {name text} {
    set folder [file join $::scratch planting-$name]
    set values [file join $folder values.csv]
    write $values $text
    set script "#!/bin/sh\nwhile \[ \$# -gt 0 \]; do \[ \"\$1\" = --out \] && out=\$2; shift; done\n"
    append script "mkdir -p \"\$out/spec\"\ncp $values \"\$out/spec/values.csv\"\n"
    append script "echo 'row bias_least, missed'\nexit 1\n"
    write [file join $folder signoff] $script
    file attributes [file join $folder signoff] -permissions 0755
    return $folder
}

proc check_arguments {name config} {
    return [list --cells [file join $::root cells] --folder [file join $::scratch check-$name] \
        --check [file join tests cases bias_check $config]]
}

proc check_main {name changes config} {
    set stand_in [planting $name [values_text $changes schematic $::sweepNames]]
    set saved [list [pwd] $::env(PATH)]
    set ::env(PATH) "$stand_in:$::env(PATH)"
    cd $::root
    try {
        set code [::bias_sweep::main [check_arguments $name $config]]
    } finally {
        lassign $saved directory ::env(PATH)
        cd $directory
    }
    set lines [split [string trim [slurp [file join $::scratch check-$name sweep.out]]] \n]
    return [list $code {*}[lrange $lines end-2 end]]
}

test bias-sweep-check-main-fail {main returns 1 and writes the check below the table when an extreme is uncovered} -body {
    check_main main-fail {ff_85_3v0_wcs {2.418 9.555} ss_m40_3v6_bcs {3.674 4.566}} greatest_res_wcs.toml
} -match glob -output * -result {1 {least     2.418 uA at ff_85_3v0_wcs (ff, 85 C, 3.0 V, wcs), corner least_current} {greatest  3.674 uA at ss_m40_3v6_bcs (ss, -40 C, 3.6 V, bcs), no corner of the sign-off} {bias sweep check: FAIL, the greatest (ss_m40_3v6_bcs) lies at no corner of tests/cases/bias_check/greatest_res_wcs.toml}}

test bias-sweep-check-main-pass {main returns 0 when both extremes are covered} -body {
    check_main main-pass {ff_85_3v0_wcs {2.418 9.555} ss_m40_3v6_bcs {3.674 4.566}} extremes.toml
} -match glob -output * -result {0 * {bias sweep check: PASS, the least and the greatest lie at corners of tests/cases/bias_check/extremes.toml}}

test bias-sweep-check-missing-crossing {a sweep without the figure of one crossing fails the check} -body {
    check_main missing-crossing {ff_85_3v0_wcs {2.418 9.555} ss_85_3v6_bcs {absent 9.2}} extremes.toml
} -returnCodes error -match glob -output * -result {bias sweep: */values.csv holds no figure of bias_least at ss_85_3v6_bcs}

# The script's exit status, with the stand-in and the planted figures of the cases above
proc check_exit {name config} {
    set stand_in [file join $::scratch planting-$name]
    set status [catch {exec env PATH=$stand_in:$::env(PATH) [info nameofexecutable] \
        [file join $::root tools bias_sweep.tcl] {*}[check_arguments exit-$name $config]} output options]
    return [expr {$status ? [exit_status $options] : 0}]
}

test bias-sweep-check-exit {the script exits 1 on an uncovered extreme, 1 on a missing crossing and 0 when covered} -body {
    list [check_exit main-fail greatest_res_wcs.toml] [check_exit missing-crossing extremes.toml] \
        [check_exit main-pass extremes.toml]
} -result {1 1 0}

test bias-sweep-check-config-first {a configuration that cannot be read stops main before any file is written} -body {
    set folder [file join $scratch check-config-first]
    set code [catch {main_in_scratch config-first [list --folder $folder \
        --check [file join $root tests cases bias_check garbled.toml]]} message]
    list $code [string match "bias sweep: corners: *garbled.toml line 6: *" $message] [file exists $folder]
} -result {1 1 0}

test bias-sweep-cells-layout {--cells is refused with the layout} -body {
    main_in_scratch cells-layout {--netlist layout --cells cells}
} -returnCodes error -result {bias sweep: --cells names schematic netlists and cannot go with --netlist layout}

test bias-sweep-cells-empty {a cells folder without opamp_bias.spice is refused} -body {
    file mkdir [file join $scratch empty-cells]
    main_in_scratch cells-empty [list --cells [file join $scratch empty-cells]]
} -returnCodes error -match glob -result {bias sweep: there is no opamp_bias.spice in */empty-cells to sweep}

test bias-sweep-folder-relative {a relative --folder is taken from the caller's folder} -body {
    set stand_in [planting relative [values_text {} schematic $sweepNames]]
    set saved [list [pwd] $::env(PATH)]
    set ::env(PATH) "$stand_in:$::env(PATH)"
    cd $scratch
    try {
        ::bias_sweep::main [list --cells [file join $root cells] --folder relative]
    } finally {
        lassign $saved directory ::env(PATH)
        cd $directory
    }
    list [file exists [file join $scratch relative sweep.out]] [file exists [file join $root relative]]
} -match glob -output * -result {1 0}

file delete -force $scratch
cleanupTests
