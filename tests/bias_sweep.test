source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root tools bias_sweep.tcl]

set scratch [scratch_folder bias_sweep]
set names [lmap crossing [::bias_sweep::crossings] {dict get $crossing name}]
set corners [concat {tt ss_cold ff_hot} $names]

# PLANTED FIGURES
# A values.csv as signoff sim writes it for the bias bench, the delivered current of each
# corner 2.5 uA plus a hundredth for each place in the list, the own current 9 uA.
proc values_text {{changes {}} {netlist schematic}} {
    set lines [list "row,where,value,unit,netlist"]
    set index 0
    foreach corner $::corners {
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

test bias-sweep-read-back {the corner reader reads the configuration back as 23 corners} -body {
    set read [::bias_sweep::write_configuration [file join $scratch config crossings.toml] \
        [::bias_sweep::crossings] $root]
    set differ {}
    foreach corner [lrange $read 3 end] crossing [::bias_sweep::crossings] {
        foreach key {name process vdd temp res cap} {
            if {[dict get $corner $key] ne [dict get $crossing $key]} {
                lappend differ "[dict get $crossing name] $key"
            }
        }
    }
    list [llength $read] [lmap corner $read {dict get $corner name}] $differ
} -result [list 23 $corners {}]

test bias-sweep-repeated-name {a crossing named as a corner of the included files stops the sweep} -body {
    set crossings [::bias_sweep::crossings]
    lset crossings 18 [dict replace [lindex $crossings 18] name ss_cold]
    ::bias_sweep::write_configuration [file join $scratch repeated crossings.toml] $crossings $root
} -returnCodes error -match glob -result {bias sweep: corners: */repeated/crossings.toml: corner ss_cold is given twice*}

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
} -result {23 {2.500 9.0} {2.7077 13.362} {2.720 9.0}}

test bias-sweep-read-extracted {extracted figures are read when the layout is asked for} -body {
    dict get [read_planted extracted [values_text {} layout] layout] tt_wcs
} -result {2.710 9.0}

test bias-sweep-printout {the table gives every corner's conditions and the least, greatest and spread} -body {
    set figures [read_planted printout [values_text {ff_85_3v0_wcs {2.118 9.575} ss_m40_3v6_bcs {3.477 5.079}}]]
    set read [::bias_sweep::write_configuration [file join $scratch printout crossings.toml] \
        [::bias_sweep::crossings] $root]
    set lines [::bias_sweep::printout $read $figures {heading}]
    list [llength $lines] [lindex $lines 2] [lindex $lines 18] [lindex $lines 23] [lrange $lines end-2 end]
} -result [list 30 \
    "corner           process  temp (C)  VDD (V)  passives  delivered (uA)  own (uA)" \
    "ff_85_3v0_wcs    ff             85      3.0  wcs                2.118     9.575" \
    "fs_tt            fs             27      3.3  typ                2.700     9.000" \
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
        ::bias_sweep::simulate config.toml $out 2 schematic cells 23
    } finally {
        set ::env(PATH) $saved
    }
    return [file exists [file join $out spec values.csv]]
}

test bias-sweep-missed-rows {signoff's exit status of a missed row leaves the figures to decide} -body {
    simulate_with [stand_in "row bias_least, missed" 1]
} -match glob -output {bias sweep: 23 runs of the bias bench planned, 2 at once: signoff sim config.toml bias*row bias_least, missed
bias sweep: signoff sim exited 1, *} -result 1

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
test bias-sweep-jobs {a count of jobs below one is refused} -body {
    ::bias_sweep::main {-j 0}
} -returnCodes error -result {bias sweep: -j takes a whole number of at least 1, not 0}

test bias-sweep-netlist {an unknown choice of netlists is refused} -body {
    ::bias_sweep::main {--netlist extracted}
} -returnCodes error -result {bias sweep: --netlist takes schematic or layout, not extracted}

file delete -force $scratch
cleanupTests
