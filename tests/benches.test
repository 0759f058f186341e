source [file join [file dirname [file normalize [info script]]] common.tcl]
package require todamp

set scratch [scratch_folder benches]
set benches [file join $root benches]
set conditions [file join $benches conditions.sp]
set configuration [file join $root signoff opamp.toml]
set sizes [file join $root design opamp_sizes.json]
set spec [file join $root design opamp.spec]
set conditionsText [slurp $conditions]
set configurationText [slurp $configuration]

# DECKS
# Every deck of the folder but the conditions file, which is included, not run.
proc bench_decks {folder} {
    set decks [lsearch -all -inline -not -exact \
        [lsort [glob -nocomplain -directory $folder *.sp]] [file join $folder conditions.sp]]
    if {![llength $decks]} {
        error "no bench deck in $folder"
    }
    return $decks
}

# Lines of the decks that set the bias or the load with anything but its parameter,
# or give the parameter a value of their own.
proc literal_conditions {folder} {
    set found {}
    foreach deck [bench_decks $folder] {
        foreach line [split [slurp $deck] \n] {
            set literal 0
            if {[regexp -nocase {^\s*(ibias|cload)\S*\s+\S+\s+\S+\s*(.*?)\s*$} $line -> name value]} {
                set literal [expr {![string equal -nocase $value "\{$name\}"]}]
            } elseif {[regexp -nocase {^\s*\.param\M} $line]} {
                set literal [regexp -nocase {\m(ibias|cload)\s*=} $line]
            }
            if {$literal} {
                lappend found "[file tail $deck]: $line"
            }
        }
    }
    return $found
}

proc condition_elements {deck} {
    lsearch -all -inline -regexp -nocase [split [slurp $deck] \n] {^\s*(ibias|cload)}
}

# CONDITIONS FILE
# The value of each condition, which the file must set exactly once.
proc read_conditions {path} {
    set assignments {}
    foreach line [split [slurp $path] \n] {
        if {[regexp -nocase {^\s*\.param\M} $line]} {
            lappend assignments {*}[regexp -all -inline -nocase \
                {\m(ibias|cload)\s*=\s*([^\s=]+)} $line]
        }
    }
    set values {}
    foreach name {ibias cload} {
        set given [lmap {match key value} $assignments {
            if {![string equal -nocase $key $name]} continue
            set value
        }]
        if {[llength $given] != 1} {
            error "$path sets $name [llength $given] times"
        }
        if {[catch {::todamp::spec::value [lindex $given 0]} number]} {
            error "$path sets $name to '[lindex $given 0]', which is $number"
        }
        dict set values $name $number
    }
    return $values
}

proc same_value {first second} {
    expr {abs($first - $second) <= 1e-9 * max(abs($first), abs($second))}
}

# The bias must be the one that the sizing assumed, and the load the one it was sized for.
proc condition_problems {conditionsPath sizesPath specPath} {
    set values [read_conditions $conditionsPath]
    set problems {}
    set ibias [expr {[dict get [::todamp::sizes::read $sizesPath] ibias_ua] * 1e-6}]
    if {![same_value [dict get $values ibias] $ibias]} {
        lappend problems [format "ibias is %g A, ibias_ua of %s gives %g A" \
            [dict get $values ibias] $sizesPath $ibias]
    }
    set cl [dict get [::todamp::spec::read $specPath] cl]
    if {![same_value [dict get $values cload] $cl]} {
        lappend problems [format "cload is %g F, cl of %s is %g F" [dict get $values cload] $specPath $cl]
    }
    return $problems
}

# CONFIGURATION
# The entries of include in the [spice] table, in double quotes on one or more lines.
proc spice_includes {path} {
    set table ""
    set section ""
    foreach line [split [slurp $path] \n] {
        if {[regexp {^\s*\[+\s*([^\]\s]+)\s*\]+} $line -> table]} {
            continue
        }
        if {$table eq "spice"} {
            append section [regsub {#.*$} $line ""] \n
        }
    }
    if {![regexp {(?:^|\n)\s*include\s*=\s*\[([^\]]*)\]} $section -> entries]} {
        error "$path has no include list in its \[spice\] table"
    }
    lmap {match entry} [regexp -all -inline {"([^"]*)"} $entries] {set entry}
}

# BENCHES
set decks {ac slew psrr offset}

test benches-decks {the bench folder holds the decks of signoff/opamp.toml and no other} -body {
    set tails [lsort [lmap deck [bench_decks $benches] {file tail $deck}]]
    list $tails [expr {"conditions.sp" in $tails}]
} -result [list [lsort [lmap bench $decks {string cat $bench .sp}]] 0]

test benches-no-literal {no deck gives the bias or the load a value of its own} -body {
    literal_conditions $benches
} -result {}

foreach bench $decks {
    test benches-$bench-parameters "the $bench bench draws ibias and loads out with cload" -body {
        condition_elements [file join $benches $bench.sp]
    } -result {{Ibias ibias 0 {ibias}} {Cload out 0 {cload}}}
}

test benches-literal-bias {a deck with a literal bias current is refused} -body {
    set folder [file join $scratch literal_bias]
    write [file join $folder ac.sp] [regsub -line {^Ibias .*$} [slurp [file join $benches ac.sp]] \
        "Ibias ibias 0 2.5u"]
    literal_conditions $folder
} -result {{ac.sp: Ibias ibias 0 2.5u}}

