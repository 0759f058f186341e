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

# Lines of a deck after its title and outside its .control section
proc circuit_lines {deck} {
    set lines {}
    set control 0
    foreach line [lrange [split [slurp $deck] \n] 1 end] {
        if {[regexp -nocase {^\s*\.control\M} $line]} {
            set control 1
        } elseif {[regexp -nocase {^\s*\.endc\M} $line]} {
            set control 0
        } elseif {!$control} {
            lappend lines $line
        }
    }
    return $lines
}

# Lines of the decks that set the load with anything but its parameter, or give the
# parameter a value of their own.
proc literal_conditions {folder} {
    set found {}
    foreach deck [bench_decks $folder] {
        foreach line [split [slurp $deck] \n] {
            set literal 0
            if {[regexp -nocase {^\s*(cload)\S*\s+\S+\s+\S+\s*(.*?)\s*$} $line -> name value]} {
                set literal [expr {![string equal -nocase $value "\{$name\}"]}]
            } elseif {[regexp -nocase {^\s*\.param\M} $line]} {
                set literal [regexp -nocase {\mcload\s*=} $line]
            }
            if {$literal} {
                lappend found "[file tail $deck]: $line"
            }
        }
    }
    return $found
}

# The reference feeds M8, so no deck may draw the bias from a current source or from
# the old ibias parameter.
proc bias_sources {folder} {
    set found {}
    foreach deck [bench_decks $folder] {
        foreach line [circuit_lines $deck] {
            if {[regexp -nocase {^\s*i\S*\s} $line] || [regexp -nocase {\{[^\}]*\mibias\M[^\}]*\}} $line]} {
                lappend found "[file tail $deck]: $line"
            }
        }
    }
    return $found
}

proc condition_elements {deck} {
    lsearch -all -inline -regexp -nocase [split [slurp $deck] \n] {^\s*(ibias|cload)}
}

# Instances whose node count differs from the ports of their cell in the netlists.
proc port_mismatches {folder cells} {
    set ports {}
    foreach path [glob -directory $cells *.spice] {
        foreach {match name nodes} [regexp -all -inline -line -nocase {^\.subckt\s+(\S+)\s+(.*?)\s*$} [slurp $path]] {
            dict set ports [string tolower $name] [llength $nodes]
        }
    }
    set found {}
    foreach deck [bench_decks $folder] {
        foreach line [circuit_lines $deck] {
            if {![regexp -nocase {^\s*x\S*\s+(.*?)\s*$} $line -> rest]} continue
            set words [lsearch -all -inline -not -regexp $rest {=}]
            set cell [string tolower [lindex $words end]]
            if {![dict exists $ports $cell]} {
                lappend found "[file tail $deck]: $line: no cell $cell"
            } elseif {[llength $words] - 1 != [dict get $ports $cell]} {
                lappend found "[file tail $deck]: $line: [expr {[llength $words] - 1}] nodes,\
                    $cell has [dict get $ports $cell] ports"
            }
        }
    }
    return $found
}

# CONDITIONS FILE
# The value of cload, which the file must set exactly once and beside no other parameter.
proc read_conditions {path} {
    set assignments {}
    foreach line [split [slurp $path] \n] {
        if {[regexp -nocase {^\s*\.param\M(.*)$} $line -> text]} {
            lappend assignments {*}[regexp -all -inline -nocase {(\w+)\s*=\s*([^\s=]+)} $text]
        }
    }
    set given {}
    foreach {match key value} $assignments {
        set key [string tolower $key]
        if {$key ne "cload"} {
            error "$path sets $key, but only cload belongs there"
        }
        lappend given $value
    }
    if {[llength $given] != 1} {
        error "$path sets cload [llength $given] times"
    }
    if {[catch {::todamp::spec::value [lindex $given 0]} number]} {
        error "$path sets cload to '[lindex $given 0]', which is $number"
    }
    dict create cload $number
}

proc same_value {first second} {
    expr {abs($first - $second) <= 1e-9 * max(abs($first), abs($second))}
}

