source [file join [file dirname [file normalize [info script]]] common.tcl]
package require todamp

set scratch [scratch_folder layout_record]
set runs 0

# DEVICE RECORDS
# The records of the design's own sizes, written by the netlist step into the scratch folder.
set cells [file join $scratch cells]
set made [run_tool netlist [file join $root design opamp_sizes.json] $cells]
set coreRecord [file join $cells opamp_core.devices.json]
set biasRecord [file join $cells opamp_bias.devices.json]
set topRecord [file join $cells opamp.devices.json]

# Each variant edits the one line of a record (the core's unless given) that names device, so it
# can never equal the record.
proc variant {name device pattern replacement {source ""}} {
    if {$source eq ""} {
        set source $::coreRecord
    }
    set lines [split [slurp $source] \n]
    set index [lsearch -all -glob $lines "*\"name\": \"$device\"*"]
    if {[llength $index] != 1} {
        return -code error "variant $name: [llength $index] lines name $device"
    }
    set line [lindex $lines $index]
    if {$pattern eq ""} {
        set lines [lreplace $lines $index $index]
    } elseif {[regsub -- $pattern $line $replacement line] != 1} {
        return -code error "variant $name: '$pattern' is not in the line of $device"
    } else {
        lset lines $index $line
    }
    set path [file join $::scratch $name.devices.json]
    write $path [join $lines \n]
    return $path
}

# KLAYOUT
# Runs a script of layout/ with the given variables and a fresh out, and returns its exit
# status, stdout, stderr and whether out was written. A missing klayout or kit is an error.
proc klayout {script args} {
    set out [file join $::scratch out[incr ::runs].gds]
    set errorPath [file join $::scratch stderr$::runs]
    set status [catch {exec {*}[klayout_command $script [concat $args [list out $out]]] 2> $errorPath} \
        output options]
    set code [expr {$status ? [exit_status $options] : 0}]
    regsub {\n?child process exited abnormally$} $output "" output
    return [dict create code $code stdout $output stderr [string trim [slurp $errorPath]] \
        out $out written [expr {[file exists $out] || [file exists $out.part]}]]
}

proc core {record} {
    return [klayout [file join $::root layout opamp_core.py] record $record]
}

proc bias {record} {
    return [klayout [file join $::root layout opamp_bias.py] record $record]
}

proc top {record} {
    return [klayout [file join $::root layout opamp.py] record $record core [dict get $::accepted out] \
        bias [dict get $::reference out]]
}

# Returns what is wrong with a refusal, or nothing when the record was refused properly.
proc refusal {run record named} {
    set problems {}
    if {[dict get $run code] == 0} {
        lappend problems "exit status 0"
    }
    foreach wanted [list $record $named] {
        if {[string first $wanted [dict get $run stderr]] < 0} {
            lappend problems "stderr does not name $wanted: '[dict get $run stderr]'"
        }
    }
    if {[dict get $run written]} {
        lappend problems "a GDS was written"
    }
    return [join $problems ", "]
}

# CORE
test layout-record-made {the netlist step writes the three records} -body {
    list [dict get $made code] [file exists $coreRecord] [file exists $biasRecord] [file exists $topRecord]
} -result {0 1 1 1}

test layout-record-accepted {the design's record is drawn and its GDS written} -body {
    set accepted [core $coreRecord]
    list [dict get $accepted code] [dict get $accepted stderr] [file exists [dict get $accepted out]]
} -result {0 {} 1}

test layout-record-missing-key {a transistor without fingers is refused} -body {
    set record [variant missing_key XM8 {, "fingers": [0-9]+} ""]
    refusal [core $record] $record fingers
} -result {}

test layout-record-size-text {a size given as text is refused} -body {
    set record [variant size_text XM3 {"w_nm": ([0-9]+)} {"w_nm": "\1"}]
    refusal [core $record] $record w_nm
} -result {}

test layout-record-size-fraction {a size with a fraction of a nm is refused} -body {
    set record [variant size_fraction XM5 {"l_nm": ([0-9]+)} {"l_nm": \1.5}]
    refusal [core $record] $record l_nm
} -result {}

test layout-record-device-missing {a record without XM4 is refused} -body {
    set record [variant device_missing XM4 "" ""]
    refusal [core $record] $record XM4
} -result {}

