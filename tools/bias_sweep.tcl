#!/usr/bin/env tclsh
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require todamp

namespace eval ::bias_sweep {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable folder [file join build bias_sweep]
    variable include signoff/opamp.toml
    variable cells [file join build cells]
    variable layout [file join build gds opamp_bias.gds]
    variable signed [file join build signoff opamp netlists opamp_bias.spice]
    # The netlist column of values.csv for each choice of netlists
    variable netlists {schematic schematic layout layout}
    # Marks of the bias bench where it finds no current: delivered and own
    variable no_delivered -1
    variable no_own 1e6
    variable usage "usage: tclsh tools/bias_sweep.tcl \[-j N\] \[--netlist schematic|layout\] \[--cells FOLDER\]\
        \[--folder FOLDER\] \[--check CONFIG\] \[--command TEXT\]"
}

proc ::bias_sweep::fail {message} {
    return -code error -errorcode {TODAMP SWEEP} "bias sweep: $message"
}

# CROSSINGS OF THE RANGE
# ss and ff at both temperatures and both supplies with the passives against or with the
# transistors, sf and fs at typical conditions, and tt with both extremes of the passives
proc ::bias_sweep::crossings {} {
    set crossings {}
    foreach process {ss ff} {
        foreach temp {-40 85} {
            foreach vdd {3.0 3.6} {
                foreach passives {wcs bcs} {
                    set name [join [list $process [string map {- m} $temp] [string map {. v} $vdd] $passives] _]
                    lappend crossings [dict create name $name process $process vdd $vdd temp $temp \
                        res $passives cap $passives]
                }
            }
        }
    }
    foreach process {sf fs} {
        lappend crossings [dict create name ${process}_tt process $process vdd 3.3 temp 27 res typ cap typ]
    }
    foreach passives {wcs bcs} {
        lappend crossings [dict create name tt_$passives process tt vdd 3.3 temp 27 \
            res $passives cap $passives]
    }
    return $crossings
}

# SCRATCH CONFIGURATION
# Typical passives are left out, as in signoff's own corner tables.
proc ::bias_sweep::configuration {crossings} {
    variable include
    set lines [list "# Written by tools/bias_sweep.tcl: the crossings of the range for the bias bench" \
        "include = \"$include\""]
    foreach crossing $crossings {
        lappend lines "" {[[corner]]}
        foreach key {name process} {
            lappend lines "$key = \"[dict get $crossing $key]\""
        }
        foreach key {vdd temp} {
            lappend lines "$key = [dict get $crossing $key]"
        }
        foreach key {res cap} {
            if {[dict get $crossing $key] ne "typ"} {
                lappend lines "$key = \"[dict get $crossing $key]\""
            }
        }
    }
    return [join $lines \n]\n
}

# The configuration is read as signoff will read it, so a crossing that repeats a corner of the
# included files stops the sweep before any run. It is read from a temporary copy, so that a
# refused configuration leaves the sweep's folder as it was.
proc ::bias_sweep::check_configuration {path crossings root} {
    set channel [file tempfile temporary]
    puts -nonewline $channel [configuration $crossings]
    close $channel
    try {
        set read [::todamp::corners::read $temporary $root]
    } on error message {
        fail [string map [list $temporary $path] $message]
    } finally {
        file delete $temporary
    }
    return [dict get $read corners]
}

proc ::bias_sweep::write_configuration {path crossings} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel [configuration $crossings]
    close $channel
}

