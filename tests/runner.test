source [file join [file dirname [file normalize [info script]]] common.tcl]

set runner [file join $root tests run.tcl]
set cases [file join $root tests cases]
set planted [file join $cases runner_planted.tcltest]
set scratch [scratch_folder runner]

# Run the runner from the project root and return its exit status and output lines.
proc run {arguments {directory ""}} {
    if {$directory eq ""} {
        set directory $::root
    }
    set here [pwd]
    cd $directory
    set status [catch {exec [info nameofexecutable] {*}$arguments 2>@1} output options]
    cd $here
    set code 0
    if {$status} {
        if {[catch {exit_status $options} code]} {
            return -code error "runner $code"
        }
        regsub {\nchild process exited abnormally$} $output "" output
    }
    return [list $code [split $output \n]]
}

proc planted {pending args} {
    if {![llength $args]} {
        set args [list $::planted]
    }
    return [run [list $::runner --pending [file join $::cases $pending] {*}$args]]
}

proc lines {output pattern} {
    return [lsearch -all -inline -glob $output $pattern]
}

# A small project of its own, so a full run sees only the files planted here.
proc tree {} {
    set tree [file join $::scratch tree]
    if {[file exists $tree]} {
        return $tree
    }
    file mkdir [file join $tree tests]
    file copy $::runner [file join $tree tests run.tcl]
    file copy [file join $::root tests common.tcl] [file join $tree tests common.tcl]
    write [file join $tree tests alpha.test] [join {
        "package require tcltest"
        "namespace import ::tcltest::*"
        "test alpha-pass {passes} {expr 1} 1"
        "test alpha-fail {fails} {expr 1} 2"
        "cleanupTests"
    } \n]
    write [file join $tree tests cases beta.test] "error {not a suite file}\n"
    write [file join $tree signoff pending] [join {
        "miss:*             each own test case that fails, with its reason"
        "miss:alpha-fail    planted"
        "miss:gone-case     case that was deleted"
    } \n]\n
    return $tree
}

# PENDING RULES
test runner-unlisted-failure {an unlisted failing case fails the run, and miss:* licenses nothing} -body {
    lassign [planted runner_unlisted] code output
    list $code [lines $output "FAIL *"] [lines $output "MISS *"]
} -result {1 {{FAIL  runner_planted.tcltest planted-error: error: planted error}} {{MISS  runner_planted.tcltest planted-wrong: planted wrong result}}}

test runner-listed-failures {failing cases that are all listed leave the run passing} -body {
    lassign [planted runner_listed] code output
    list $code [lines $output "FAIL *"] [lines $output "MISS *"]
} -result {0 {} {{MISS  runner_planted.tcltest planted-error: planted error} {MISS  runner_planted.tcltest planted-wrong: planted wrong result}}}

test runner-listed-pass {a listed case that passes fails the run} -body {
    lassign [planted runner_passing] code output
    list $code [lines $output "ERROR *"]
} -result {1 {{ERROR planted-pass in runner_planted.tcltest is listed as a miss but passes, so its row must be removed}}}

test runner-last-lines {the run ends with the count of listed misses and then N passed, N failed} -body {
    lassign [planted runner_listed] code output
    lrange $output end-1 end
} -result {{2 of 2 failures are listed misses} {1 passed, 2 failed}}

test runner-last-lines-unlisted {the counts also hold when the run fails} -body {
    lassign [planted runner_unlisted] code output
    lrange $output end-1 end
} -result {{1 of 2 failures are listed misses} {1 passed, 2 failed}}

# PENDING FILE ITSELF
test runner-pending-missing {a missing pending file fails the run with a message} -body {
    lassign [planted runner_absent] code output
    list $code [llength [lines $output "ERROR pending list */tests/cases/runner_absent cannot be read"]] [lindex $output end]
} -result {1 1 {1 passed, 2 failed}}

test runner-pending-garbled {a miss row without a reason fails the run with a message} -body {
    lassign [planted runner_garbled] code output
    list $code [llength [lines $output "ERROR pending list */runner_garbled line 2 needs a case and a reason: miss:planted-error"]]
} -result {1 1}

test runner-pending-twice {a case listed twice fails the run} -setup {
    write [file join $scratch twice] "miss:planted-wrong    wrong\nmiss:planted-error    error\nmiss:planted-wrong    again\n"
} -body {
    lassign [run [list $runner --pending [file join $scratch twice] $planted]] code output
    list $code [llength [lines $output "ERROR *lists planted-wrong twice"]]
} -result {1 1}

