source [file join [file dirname [file normalize [info script]]] common.tcl]

set scratch [scratch_folder require]
set require [file join $root tools require.sh]

# A folder that is the whole PATH: links to the few programs that require.sh calls,
# and a stand-in ngspice that prints the given text for -v
proc fake_path {name version_text} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    foreach program {sed head} {
        file link -symbolic [file join $folder $program] [lindex [auto_execok $program] 0]
    }
    if {$version_text ne ""} {
        set stand_in [file join $folder ngspice]
        write $stand_in "#!/bin/sh\nprintf '%s\\n' '$version_text'\n"
        file attributes $stand_in -permissions 0755
    }
    return $folder
}

proc require_run {folder args} {
    set status [catch {exec env PATH=$folder [lindex [auto_execok bash] 0] $::require {*}$args 2>@1} \
        output options]
    regsub {\n?child process exited abnormally$} $output "" output
    return [list [expr {$status ? [exit_status $options] : 0}] $output]
}

# NGSPICE VERSION
test require-ngspice-least {ngspice 45 is accepted} -body {
    require_run [fake_path v45 "** ngspice-45 : Circuit level simulation program"] ngspice
} -result {0 {}}

test require-ngspice-newer {ngspice 46 is accepted} -body {
    require_run [fake_path v46 "** ngspice-46 : Circuit level simulation program"] ngspice
} -result {0 {}}

test require-ngspice-older {ngspice 44 is refused} -body {
    require_run [fake_path v44 "** ngspice-44 : Circuit level simulation program"] ngspice
} -result {1 {require: ngspice 44 is older than 45, which the benches' control scripts need}}

test require-ngspice-garbled {an ngspice that prints no version is refused} -body {
    require_run [fake_path garbled "Circuit level simulation program"] ngspice
} -result {1 {require: ngspice -v printed no version}}

test require-ngspice-missing {a missing ngspice is refused} -body {
    require_run [fake_path missing ""] ngspice
} -result {1 {require: ngspice is not on PATH; install ngspice 45 or later}}

# OTHER NEEDS
test require-unknown {an unknown requirement is refused} -body {
    require_run [fake_path unknown ""] magick
} -result {1 {require: unknown requirement 'magick'}}

test require-kit-missing {a PDK_ROOT without the kit is refused} -body {
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) [file join $scratch nokit]
    set result [require_run [fake_path kit ""] kit]
    set env(PDK_ROOT) $saved
    set result
} -result {1 {require: PDK_ROOT must name a folder holding ihp-sg13g2}}

test require-test-needs {the needs of make test are met on this machine} -body {
    lindex [exec bash $require tcl ngspice klayout signoff iverilog kit 2>@1] 0
} -result {}

file delete -force $scratch
cleanupTests
