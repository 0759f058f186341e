source [file join [file dirname [file normalize [info script]]] common.tcl]

set scratch [scratch_folder sequencer]
set bench [file join $root tests sequencer_tb.v]
set design [file join $root rtl sequencer.v]
set designText [slurp $design]

# SIMULATION
# Compiles the testbench with a design file and runs it, and returns the exit status
# and output of vvp. A missing iverilog or vvp is an error, so the case fails.
proc simulate {name design} {
    foreach program {iverilog vvp} {
        if {[auto_execok $program] eq ""} {
            return -code error "$program is not on PATH"
        }
    }
    set image [file join $::scratch $name.vvp]
    if {[catch {exec iverilog -g2012 -o $image $::bench $design 2>@1} log]} {
        return -code error "iverilog failed on $name: $log"
    }
    set status [catch {exec vvp -n $image 2>@1} output options]
    set code [expr {$status ? [exit_status $options] : 0}]
    regsub {\n?child process exited abnormally$} $output "" output
    return [list $code $output]
}

# The run of the design itself, made once and shared by its cases
proc design_run {} {
    if {![info exists ::designRun]} {
        set ::designRun [list [catch {simulate design $::design} result] $result]
    }
    lassign $::designRun failed result
    if {$failed} {
        return -code error $result
    }
    return $result
}

# Lines of the output that report the case
proc reported {output case} {
    lsearch -all -inline -regexp [split $output \n] "^(PASS|FAIL) [set case](:|\$)"
}

# PLANTED FAULTS
# Each fault replaces text that occurs exactly once in the design, so a copy can never
# silently equal it.
proc planted {name from to} {
    set count [regexp -all -- "***=$from" $::designText]
    if {$count != 1} {
        return -code error "fault $name: '$from' occurs $count times in rtl/sequencer.v"
    }
    set path [file join $::scratch $name.v]
    write $path [string map [list $from $to] $::designText]
    return $path
}

# DESIGN
foreach {case description} {
    normal       {a normal pulse releases clamp RELEASE cycles after bias_ok is seen high}
    fast         {a bias_ok that rises within a cycle of en is seen low and then high}
    stale        {a bias_ok left high by the last pulse does not release clamp}
    stale_recent {a bias_ok that rose in the cycle before en rose does not release clamp}
    never        {clamp stays high and en stays high while bias_ok never rises}
    abort        {enable falling while the sequencer waits drops en at once and a new pulse works}
    back_to_back {pulses with off-times of one and a few cycles each release clamp}
} {
    test sequencer-$case $description -body {
        reported [lindex [design_run] 1] $case
    } -result [list "PASS $case"]
}

test sequencer-run {the testbench exits 0 and ends with its summary} -body {
    lassign [design_run] code output
    list $code [lindex [split [string trim $output] \n] end]
} -result {0 {sequencer_tb: 7 of 7 cases passed}}

# FAULTS
test sequencer-fault-skip-low {a sequencer that takes the first bias_ok high is reported for the stale case} -body {
    set fault [planted skip_low {WAIT_LOW: if (!bias_sync) state <= WAIT_HIGH;} {WAIT_LOW: state <= WAIT_HIGH;}]
    lassign [simulate skip_low $fault] code output
    list [expr {$code != 0}] [regexp -line {^FAIL stale: } $output]
} -result {1 1}

test sequencer-fault-release {a sequencer that releases clamp too early is reported for the stale case} -body {
    set fault [planted release {parameter RELEASE = 3 } {parameter RELEASE = 1 }]
    lassign [simulate release $fault] code output
    list [expr {$code != 0}] [regexp -line {^FAIL stale: } $output] [regexp -line {^FAIL normal: } $output]
} -result {1 1 1}

test sequencer-fault-unheld {a synchroniser that is not held high while off is reported for the recent stale case} -body {
    set fault [planted unheld {bias_sync <= state == OFF ? 1'b1 : bias_meta;} {bias_sync <= bias_meta;}]
    lassign [simulate unheld $fault] code output
    list [expr {$code != 0}] [regexp -line {^FAIL stale_recent: } $output] [regexp -line {^PASS stale$} $output]
} -result {1 1 1}

file delete -force $scratch
cleanupTests
