package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set tool [file join $root bin todampsizer]
lappend auto_path [file join $root lib]

# The test files that size from the tables share one cache, so that a table is swept once in
# a run of make test. A table holds the device, corner and conditions that it was swept at,
# and one that differs from what a test asks is swept again. Two test files that sweep the same
# table at once would share its run folder, so they run one after the other.
set testTables [file join $root build test-tables]

# Each test file gets one scratch folder, made empty at the start and removed by cleanup.
proc scratch_folder {name} {
    set temporary [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set folder [file join $temporary todamp-$name-[pid]]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# The exit status of a finished child from the options of a caught exec or close.
# A child that did not exit by itself raises an error, never a status.
proc exit_status {options} {
    set code [dict get $options -errorcode]
    switch -- [lindex $code 0] {
        NONE {return 0}
        CHILDSTATUS {return [lindex $code 2]}
        CHILDKILLED {return -code error "killed by [lindex $code 2]"}
        default {return -code error "did not run: [dict get $options -errorinfo]"}
    }
}

# Runs the tool and returns its exit status, stdout and stderr.
proc run_tool {args} {
    set errors [file tempfile errorPath]
    close $errors
    set status [catch {exec [info nameofexecutable] $::tool {*}$args 2> $errorPath} output options]
    set code [expr {$status ? [exit_status $options] : 0}]
    regsub {\n?child process exited abnormally$} $output "" output
    set stderr [string trim [slurp $errorPath]]
    file delete $errorPath
    return [dict create code $code stdout $output stderr $stderr]
}

# KLAYOUT
# A KLayout command with the kit's PCells, in a temporary folder of its own under build/tmp,
# because the PCell library writes fixed file names there.
proc klayout_command {script variables} {
    set temporary [file join $::root build tmp test-[pid]-[incr ::klayoutRuns]]
    file delete -force $temporary
    file mkdir $temporary
    set command [list env TMPDIR=$temporary \
        KLAYOUT_PATH=[file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout] klayout -zz -r $script]
    foreach {name value} $variables {
        lappend command -rd $name=$value
    }
    return $command
}