test layout-record-duplicate-key {a key given twice in one device of the record is refused} -body {
    set record [variant duplicate_key XM7 {"l_nm": ([0-9]+)} {"l_nm": \1, "l_nm": 1}]
    refusal [core $record] $record "key 'l_nm' is given twice in one object"
} -result {}

test layout-record-unknown-model {a model the layout does not know is refused} -body {
    set record [variant unknown_model XM6 {"sg13_hv_nmos"} {"sg13_lv_nmos"}]
    refusal [core $record] $record sg13_lv_nmos
} -result {}

# REFERENCE
test layout-record-bias-accepted {the reference's record is drawn and its GDS written} -body {
    set reference [bias $biasRecord]
    list [dict get $reference code] [dict get $reference stderr] [file exists [dict get $reference out]]
} -result {0 {} 1}

test layout-record-bias-dummy {a resistor dummy with an end off ground is refused} -body {
    set record [variant bias_dummy XRBD2 {"2": "vss"} {"2": "nr"} $biasRecord]
    refusal [bias $record] $record XRBD2
} -result {}

test layout-record-bias-unit-size {multiplier units of unequal size are refused} -body {
    set record [variant bias_unit_size XMB2_3 {"l_nm": ([0-9]+)} {"l_nm": 2500} $biasRecord]
    refusal [bias $record] $record XMB2_3
} -result {}

test layout-record-bias-stack {a stack whose devices do not chain from drain to source is refused} -body {
    set record [variant bias_stack XMS2_5 {"d": "ms2_4"} {"d": "ms2_3"} $biasRecord]
    refusal [bias $record] $record XMS2_5
} -result {}

test layout-record-bias-stack-gate {a stack with an inner device gated by the stack's gate, not held on by vss, is refused} -body {
    set record [variant bias_stack_gate XMS2_4 {"g": "vss"} {"g": "enb"} $biasRecord]
    refusal [bias $record] $record XMS2_4
} -result {}

# TOP
# The script prints the cells that the top places and the ports that it labels itself.
set placedScript [file join $scratch placed.py]
write $placedScript [join {
    "import sys"
    "sys.dont_write_bytecode = True"
    "sys.path.insert(0, folder)"
    "import pya"
    "from devices import pins"
    "layout = pya.Layout()"
    "layout.read(path)"
    "top = layout.cell('opamp')"
    "print(' '.join(sorted(layout.cell(index).name for index in top.each_child_cell())))"
    "print(' '.join(sorted({label for label, _, _ in pins(layout, top)})))"
} \n]\n

test layout-record-top-accepted {the top places the core and the reference and labels its own ports} -body {
    set placed [top $topRecord]
    set cells [klayout $placedScript folder [file join $root layout] path [dict get $placed out]]
    list [dict get $placed code] [dict get $placed stderr] [split [dict get $cells stdout] \n]
} -result {0 {} {{opamp_bias opamp_core} {bias_ok clamp en inn inp out vdd vss}}}

test layout-record-top-no-pin {a port of the top with no pin in the core is refused} -body {
    set edits {{"bias_ok"]} {"bias_ok", "enable"]} {"out": "out", "ibias": "ibias"} {"out": "out", "ibias": "ibias", "enable": "enable"}}
    set text [string map $edits [slurp $topRecord]]
    set record [file join $scratch no_pin.devices.json]
    write $record $text
    refusal [top $record] $record enable
} -result {}

test layout-record-top-reference-port {the reference current is refused as a port of the top} -body {
    set text [string map {{"bias_ok"]} {"bias_ok", "ibias"]}} [slurp $topRecord]]
    set record [file join $scratch reference_port.devices.json]
    write $record $text
    refusal [top $record] $record ibias
} -result {}

# SIZE STRINGS
# The kit's PCells get every digit of a size, written as the netlist writes it.
test layout-record-size-strings {sizes reach the PCells in the netlist's own format} -body {
    set values {10000010 29500 1000 500 13005}
    set script [file join $scratch strings.py]
    write $script "import sys\nsys.dont_write_bytecode = True\nsys.path.insert(0, folder)\nfrom devices import um\nprint(' '.join(um(value) for value in ([join $values {, }])))\n"
    set run [klayout $script folder [file join $root layout]]
    set tcl [lmap value [split $values] {::todamp::netlist::um $value}]
    expr {[dict get $run stdout] eq $tcl ? [dict get $run stdout] : "python '[dict get $run stdout]', tcl '$tcl'"}
} -result {10000.01u 29.5u 1u 0.5u 13.005u}

file delete -force $scratch
cleanupTests