# SIGNOFF'S FIGURES
# figures: corner -> delivered and own current in uA, in the order of the corners
proc ::bias_sweep::read_figures {path names netlist} {
    variable netlists
    variable no_delivered
    variable no_own
    set wanted [list bias_least $names bias_supply $names]
    if {[catch {::todamp::refine::read_values $path $wanted} read]} {
        fail [regsub {^refine: } $read ""]
    }
    lassign $read found - used

    # NETLIST OF EVERY FIGURE
    set expected [dict get $netlists $netlist]
    foreach row {bias_least bias_supply} {
        foreach name $names {
            if {[dict get $used $row $name] ne $expected} {
                fail "$path: $row at $name was simulated on the [dict get $used $row $name] netlist, not the $expected one"
            }
        }
    }

    set figures {}
    foreach name $names {
        set delivered [dict get $found bias_least $name]
        set own [dict get $found bias_supply $name]
        if {$delivered == $no_delivered} {
            fail "$path: bias_least at $name is $no_delivered, the bias bench's mark of no current delivered to M8"
        }
        if {$delivered <= 0} {
            fail "$path: bias_least at $name is $delivered uA, not a current delivered to M8"
        }
        if {$own == $no_own} {
            fail "$path: bias_supply at $name is $no_own, the bias bench's mark of no supply current into the reference"
        }
        if {$own <= 0} {
            fail "$path: bias_supply at $name is $own uA, not a supply current into the reference"
        }
        dict set figures $name [list $delivered $own]
    }
    return $figures
}

# LEAST AND GREATEST
# delivered: corner -> current. Of equal currents the first corner is kept.
proc ::bias_sweep::extremes {delivered} {
    if {![dict size $delivered]} {
        fail "no delivered current to pick the least and the greatest from"
    }
    set least ""
    set greatest ""
    dict for {name value} $delivered {
        if {$least eq "" || $value < [dict get $delivered $least]} {
            set least $name
        }
        if {$greatest eq "" || $value > [dict get $delivered $greatest]} {
            set greatest $name
        }
    }
    set spread [expr {double([dict get $delivered $greatest]) / [dict get $delivered $least]}]
    return [list $least $greatest $spread]
}

# PRINTOUT
proc ::bias_sweep::passives {corner} {
    set res [dict get $corner res]
    set cap [dict get $corner cap]
    return [expr {$res eq $cap ? $res : "$res/$cap"}]
}

proc ::bias_sweep::printout {corners figures heading} {
    set lines $heading
    lappend lines "" [format "%-16s %-8s %8s %8s  %-8s %15s %9s" corner process "temp (C)" "VDD (V)" \
        passives "delivered (uA)" "own (uA)"]
    set delivered {}
    foreach corner $corners {
        set name [dict get $corner name]
        lassign [dict get $figures $name] current own
        dict set delivered $name $current
        lappend lines [format "%-16s %-8s %8s %8.1f  %-8s %15.3f %9.3f" $name [dict get $corner process] \
            [dict get $corner temp] [dict get $corner vdd] [passives $corner] $current $own]
    }
    lassign [extremes $delivered] least greatest spread
    lappend lines "" \
        [format "least delivered current     %.3f uA at %s" [dict get $delivered $least] $least] \
        [format "greatest delivered current  %.3f uA at %s" [dict get $delivered $greatest] $greatest] \
        [format "spread, greatest over least %.3f" $spread]
    return $lines
}

# CORNERS OF THE SIGN-OFF AT THE EXTREMES
proc ::bias_sweep::signoff_corners {path root} {
    if {[catch {::todamp::corners::read $path $root} read]} {
        fail $read
    }
    return [dict get $read corners]
}

# A corner of the sign-off covers a crossing when process, temperature, supply and both
# passives are the same, whatever the corner is called. The reader gives absent passives as typ.
proc ::bias_sweep::covering {crossing corners} {
    foreach corner $corners {
        set same [expr {[dict get $corner process] eq [dict get $crossing process]
            && [dict get $corner temp] == [dict get $crossing temp]
            && [dict get $corner vdd] == [dict get $crossing vdd]}]
        foreach key {res cap} {
            set same [expr {$same && [dict get $corner $key] eq [dict get $crossing $key]}]
        }
        if {$same} {
            return [dict get $corner name]
        }
    }
    return ""
}

