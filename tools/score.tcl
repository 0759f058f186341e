#!/usr/bin/env tclsh
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require todamp

namespace eval ::score {
    # Rows of refine's sizes file: row, key of the specification, sense, figure, unit
    variable rows {
        gain    gain    min gain_db     dB
        gbw     gbw     min gbw_mhz     MHz
        pm      pm      min pm_deg      deg
        sr_rise slew    min sr_rise_vus V/us
        sr_fall slew    min sr_fall_vus V/us
        idd     idd_max max idd_ua      uA
    }
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable begins ".. score table begins"
    variable ends ".. score table ends"
    variable usage "usage: tclsh tools/score.tcl \[--runs FOLDER\] \[--cases FOLDER\] \[--doc FILE\] \[--command TEXT\]"
}

proc ::score::fail {message} {
    return -code error -errorcode {TODAMP SCORE} "score: $message"
}

proc ::score::slurp {path} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# SPECIFICATION
# The limit of every row in the units of the sizes file
proc ::score::limits {spec} {
    variable rows
    set limits {}
    foreach {row key sense figure unit} $rows {
        set limit [dict get $spec $key]
        switch -- $key {
            slew - gbw {set limit [expr {$limit / 1e6}]}
            idd_max {set limit [expr {$limit * 1e6}]}
        }
        dict set limits $row $limit
    }
    return $limits
}

# EXIT CODE
proc ::score::read_exit {path} {
    set text [string trim [slurp $path]]
    if {![regexp {^[0-9]{1,3}$} $text]} {
        fail "$path holds '$text', not an exit code"
    }
    return [scan $text %d]
}

# FINAL LINE OF REFINE
# Refine prints its sizing and the rows missed after this line, so it is the last line that
# starts with "refine: ", not the last line of the file.
proc ::score::read_out {path} {
    set lines [split [string trimright [slurp $path]] \n]
    set finals [lsearch -all -inline -regexp $lines {^refine: (every row holds|stopped after)}]
    if {![llength $finals]} {
        set last [string trim [lindex $lines end]]
        fail "$path holds no final line of refine (its last line is '$last')"
    }
    if {[llength $finals] > 1} {
        fail "$path holds [llength $finals] final lines of refine, not one"
    }
    set line [lindex $finals 0]
    if {[regexp {^refine: every row holds .*, after ([0-9]+) iterations and ([0-9]+) ngspice runs; the sizing of least supply current, of iteration [0-9]+:$} \
            $line -> iterations runs]} {
        set deviation [deviation $path $lines]
        if {$deviation eq ""} {
            fail "$path ends with the pass line but gives no phase margin of estimate and simulation"
        }
        return [dict create verdict pass iterations $iterations runs $runs reason "" deviation $deviation]
    }
    if {[regexp {^refine: stopped after ([0-9]+) iterations and ([0-9]+) ngspice runs, because (.+); the best sizing, of iteration [0-9]+:$} \
            $line -> iterations runs reason]} {
        return [dict create verdict miss iterations $iterations runs $runs reason $reason \
            deviation [deviation $path $lines]]
    }
    fail "$path: cannot read the final line '$line'"
}

# PHASE MARGIN, ESTIMATE AGAINST SIMULATION
# The line "phase margin, estimate/simulation (deg): tt 78.25/78.60, ..." gives the signed
# difference of the greatest size over the corners, or nothing where refine printed no line.
proc ::score::deviation {path lines} {
    set found [lsearch -all -inline $lines {phase margin, estimate/simulation (deg): *}]
    if {![llength $found]} {
        return ""
    }
    if {[llength $found] > 1} {
        fail "$path gives the phase margin of estimate and simulation [llength $found] times"
    }
    set number {[-+]?[0-9]+(\.[0-9]+)?}
    set greatest ""
    foreach item [split [string range [lindex $found 0] [string length "phase margin, estimate/simulation (deg): "] end] ,] {
        if {![regexp "^(\\S+) ($number)/($number)\$" [string trim $item] -> corner estimate - simulated]} {
            fail "$path: cannot read '[string trim $item]' in the phase margin of estimate and simulation"
        }
        set difference [expr {$estimate - $simulated}]
        if {$greatest eq "" || abs($difference) > abs($greatest)} {
            set greatest $difference
        }
    }
    if {$greatest eq ""} {
        fail "$path gives no corner in the phase margin of estimate and simulation"
    }
    return $greatest
}

