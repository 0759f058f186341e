source [file join [file dirname [file normalize [info script]]] common.tcl]

set scratch [scratch_folder command]
set known [file join $root tests cases netlist_known.json]

proc usage_on {text} {
    return [expr {[regexp -line {^usage: todampsizer COMMAND} $text]
        && [regexp -line {^  netlist SIZES DIRECTORY} $text]}]
}

# Exit status, then whether stdout and stderr hold the usage
proc usage_run {args} {
    set run [run_tool {*}$args]
    return [list [dict get $run code] [usage_on [dict get $run stdout]] [usage_on [dict get $run stderr]]]
}

# HELP AND USAGE
test command-none {no command prints the usage on stderr and fails} -body {
    usage_run
} -result {1 0 1}

foreach word {help -h --help} {
    test command-help$word "$word prints the usage on stdout" -body {
        usage_run $word
    } -result {0 1 0}
}

test command-help-extra {help with an argument is refused with the usage} -body {
    usage_run help size
} -result {1 0 1}

test command-unknown {an unknown command is refused with the usage} -body {
    set run [run_tool sise]
    list [dict get $run code] [string match "todampsizer: unknown command 'sise'*" [dict get $run stderr]] \
        [usage_on [dict get $run stderr]]
} -result {1 1 1}

# WRONG ARGUMENTS
foreach {name arguments} {
    netlist-one       {netlist SIZES}
    netlist-three     {netlist SIZES FOLDER EXTRA}
    check-ratios-none {check-ratios}
    size-none         {size}
    size-json-name    {size SPEC --json}
    size-option       {size SPEC --fast}
} {
    test command-$name "wrong arguments ($arguments) are refused with the usage" -body {
        usage_run {*}$arguments
    } -result {1 0 1}
}

# SIZES FILES
test command-folder-netlist {a folder given as the sizes file is refused by netlist} -body {
    set run [run_tool netlist $scratch [file join $scratch out]]
    list [dict get $run code] [dict get $run stderr] [file exists [file join $scratch out]]
} -result [list 1 "todampsizer: sizes: cannot read $scratch" 0]

test command-folder-check-ratios {a folder given as the sizes file is refused by check-ratios} -body {
    run_tool check-ratios $scratch
} -result [dict create code 1 stdout {} stderr "todampsizer: sizes: cannot read $scratch"]

test command-key-names-file {a missing key is refused with the file's name} -body {
    set path [file join $scratch no_length.json]
    write $path [string map {{"l_um": 1.2, } {}} [slurp $known]]
    dict get [run_tool netlist $path [file join $scratch key_out]] stderr
} -result [list todampsizer: sizes: [file join $scratch no_length.json]: devices.M3.l_um is missing]

test command-output-is-file {an output folder that is a file is refused and left as it was} -body {
    set path [file join $scratch taken]
    write $path "kept\n"
    set run [run_tool netlist $known $path]
    list [dict get $run code] [dict get $run stderr] [slurp $path]
} -result [list 1 "todampsizer: netlist: [file join $scratch taken] is not a folder" "kept\n"]

file delete -force $scratch
cleanupTests
