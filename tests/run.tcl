source [file join [file dirname [file normalize [info script]]] common.tcl]
set usage "usage: tclsh tests/run.tcl \[--pending FILE\] \[TESTFILE ...\]"

# ARGUMENTS
set pendingPath [file join $root signoff pending]
set explicit {}
for {set index 0} {$index < [llength $argv]} {incr index} {
    set argument [lindex $argv $index]
    switch -glob -- $argument {
        --pending {
            incr index
            if {$index >= [llength $argv]} {
                puts stderr $usage
                exit 1
            }
            set pendingPath [file normalize [lindex $argv $index]]
        }
        -* {
            puts stderr "unknown option $argument"
            puts stderr $usage
            exit 1
        }
        default {
            lappend explicit [file normalize $argument]
        }
    }
}
if {[llength $explicit]} {
    set testFiles [lsort -unique $explicit]
} else {
    set testFiles [lsort [glob -nocomplain -directory [file join $root tests] *.test]]
}

# FAILURE REASONS
proc shorten {text} {
    set text [string trim [regsub -all {\s+} $text " "]]
    if {[string length $text] > 120} {
        set text "[string range $text 0 116]..."
    }
    return $text
}

proc failure_reason {lines} {
    foreach line $lines {
        if {[string match "---- errorInfo: *" $line]} {
            return [shorten "error: [string range $line 16 end]"]
        }
    }
    set index [lsearch -glob $lines "---- *"]
    if {$index < 0} {
        return failed
    }
    set text [string range [lindex $lines $index] 5 end]
    set next [lindex $lines $index+1]
    if {[string match *: $text] && ![string match "---- *" $next]} {
        append text " " $next
    }
    return [shorten $text]
}

# OUTPUT OF ONE TEST FILE
# A failure report runs from its header (==== NAME DESCRIPTION FAILED) to the line
# ==== NAME FAILED and a blank line. Everything between is skipped, because a failing
# case may quote the output of a nested run.
proc parse {output} {
    set cases {}
    set summary {}
    set header ""
    set block {}
    set lines [split $output \n]
    foreach line $lines next [lrange $lines 1 end] {
        if {$header ne ""} {
            if {$next eq "" && [regexp {^==== (.+) FAILED$} $line -> name]
                    && ($header eq $name || [string match "$name *" $header])} {
                dict set cases $name [list failed [failure_reason $block]]
                set header ""
            } else {
                lappend block $line
            }
        } elseif {[regexp {^\+\+\+\+ (.+) PASSED$} $line -> name]} {
            dict set cases $name {passed {}}
        } elseif {[regexp {^\+\+\+\+ (.+) SKIPPED: (.*)$} $line -> name constraint]} {
            dict set cases $name [list skipped "skipped ($constraint)"]
        } elseif {[regexp {^==== (.*)$} $line -> header]} {
            regsub { FAILED$} $header "" header
            set block {}
        } elseif {[regexp {^.+:\tTotal\t(\d+)\tPassed\t(\d+)\tSkipped\t(\d+)\tFailed\t(\d+)$} \
                $line -> total passed skipped failed]} {
            set summary [dict create total $total passed $passed skipped $skipped failed $failed]
        }
    }
    if {$header ne ""} {
        dict set cases [lindex [split $header] 0] {failed "failure report cut short"}
    }
    return [list $cases $summary]
}