# judged: least and greatest, each as end, swept corner, current and covering corner ("" for none).
# Where corners tie at an extreme, an uncovered one is named, so that the order of the sweep
# cannot hide it.
proc ::bias_sweep::judge {sweep delivered signoff} {
    set conditions {}
    foreach corner $sweep {
        dict set conditions [dict get $corner name] $corner
    }
    lassign [extremes $delivered] least greatest
    set judged {}
    foreach {end name} [list least $least greatest $greatest] {
        set current [dict get $delivered $name]
        set pick {}
        dict for {other value} $delivered {
            if {$value != $current} {
                continue
            }
            if {![dict exists $conditions $other]} {
                fail "the sweep gives no conditions for $other"
            }
            set corner [dict get $conditions $other]
            set cover [covering $corner $signoff]
            if {![llength $pick] || $cover eq ""} {
                set pick [list $end $corner $current $cover]
            }
            if {$cover eq ""} {
                break
            }
        }
        lappend judged $pick
    }
    return $judged
}

# Lines of the check and the count of extremes at no corner
proc ::bias_sweep::check_lines {judged config} {
    set lines [list ""]
    set uncovered {}
    foreach item $judged {
        lassign $item end corner current cover
        set name [dict get $corner name]
        set where [format "%s, %s C, %s V, %s" [dict get $corner process] [dict get $corner temp] \
            [dict get $corner vdd] [passives $corner]]
        set covered [expr {$cover eq "" ? "no corner of the sign-off" : "corner $cover"}]
        lappend lines [format "%-9s %.3f uA at %s (%s), %s" $end $current $name $where $covered]
        if {$cover eq ""} {
            lappend uncovered "the $end ($name)"
        }
    }
    if {[llength $uncovered] == 0} {
        lappend lines "bias sweep check: PASS, the least and the greatest lie at corners of $config"
    } else {
        set verb [expr {[llength $uncovered] == 1 ? "lies" : "lie"}]
        lappend lines "bias sweep check: FAIL, [join $uncovered { and }] $verb at no corner of $config"
    }
    return [list $lines [llength $uncovered]]
}

# RUN OF SIGNOFF
# signoff sim exits non-zero when a row is missed, and rows are missed at some crossings, so
# its exit status decides nothing and the figures in values.csv do.
proc ::bias_sweep::simulate {config out jobs netlist cells count} {
    set command [list signoff sim $config bias --samples 0 -j $jobs --out $out]
    if {$netlist eq "schematic"} {
        lappend command --schematic -D cells=$cells
    }
    file delete -force $out
    file mkdir [file dirname $out]
    set log [file join [file dirname $out] signoff.log]
    puts "bias sweep: $count runs of the bias bench planned, $jobs at once: $command"
    flush stdout

    set logChannel [open $log w]
    set channel [open |[concat $command [list 2>@1]] r]
    set refused ""
    while {[gets $channel line] >= 0} {
        puts $line
        flush stdout
        puts $logChannel $line
        if {$refused eq "" && [string match "SIGNOFF ERROR*" $line]} {
            set refused $line
        }
    }
    close $logChannel
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS {set status [lindex $code 2]}
            CHILDKILLED {fail "signoff sim was killed by [lindex $code 2]; see $log"}
            default {fail "signoff sim did not run: $message"}
        }
    }
    if {$refused ne ""} {
        fail "signoff sim printed '$refused'; see $log"
    }
    puts "bias sweep: signoff sim exited $status, its figures are read from [file join $out spec values.csv]"
    flush stdout
}

# LAYOUT OF THE LAST SIGNOFF RUN
# Without --schematic signoff sim extracts the layout of opamp_bias again with Magic in its own
# folder and does not read the netlists of signoff run. The sweep therefore holds the layout to
# the one that the last signoff run extracted, so that its figures belong to that run.
proc ::bias_sweep::check_layout {layout signed} {
    if {![file isfile $signed]} {
        fail "no signoff run has extracted opamp_bias ($signed is missing); run make first"
    }
    if {![file isfile $layout]} {
        fail "there is no layout $layout to extract; run make first"
    }
    if {[file mtime $layout] > [file mtime $signed]} {
        fail "$layout was drawn after the last signoff run extracted $signed; run make first"
    }
}