test benches-literal-load {a deck with a literal load is refused} -body {
    set folder [file join $scratch literal_load]
    write [file join $folder slew.sp] [regsub -line {^Cload .*$} [slurp [file join $benches slew.sp]] \
        "Cload out 0 10p"]
    literal_conditions $folder
} -result {{slew.sp: Cload out 0 10p}}

test benches-own-parameter {a deck that sets the bias parameter itself is refused} -body {
    set folder [file join $scratch own_parameter]
    write [file join $folder ac.sp] [regsub -line {^\* BIAS$} [slurp [file join $benches ac.sp]] \
        "* BIAS\n.PARAM ibias=3u"]
    literal_conditions $folder
} -result {{ac.sp: .PARAM ibias=3u}}

test benches-no-decks {a folder without decks is an error, not a pass} -body {
    set folder [file join $scratch no_decks]
    write [file join $folder conditions.sp] $conditionsText
    literal_conditions $folder
} -returnCodes error -match glob -result {no bench deck in *}

# CONDITIONS
test conditions-values {the conditions file sets the bias of the sizes file and the load of the spec} -body {
    set values [dict map {name value} [read_conditions $conditions] {format %g $value}]
    list $values [condition_problems $conditions $sizes $spec]
} -result {{ibias 2.5e-06 cload 1e-11} {}}

test conditions-twice {a conditions file that sets ibias twice is refused} -body {
    set path [file join $scratch twice.sp]
    write $path "$conditionsText.param ibias = 2.5u\n"
    read_conditions $path
} -returnCodes error -match glob -result {*sets ibias 2 times}

test conditions-missing {a conditions file without cload is refused} -body {
    set path [file join $scratch missing.sp]
    write $path [regsub -line -all {^\.param cload.*$} $conditionsText ""]
    read_conditions $path
} -returnCodes error -match glob -result {*sets cload 0 times}

test conditions-garbled {a conditions file whose bias is no number is refused} -body {
    set path [file join $scratch garbled.sp]
    write $path [regsub -line {^\.param ibias.*$} $conditionsText ".param ibias = 2.5uA"]
    read_conditions $path
} -returnCodes error -match glob -result {*sets ibias to '2.5uA'*}

test conditions-absent {a missing conditions file is an error} -body {
    read_conditions [file join $scratch absent.sp]
} -returnCodes error -match glob -result {*absent.sp*}

test conditions-other-bias {a bias other than ibias_ua of the sizes file is reported} -body {
    set path [file join $scratch other_bias.sp]
    write $path [regsub -line {^\.param ibias.*$} $conditionsText ".param ibias = 3u"]
    condition_problems $path $sizes $spec
} -match glob -result {{ibias is 3e-06 A, ibias_ua of * gives 2.5e-06 A}}

test conditions-other-sizes {a sizes file with another ibias_ua is reported} -body {
    set path [file join $scratch sizes.json]
    set text [slurp $sizes]
    if {[regsub {"ibias_ua": 2.5,} $text {"ibias_ua": 5,} text] != 1} {
        error "no ibias_ua of 2.5 in $sizes"
    }
    write $path $text
    condition_problems $conditions $path $spec
} -match glob -result {{ibias is 2.5e-06 A, ibias_ua of * gives 5e-06 A}}

test conditions-other-load {a load other than cl of the spec is reported} -body {
    set path [file join $scratch other_load.sp]
    write $path [regsub -line {^\.param cload.*$} $conditionsText ".param cload = 5p"]
    condition_problems $path $sizes $spec
} -match glob -result {{cload is 5e-12 F, cl of * is 1e-11 F}}

# CONFIGURATION
test configuration-includes {the configuration includes the conditions file in every simulation} -body {
    lsearch -all -exact [spice_includes $configuration] benches/conditions.sp
} -result 0

test configuration-no-include {a configuration without the [spice] include is refused} -body {
    set path [file join $scratch no_include.toml]
    write $path [regsub -line -all {^include = \[.*\]$} $configurationText ""]
    spice_includes $path
} -returnCodes error -match glob -result {*has no include list in its \[spice\] table}

test configuration-other-table {an include list outside the [spice] table does not count} -body {
    set path [file join $scratch other_table.toml]
    set text [regsub -line {^\[spice\]$} $configurationText {[spicy]}]
    write $path $text
    spice_includes $path
} -returnCodes error -match glob -result {*has no include list in its \[spice\] table}

test configuration-other-file {a [spice] include of another file does not count} -body {
    set path [file join $scratch other_file.toml]
    write $path [string map {benches/conditions.sp benches/other.sp} $configurationText]
    lsearch -all -exact [spice_includes $path] benches/conditions.sp
} -result {}

test configuration-several-lines {an include list over several lines is read} -body {
    set path [file join $scratch several_lines.toml]
    write $path "\[spice\]\ninclude = \[\n    \"models/extra.lib\", # kit extras\n    \"benches/conditions.sp\",\n\]\n"
    spice_includes $path
} -result {models/extra.lib benches/conditions.sp}

file delete -force $scratch
cleanupTests