# BROKEN TEST FILES
test runner-crash {a file that crashes is one failing case named after the file} -body {
    lassign [planted runner_listed [file join $cases runner_crash.tcltest]] code output
    list $code [lines $output "FAIL *"] [lindex $output end]
} -result {1 {{FAIL  runner_crash.tcltest runner_crash.tcltest:load: exited with status 1: planted crash between cases}} {1 passed, 1 failed}}

test runner-early-exit {a file that exits before its summary line fails} -body {
    lassign [planted runner_listed [file join $cases runner_silent.tcltest]] code output
    list $code [lines $output "FAIL *"] [lindex $output end]
} -result {1 {{FAIL  runner_silent.tcltest runner_silent.tcltest:load: stopped before its summary line}} {1 passed, 1 failed}}

test runner-empty-file {a file that reports no case fails} -setup {
    write [file join $scratch empty.tcltest] ""
} -body {
    lassign [planted runner_listed [file join $scratch empty.tcltest]] code output
    list $code [lines $output "FAIL *"] [lindex $output end]
} -result {1 {{FAIL  empty.tcltest empty.tcltest:load: reported no test case}} {0 passed, 1 failed}}

test runner-absent-file {a test file that does not exist fails} -body {
    lassign [planted runner_listed [file join $scratch absent.test]] code output
    list $code [llength [lines $output "FAIL  absent.test absent.test:load: exited with status 1*"]]
} -result {1 1}

test runner-skipped {a skipped case counts as a failure} -body {
    lassign [planted runner_listed [file join $cases runner_skipped.tcltest]] code output
    list $code [lines $output "FAIL *"] [lindex $output end]
} -result {1 {{FAIL  runner_skipped.tcltest skipped-absent: skipped (absentConstraint)}} {1 passed, 1 failed}}

test runner-file-configures {options reach a file that calls configure itself} -setup {
    write [file join $scratch configured.tcltest] [join {
        "package require tcltest"
        "namespace import ::tcltest::*"
        "configure -tmpdir [file dirname [info script]]"
        "test configured-pass {passes} {expr 1} 1"
        "test configured-fail {fails} {expr 1} 2"
        "cleanupTests"
    } \n]
} -body {
    lassign [planted runner_listed [file join $scratch configured.tcltest]] code output
    list $code [lines $output "FAIL *"] [lindex $output end]
} -result {1 {{FAIL  configured.tcltest configured-fail: Result was: 1}} {1 passed, 1 failed}}

test runner-quoted-report {tcltest lines quoted inside a failure report are not taken as results} -setup {
    write [file join $scratch quoting.tcltest] [join {
        "package require tcltest"
        "namespace import ::tcltest::*"
        "test quoting-fail {fails with tcltest lines in its result} {"
        "    return \"++++ fake-pass PASSED\\n==== quoting-fail FAILED\\n==== fake-fail x FAILED\""
        "} {}"
        "test quoting-pass {passes} {expr 1} 1"
        "cleanupTests"
    } \n]
} -body {
    lassign [planted runner_listed [file join $scratch quoting.tcltest]] code output
    list $code [lines $output "FAIL *"] [lindex $output end]
} -result {1 {{FAIL  quoting.tcltest quoting-fail: Result was: ++++ fake-pass PASSED}} {1 passed, 1 failed}}

# WHOLE SUITE
test runner-order {several files give the same sorted report on every run} -body {
    set files [glob -directory $cases runner_*.tcltest]
    lassign [planted runner_listed {*}$files] firstCode first
    lassign [planted runner_listed {*}[lreverse $files]] secondCode second
    set failures [lines $first "FAIL *"]
    list $firstCode [expr {$first eq $second}] [expr {$failures eq [lsort $failures]}] [lindex $first end]
} -result {1 1 1 {4 passed, 5 failed}}

test runner-stale-row {a listed case that no test file has fails a full run} -body {
    lassign [run [list tests/run.tcl] [tree]] code output
    list $code [lines $output "ERROR *"] [lindex $output end]
} -result {1 {{ERROR miss:gone-case names no case of any test file, so its row must be removed}} {1 passed, 1 failed}}

test runner-stale-row-partial {a run of chosen files does not judge rows of other files} -body {
    lassign [run [list tests/run.tcl tests/alpha.test] [tree]] code output
    list $code [lines $output "ERROR *"] [lindex $output end]
} -result {0 {} {1 passed, 1 failed}}

file delete -force $scratch
cleanupTests