# The commit of the tree, and whether git lists local changes to it
proc ::bias_sweep::commit {root} {
    if {[catch {exec git -C $root rev-parse --short HEAD} commit]} {
        fail "git names no commit for $root: $commit"
    }
    set changes [string trim [exec git -C $root status --porcelain --untracked-files=no]]
    if {$changes ne ""} {
        append commit " with local changes to [llength [split $changes \n]] files"
    }
    return $commit
}

# MAIN
proc ::bias_sweep::main {arguments} {
    variable root
    variable folder
    variable cells
    variable layout
    variable signed
    variable netlists
    variable usage
    set defaults [dict create -j 2 --netlist schematic --cells $cells --folder $folder --check "" --command ""]
    if {[catch {::todamp::options::pairs $arguments $defaults} options]} {
        fail "$options\n$usage"
    }
    if {[catch {::todamp::options::whole -j [dict get $options -j]} jobs]} {
        fail $jobs
    }
    set netlist [dict get $options --netlist]
    if {![dict exists $netlists $netlist]} {
        fail "--netlist takes [join [dict keys $netlists] { or }], not $netlist"
    }
    set given [lmap {option value} $arguments {set option}]
    if {$netlist eq "layout" && "--cells" in $given} {
        fail "--cells names schematic netlists and cannot go with --netlist layout"
    }
    set command [dict get $options --command]
    if {$command eq ""} {
        set command [concat tclsh tools/bias_sweep.tcl $arguments]
    }

    # PATHS
    # A path given on the command line is taken from the caller's folder, a default from the root.
    set paths {}
    foreach option {--cells --folder --check} {
        set path [dict get $options $option]
        if {$option in $given} {
            set path [file join [pwd] $path]
        }
        dict set paths $option $path
    }
    cd $root
    dict for {option path} $paths {
        if {$path ne ""} {
            dict set paths $option [file normalize $path]
        }
    }
    set sweep_folder [dict get $paths --folder]
    set cells_shown [dict get $options --cells]
    set config_shown [dict get $options --check]

    # CHECKS BEFORE ANY FILE IS TOUCHED
    set signoff {}
    if {$config_shown ne ""} {
        set signoff [signoff_corners [dict get $paths --check] $root]
    }
    if {$netlist eq "schematic" && ![file isfile [file join [dict get $paths --cells] opamp_bias.spice]]} {
        fail "there is no opamp_bias.spice in $cells_shown to sweep"
    }
    set config [file join $sweep_folder crossings.toml]
    set corners [check_configuration $config [crossings] $root]
    set names [lmap corner $corners {dict get $corner name}]
    set commit [commit $root]
    if {$netlist eq "layout"} {
        check_layout $layout $signed
    }

    set out_path [file join $sweep_folder sweep.out]
    file delete $out_path
    write_configuration $config [crossings]
    set out [file join $sweep_folder signoff]
    simulate $config $out $jobs $netlist [dict get $paths --cells] [llength $names]
    set figures [read_figures [file join $out spec values.csv] $names $netlist]

    set source [expr {$netlist eq "schematic" ? "the schematic netlists of $cells_shown" \
        : "the layout $layout that the last signoff run extracted, extracted again by signoff sim"}]
    set heading [list "written by tools/bias_sweep.tcl from '$command' on commit $commit" \
        "bias bench of opamp_bias under signoff sim on $source, ibias held at VDD - 0.9 V"]
    set lines [printout $corners $figures $heading]
    set status 0
    if {$config_shown ne ""} {
        set delivered [dict map {name pair} $figures {lindex $pair 0}]
        lassign [check_lines [judge $corners $delivered $signoff] $config_shown] check uncovered
        lappend lines {*}$check
        set status [expr {$uncovered ? 1 : 0}]
    }
    puts ""
    puts [join $lines \n]
    set channel [open $out_path w]
    puts $channel [join $lines \n]
    close $channel
    return $status
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::bias_sweep::main $argv} code]} {
        puts stderr $code
        exit 1
    }
    exit $code
}