# The load must be the one that the amplifier was sized for.
proc condition_problems {conditionsPath specPath} {
    set values [read_conditions $conditionsPath]
    set cl [dict get [::todamp::spec::read $specPath] cl]
    if {![same_value [dict get $values cload] $cl]} {
        return [list [format "cload is %g F, cl of %s is %g F" [dict get $values cload] $specPath $cl]]
    }
    return {}
}

# CONFIGURATION
# The [spice] table of a configuration, without its comments
proc spice_table {path} {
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
    return $section
}

# The entries of include in the [spice] table, in double quotes on one or more lines.
proc spice_includes {path} {
    set section [spice_table $path]
    if {![regexp {(?:^|\n)\s*include\s*=\s*\[([^\]]*)\]} $section -> entries]} {
        error "$path has no include list in its \[spice\] table"
    }
    lmap {match entry} [regexp -all -inline {"([^"]*)"} $entries] {set entry}
}

# The chgtol of the options in the [spice] table, which signoff puts into every run, or ""
proc charge_tolerance {path} {
    set value ""
    regexp {(?:^|\n)\s*options\s*=\s*"[^"]*\mchgtol\s*=\s*([-+0-9.eE]+)} [spice_table $path] -> value
    return $value
}

# Decks that set a chgtol of their own, which would stand in place of the configuration's
proc own_charge_tolerance {decks} {
    set found {}
    foreach deck $decks {
        foreach line [circuit_lines $deck] {
            if {[regexp -nocase {^\s*\.options?\M.*\mchgtol\s*=} $line]} {
                lappend found [file tail $deck]
            }
        }
    }
    return $found
}