# FIGURES
# A miss over the mismatch samples writes every figure and verdict with the suffix _mc.
proc ::score::read_sizes {path} {
    variable rows
    set text [slurp $path]
    if {[catch {::todamp::json::parse $text} parsed]} {
        fail "$path is not one valid JSON object: $parsed"
    }
    lassign $parsed sizes kinds
    foreach part {figures met} {
        if {![dict exists $kinds $part] || [dict get $kinds $part] ne "object"} {
            fail "$path holds no object $part"
        }
    }
    set suffix [expr {[dict exists $sizes figures gain_db_mc] ? "_mc" : ""}]
    set figures {}
    set met {}
    set known {}
    foreach {row - - figure -} $rows {
        set key $figure$suffix
        lappend known $key
        if {![dict exists $sizes figures $key]} {
            fail "$path: figures.$key is missing"
        }
        if {[dict get $kinds [list figures $key]] ne "number"} {
            fail "$path: figures.$key is not a number: '[dict get $sizes figures $key]'"
        }
        dict set figures $row [expr {double([dict get $sizes figures $key])}]
        if {![dict exists $sizes met $row$suffix]} {
            fail "$path: met.$row$suffix is missing"
        }
        set verdict [dict get $kinds [list met $row$suffix]]
        if {$verdict ni {true false}} {
            fail "$path: met.$row$suffix is not true or false"
        }
        dict set met $row [expr {$verdict eq "true"}]
    }
    foreach key [dict keys [dict get $sizes figures]] {
        if {$key ni $known} {
            fail "$path: figures.$key is not a figure of refine, or its suffix differs from the others"
        }
    }
    return [dict create figures $figures met $met suffix $suffix]
}

# MARGINS
# The distance of each figure from its limit as a share of the limit, positive where it holds
proc ::score::margins {figures limits} {
    variable rows
    set margins {}
    foreach {row - sense - -} $rows {
        set figure [dict get $figures $row]
        set limit [dict get $limits $row]
        dict set margins $row [expr {$sense eq "min" ? ($figure - $limit) / $limit : ($limit - $figure) / $limit}]
    }
    return $margins
}

# The first row of the least margin
proc ::score::least {margins} {
    set chosen ""
    dict for {row margin} $margins {
        if {$chosen eq "" || $margin < [dict get $margins $chosen]} {
            set chosen $row
        }
    }
    return $chosen
}

# ONE RUN
# Everything that a row of the table shows, from the run folder of one specification
proc ::score::result {folder spec_path} {
    variable rows
    set name [file rootname [file tail $spec_path]]
    set spec [::todamp::spec::read $spec_path]
    set result [dict create name $name cl [dict get $spec cl] slew [dict get $spec slew] \
        gbw [dict get $spec gbw] idd_max [dict get $spec idd_max]]

    set exit_path [file join $folder exit]
    set out_path [file join $folder refine.out]
    set code [read_exit $exit_path]
    if {$code ni {0 1}} {
        set last ""
        if {[file isfile $out_path] && [file readable $out_path]} {
            set last ", last line of $out_path '[string trim [lindex [split [string trim [slurp $out_path]] \n] end]]'"
        }
        fail "$exit_path gives exit code $code, where refine exits 0 on a pass and 1 when it stops short$last"
    }
    set run [read_out $out_path]
    if {$code == 0 && [dict get $run verdict] ne "pass"} {
        fail "$exit_path gives 0 but $out_path ends without the pass line"
    }
    if {$code == 1 && [dict get $run verdict] ne "miss"} {
        fail "$exit_path gives 1 but $out_path ends with the pass line"
    }
    set result [dict merge $result $run]

    # FIGURES AGAINST THE LIMITS
    # Refine's own verdicts must agree with the limits read here, so that a sizes file of
    # another specification is not scored against this one.
    set sizes_path [file join $folder sizes.json]
    set sizes [read_sizes $sizes_path]
    set limits [limits $spec]
    set figures [dict get $sizes figures]
    foreach {row - sense figure unit} $rows {
        set holds [::todamp::spec::meets [dict get $figures $row] $sense [dict get $limits $row]]
        if {$holds != [dict get $sizes met $row]} {
            fail [format "%s: met.%s%s is %s, but %s of %g %s against %g %s says otherwise" $sizes_path \
                $row [dict get $sizes suffix] [expr {[dict get $sizes met $row] ? "true" : "false"}] \
                $figure [dict get $figures $row] $unit [dict get $limits $row] $unit]
        }
        if {[dict get $run verdict] eq "pass" && !$holds} {
            fail "$sizes_path: $figure of [dict get $figures $row] $unit misses its limit, but $out_path ends with the pass line"
        }
    }
    set margins [margins $figures $limits]
    set worst [least $margins]
    foreach {row - - - unit} $rows {
        if {$row eq $worst} {
            break
        }
    }
    return [dict merge $result [dict create least $worst[dict get $sizes suffix] \
        figure [dict get $figures $worst] unit $unit margin [dict get $margins $worst]]]
}

# TABLE
# Free text from refine goes into the table as it is, with the marks of reStructuredText escaped
# and the paths made relative to the project.
proc ::score::text {line} {
    variable root
    set line [string map [list $root/ ""] $line]
    return [string map {\\ \\\\ * \\* ` \\` _ \\_ | \\|} $line]
}

