source [file join [file dirname [file normalize [info script]]] common.tcl]

set scratch [scratch_folder corners]

# EXTREMES OF THE COMMITTED REFERENCE
# The bias bench runs once at every corner of the sweep, two at once (about 10 s). A sweep that
# cannot run fails with its message.
test corners-extremes-covered {the least and the greatest delivered current of cells/ lie at corners of signoff/opamp.toml} -body {
    set directory [pwd]
    cd $root
    try {
        set status [catch {exec [info nameofexecutable] tools/bias_sweep.tcl -j 2 --cells cells \
            --folder [file join $scratch sweep] --check signoff/opamp.toml --command tests/corners.test \
            2> [file join $scratch stderr]} output options]
    } finally {
        cd $directory
    }
    set code [expr {$status ? [exit_status $options] : 0}]
    regsub {\n?child process exited abnormally$} $output "" output
    set lines [split [string trim $output] \n]
    set errors [string trim [slurp [file join $scratch stderr]]]
    if {$errors ne ""} {
        return "$errors\nexit $code"
    }
    join [list [lindex $lines end] {*}[lrange $lines end-2 end-1] "exit $code"] \n
} -match glob -result "bias sweep check: PASS, *\nexit 0"

file delete -force $scratch
cleanupTests