# The deck of each [[bench]] entry, by the entry's name.
proc bench_entries {path} {
    set entries {}
    set inside 0
    set name ""
    set deck ""
    foreach line [concat [split [slurp $path] \n] {{[end]}}] {
        set line [string trim [regsub {#.*$} $line ""]]
        if {[string match {\[*} $line]} {
            if {$inside && $deck ne ""} {
                dict set entries $name $deck
            }
            set inside [expr {$line eq {[[bench]]}}]
            set name ""
            set deck ""
        } elseif {$inside && [regexp {^(name|deck)\s*=\s*"([^"]*)"$} $line -> key value]} {
            set $key $value
        }
    }
    return $entries
}

# Decks of the folder that no entry names, and entries whose deck is not in the folder.
# The folder stands for benches/ of the project.
proc unmatched_decks {folder configurationPath} {
    set named {}
    set found {}
    dict for {name deck} [bench_entries $configurationPath] {
        if {[file dirname $deck] ne "benches" || ![file exists [file join $folder [file tail $deck]]]} {
            lappend found "bench $name names $deck, which is not in the bench folder"
        }
        lappend named [file tail $deck]
    }
    foreach deck [bench_decks $folder] {
        if {[file tail $deck] ni $named} {
            lappend found "[file tail $deck] is in no \[\[bench\]\] entry"
        }
    }
    return $found
}

# Netlists of the cells, written once for the port checks.
proc netlist_cells {} {
    set cells [file join $::scratch cells]
    if {![file isdirectory $cells]} {
        set run [run_tool netlist $::sizes $cells]
        if {[dict get $run code]} {
            error "netlist failed: [dict get $run stderr]"
        }
    }
    return $cells
}

proc copy_benches {name} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    foreach deck [glob -directory $::benches *.sp] {
        file copy -force $deck $folder
    }
    return $folder
}

# BENCHES
set decks {ac bias enable offset op pd psrr slew startup}
set loaded {ac enable offset op pd psrr slew startup}

test benches-decks {the bench folder holds the decks of signoff/opamp.toml and no other} -body {
    set tails [lsort [lmap deck [bench_decks $benches] {file tail $deck}]]
    list $tails [expr {"conditions.sp" in $tails}] [unmatched_decks $benches $configuration]
} -result [list [lsort [lmap bench $decks {string cat $bench .sp}]] 0 {}]

test benches-no-literal {no deck gives the load a value of its own} -body {
    literal_conditions $benches
} -result {}

test benches-no-bias-source {no deck draws the bias from a source of its own} -body {
    bias_sources $benches
} -result {}

foreach bench $decks {
    set elements [expr {$bench in $loaded ? {{Cload out 0 {cload}}} : {}}]
    test benches-$bench-parameters "the $bench bench loads its output with cload, if it has one, and holds no ibias element" -body {
        condition_elements [file join $benches $bench.sp]
    } -result $elements
}

test benches-ports {every instance of the decks has as many nodes as its cell has ports} -body {
    port_mismatches $benches [netlist_cells]
} -result {}

test benches-old-ports {an instance of opamp with the old ibias port is refused} -body {
    set folder [copy_benches old_ports]
    write [file join $folder ac.sp] [regsub -line {^Xdut .*$} [slurp [file join $benches ac.sp]] \
        "Xdut vdd 0 inp inn out ibias opamp"]
    port_mismatches $folder [netlist_cells]
} -result {{ac.sp: Xdut vdd 0 inp inn out ibias opamp: 6 nodes, opamp has 8 ports}}

test benches-ideal-bias {a deck with the old ideal bias source is refused} -body {
    set folder [file join $scratch ideal_bias]
    write [file join $folder ac.sp] [regsub -line {^\* CONTROLS$} [slurp [file join $benches ac.sp]] \
        "* CONTROLS\nIbias ibias 0 2.5u"]
    bias_sources $folder
} -result {{ac.sp: Ibias ibias 0 2.5u}}

test benches-bias-parameter {a deck that draws on the old ibias parameter is refused} -body {
    set folder [file join $scratch bias_parameter]
    write [file join $folder bias.sp] [regsub -line {^Vdiode .*$} [slurp [file join $benches bias.sp]] \
        "Vdiode vdd ibias dc {0.9 + ibias*1k}"]
    bias_sources $folder
} -result {{bias.sp: Vdiode vdd ibias dc {0.9 + ibias*1k}}}

test benches-literal-load {a deck with a literal load is refused} -body {
    set folder [file join $scratch literal_load]
    write [file join $folder slew.sp] [regsub -line {^Cload .*$} [slurp [file join $benches slew.sp]] \
        "Cload out 0 10p"]
    literal_conditions $folder
} -result {{slew.sp: Cload out 0 10p}}

test benches-own-parameter {a deck that sets the load parameter itself is refused} -body {
    set folder [file join $scratch own_parameter]
    write [file join $folder op.sp] [regsub -line {^\* CONTROLS$} [slurp [file join $benches op.sp]] \
        "* CONTROLS\n.PARAM cload=5p"]
    literal_conditions $folder
} -result {{op.sp: .PARAM cload=5p}}

test benches-no-decks {a folder without decks is an error, not a pass} -body {
    set folder [file join $scratch no_decks]
    write [file join $folder conditions.sp] $conditionsText
    literal_conditions $folder
} -returnCodes error -match glob -result {no bench deck in *}

test benches-unlisted-deck {a deck that no [[bench]] entry names is reported} -body {
    set folder [copy_benches unlisted_deck]
    file copy [file join $benches op.sp] [file join $folder op_hot.sp]
    unmatched_decks $folder $configuration
} -result {{op_hot.sp is in no [[bench]] entry}}

test benches-dropped-entry {a deck whose [[bench]] entry is removed is reported} -body {
    set path [file join $scratch dropped_entry.toml]
    set text [string map [list "\[\[bench\]\]\nname = \"pd\"\ndeck = \"benches/pd.sp\"\n" ""] $configurationText]
    if {$text eq $configurationText} {
        error "no pd entry in $configuration"
    }
    write $path $text
    unmatched_decks $benches $path
} -result {{pd.sp is in no [[bench]] entry}}

test benches-missing-deck {an entry whose deck is not in the folder is reported} -body {
    set folder [copy_benches missing_deck]
    file delete [file join $folder startup.sp]
    unmatched_decks $folder $configuration
} -result {{bench startup names benches/startup.sp, which is not in the bench folder}}

test benches-other-table {a deck key outside a [[bench]] entry does not count} -body {
    set path [file join $scratch other_table.toml]
    set text [string map [list "\[\[bench\]\]\nname = \"bias\"" "\[\[benches\]\]\nname = \"bias\""] $configurationText]
    if {$text eq $configurationText} {
        error "no bias entry in $configuration"
    }
    write $path $text
    unmatched_decks $benches $path
} -result {{bias.sp is in no [[bench]] entry}}

# CONDITIONS
test conditions-values {the conditions file sets the load of the spec and nothing else} -body {
    set values [dict map {name value} [read_conditions $conditions] {format %g $value}]
    list $values [condition_problems $conditions $spec]
} -result {{cload 1e-11} {}}

test conditions-bias {a conditions file that sets ibias again is refused} -body {
    set path [file join $scratch bias.sp]
    write $path "* BIAS\n.param ibias = 2.5u\n\n$conditionsText"
    read_conditions $path
} -returnCodes error -match glob -result {*sets ibias, but only cload belongs there}

test conditions-twice {a conditions file that sets cload twice is refused} -body {
    set path [file join $scratch twice.sp]
    write $path "$conditionsText.param cload = 10p\n"
    read_conditions $path
} -returnCodes error -match glob -result {*sets cload 2 times}

test conditions-missing {a conditions file without cload is refused} -body {
    set path [file join $scratch missing.sp]
    write $path [regsub -line -all {^\.param cload.*$} $conditionsText ""]
    read_conditions $path
} -returnCodes error -match glob -result {*sets cload 0 times}

test conditions-garbled {a conditions file whose load is no number is refused} -body {
    set path [file join $scratch garbled.sp]
    write $path [regsub -line {^\.param cload.*$} $conditionsText ".param cload = 10pF"]
    read_conditions $path
} -returnCodes error -match glob -result {*sets cload to '10pF'*}

test conditions-absent {a missing conditions file is an error} -body {
    read_conditions [file join $scratch absent.sp]
} -returnCodes error -match glob -result {*absent.sp*}

test conditions-other-load {a load other than cl of the spec is reported} -body {
    set path [file join $scratch other_load.sp]
    write $path [regsub -line {^\.param cload.*$} $conditionsText ".param cload = 5p"]
    condition_problems $path $spec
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
    set path [file join $scratch spicy.toml]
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

# CHARGE TOLERANCE
test configuration-charge-tolerance {every run gets chgtol at 1e-16 C or below, so the step control follows the block's fF nodes} -body {
    set value [charge_tolerance $configuration]
    expr {$value eq "" ? "no chgtol" : $value <= 1e-16}
} -result 1

test configuration-charge-tolerance-missing {a configuration without chgtol among its options is reported} -body {
    set path [file join $scratch no_chgtol.toml]
    write $path [regsub -line {^options = "rshunt=1e12 chgtol=1e-16([^"]*)"$} $configurationText {options = "rshunt=1e12\1"}]
    list [charge_tolerance $path] [expr {[slurp $path] ne $configurationText}]
} -result {{} 1}

test configuration-charge-tolerance-comment {a chgtol in a comment of the [spice] table does not count} -body {
    set path [file join $scratch comment_chgtol.toml]
    write $path [regsub -line {^options = "rshunt=1e12 chgtol=1e-16([^"]*)"$} $configurationText \
        {options = "rshunt=1e12\1" # chgtol=1e-16}]
    list [charge_tolerance $path] [expr {[slurp $path] ne $configurationText}]
} -result {{} 1}

test benches-own-charge-tolerance {no deck sets a chgtol of its own in place of the configuration's} -body {
    own_charge_tolerance [bench_decks $benches]
} -result {}

test benches-own-charge-tolerance-planted {a deck that sets a chgtol of its own is reported} -body {
    set folder [file join $scratch own_chgtol]
    file mkdir $folder
    write [file join $folder slow.sp] "slow\n.options reltol=1e-4 chgtol=1e-14\n.control\n.endc\n.end\n"
    own_charge_tolerance [list [file join $folder slow.sp]]
} -result slow.sp

file delete -force $scratch
cleanupTests