# RUN ONE TEST FILE
# tcltest reads its command line only until the file calls configure itself, so the
# options also go through TCLTEST_OPTIONS, which is read when tcltest is loaded.
proc run_file {path} {
    set verbose {pass skip error}
    set ::env(TCLTEST_OPTIONS) [list -verbose $verbose]
    set errorChannel [file tempfile errorPath]
    close $errorChannel
    set channel [open |[list [info nameofexecutable] $path -verbose $verbose \
        < /dev/null 2> $errorPath] r]
    set output [read $channel]
    set status 0
    if {[catch {close $channel} message options]} {
        if {[catch {exit_status $options} code]} {
            set status $code
        } else {
            set status "exited with status $code"
        }
    }
    set errorChannel [open $errorPath r]
    set errors [read $errorChannel]
    close $errorChannel
    file delete $errorPath

    lassign [parse $output] cases summary
    set load ""
    if {$status ne "0"} {
        set first [lindex [lsearch -inline -all -not -regexp [split $errors \n] {^\s*$}] 0]
        set load [expr {$first eq "" ? $status : "$status: $first"}]
    } elseif {[dict size $cases] == 0} {
        set load "reported no test case"
    } elseif {![dict size $summary]} {
        set load "stopped before its summary line"
    } else {
        set counted [dict create total [dict size $cases] passed 0 skipped 0 failed 0]
        dict for {name result} $cases {
            dict incr counted [lindex $result 0]
        }
        if {$counted ne $summary} {
            set load "its summary counts [dict values $summary] (total, passed, skipped, failed)\
                but the cases reported give [dict values $counted]"
        }
    }
    return [list $cases $load]
}

# PENDING LIST
# Only miss: rows belong to this runner. The row miss:* describes the list and is
# no licence, so it is dropped and every failing case still needs its own row.
proc read_pending {path} {
    set misses {}
    set problems {}
    if {[catch {open $path r} channel]} {
        return [list {} [list "pending list $path cannot be read"]]
    }
    set lines [split [read $channel] \n]
    close $channel
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {![string match miss:* $line]} {
            continue
        }
        if {![regexp {^miss:(\S+)\s+(\S.*)$} $line -> name reason]} {
            lappend problems "pending list $path line $number needs a case and a reason: $line"
        } elseif {$name eq "*"} {
            continue
        } elseif {[dict exists $misses $name]} {
            lappend problems "pending list $path line $number lists $name twice"
        } else {
            dict set misses $name $reason
        }
    }
    return [list $misses $problems]
}

# RUN
cd $root
lassign [read_pending $pendingPath] misses problems
set passed 0
set failures {}
set existing {}
set fileLines {}
foreach path $testFiles {
    set file [file tail $path]
    lassign [run_file $path] cases load
    set filePassed 0
    set fileFailed 0
    dict for {name result} $cases {
        dict set existing $name 1
        lassign $result state reason
        if {$state eq "passed"} {
            incr filePassed
            if {[dict exists $misses $name]} {
                lappend problems "$name in $file is listed as a miss but passes, so its row must be removed"
            }
        } else {
            incr fileFailed
            lappend failures [list $file $name $reason]
        }
    }
    set name $file:load
    dict set existing $name 1
    if {$load ne ""} {
        incr fileFailed
        lappend failures [list $file $name $load]
    } elseif {[dict exists $misses $name]} {
        lappend problems "$name is listed as a miss but the file loads, so its row must be removed"
    }
    incr passed $filePassed
    lappend fileLines [format "%-28s %4d passed %4d failed" $file $filePassed $fileFailed]
}
if {![llength $explicit]} {
    dict for {name reason} $misses {
        if {![dict exists $existing $name]} {
            lappend problems "miss:$name names no case of any test file, so its row must be removed"
        }
    }
}

# REPORT
foreach line $fileLines {
    puts $line
}
set listed 0
set unlisted 0
foreach failure [lsort -index 0 [lsort -index 1 $failures]] {
    lassign $failure file name reason
    if {[dict exists $misses $name]} {
        incr listed
        puts "MISS  $file $name: [dict get $misses $name]"
    } else {
        incr unlisted
        puts "FAIL  $file $name: $reason"
    }
}
foreach problem [lsort $problems] {
    puts "ERROR $problem"
}
set failed [llength $failures]
puts "$listed of $failed failures are listed misses"
puts "$passed passed, $failed failed"
exit [expr {$unlisted || [llength $problems] ? 1 : 0}]