proc ::score::cells {result} {
    set spec [list "``[dict get $result name].spec``" \
        [format "%g pF" [expr {[dict get $result cl] * 1e12}]] \
        [format "%g V/us" [expr {[dict get $result slew] / 1e6}]] \
        [format "%g MHz" [expr {[dict get $result gbw] / 1e6}]] \
        [format "%g uA" [expr {[dict get $result idd_max] * 1e6}]]]
    if {[dict exists $result error]} {
        return [concat $spec [list error "" "" "" "" "" "" [text [dict get $result error]]]]
    }
    return [concat $spec [list [dict get $result verdict] [dict get $result iterations] \
        [dict get $result runs] [dict get $result least] \
        [format "%.4g %s" [dict get $result figure] [dict get $result unit]] \
        [format "%.1f %%" [expr {[dict get $result margin] * 100}]] \
        [expr {[dict get $result deviation] eq "" ? "" : [format "%+.2f deg" [dict get $result deviation]]}] \
        [text [dict get $result reason]]]]
}

proc ::score::passes {results} {
    set count 0
    foreach result $results {
        if {![dict exists $result error] && [dict get $result verdict] eq "pass"} {
            incr count
        }
    }
    return $count
}

proc ::score::table {results command commit} {
    set header {Specification Load "Slew rate" Bandwidth "Supply limit" Verdict Iterations \
        "ngspice runs" "Least margin" Figure Margin "Phase margin, estimate less simulation" \
        "Reason of the stop"}
    set lines [list "The table below is written by ``tools/score.tcl`` from the runs of ``$command``\
        on the tree of commit $commit." "" ".. list-table::" "   :header-rows: 1" ""]
    foreach row [concat [list $header] [lmap result $results {cells $result}]] {
        set mark "   * -"
        foreach cell $row {
            lappend lines [string trimright "$mark $cell"]
            set mark "     -"
        }
    }
    lappend lines "" "The score is [passes $results] passes of [llength $results] specifications."
    return $lines
}

# The lines between the two marks are replaced, and every other line of the document stays.
proc ::score::rewrite {doc lines} {
    variable begins
    variable ends
    set text [slurp $doc]
    set old [split $text \n]
    set first [lsearch -all -exact $old $begins]
    set last [lsearch -all -exact $old $ends]
    if {[llength $first] != 1 || [llength $last] != 1 || [lindex $first 0] > [lindex $last 0]} {
        fail "$doc needs one line '$begins' and after it one line '$ends'"
    }
    set new [concat [lrange $old 0 $first] [list ""] $lines [list ""] [lrange $old $last end]]
    set part $doc.part
    if {[catch {
        set channel [open $part w]
        puts -nonewline $channel [join $new \n]
        close $channel
        file rename -force $part $doc
    } message options]} {
        if {[file isfile $part]} {
            file delete $part
        }
        set code [dict get $options -errorcode]
        fail "cannot write $doc: [expr {[lindex $code 0] eq "POSIX" ? [lindex $code 2] : $message}]"
    }
}

# RUN OF MAKE SCORE
# The commit that make score started on, and whether git listed local changes then
proc ::score::commit {runs} {
    set path [file join $runs commit]
    set commit [string trim [slurp $path]]
    if {![regexp {^[0-9a-f]{4,40}$} $commit]} {
        fail "$path holds '$commit', not a commit"
    }
    set changes [string trim [slurp [file join $runs changes]]]
    if {$changes ne ""} {
        append commit " with local changes to [llength [split $changes \n]] files"
    }
    return $commit
}

# MAIN
# A run that cannot be read is shown as an error in the table, and the generator exits 1.
proc ::score::main {arguments} {
    variable usage
    set defaults [dict create --runs [file join build score] --cases [file join tests cases] \
        --doc [file join doc refine.rst] --command "make score"]
    if {[catch {::todamp::options::pairs $arguments $defaults} options]} {
        fail "$options\n$usage"
    }
    set runs [dict get $options --runs]
    set commit [commit $runs]
    set specs [lsort [glob -nocomplain -directory [dict get $options --cases] refine_*.spec]]
    if {![llength $specs]} {
        fail "no refine_*.spec in [dict get $options --cases]"
    }

    set problems {}
    set results {}
    foreach spec $specs {
        set name [file rootname [file tail $spec]]
        if {[catch {result [file join $runs $name] $spec} result caught]} {
            if {[dict get $caught -errorcode] ne {TODAMP SCORE}} {
                return -options $caught $result
            }
            lappend problems $result
            set read [::todamp::spec::read $spec]
            set result [dict create name $name cl [dict get $read cl] slew [dict get $read slew] \
                gbw [dict get $read gbw] idd_max [dict get $read idd_max] error [regsub {^score: } $result ""]]
        }
        lappend results $result
    }
    rewrite [dict get $options --doc] [table $results [dict get $options --command] $commit]

    foreach problem $problems {
        puts stderr $problem
    }
    puts "score: [passes $results] passes of [llength $results] specifications, written to [dict get $options --doc]"
    return [expr {[llength $problems] ? 1 : 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::score::main $argv} code]} {
        puts stderr $code
        exit 1
    }
    exit $code
}
