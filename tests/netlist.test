source [file join [file dirname [file normalize [info script]]] common.tcl]

set known [file join $root tests cases netlist_known.json]
set scratch [scratch_folder netlist]
set runs 0

set knownText [slurp $known]

# SIZES FILES
# Each edit replaces text that must occur exactly once in the known file, so a variant
# can never silently equal the known sizes.
proc variant {name edits} {
    set text $::knownText
    foreach {from to} $edits {
        set count [regexp -all -- "***=$from" $text]
        if {$count != 1} {
            return -code error "variant $name: '$from' occurs $count times in the known sizes"
        }
        set text [string map [list $from $to] $text]
    }
    set path [file join $::scratch $name.json]
    write $path $text
    return $path
}

proc device {name} {
    set line [lsearch -inline -regexp [split $::knownText \n] "\"$name\": \\\{"]
    if {$line eq ""} {
        return -code error "no device $name in the known sizes"
    }
    return [string trim $line]
}

# RUNNING THE NETLIST STEP
# Every run writes into a folder of its own, which exists and is empty beforehand.
proc netlist {sizes {directory ""}} {
    if {$directory eq ""} {
        set directory [file join $::scratch out[incr ::runs]]
        file mkdir $directory
    }
    set run [run_tool netlist $sizes $directory]
    dict set run directory $directory
    dict set run files [lsort [glob -nocomplain -tails -directory $directory *]]
    return $run
}

proc deck {directory name} {
    set lines {}
    foreach line [split [slurp [file join $directory $name]] \n] {
        if {$line ne "" && ![string match "\\**" $line]} {
            lappend lines $line
        }
    }
    return $lines
}

# Reports leave out the scratch folder, whose name changes from run to run.
proc shown {text} {
    return [string map [list $::scratch/ ""] $text]
}

# Returns what is wrong with a refusal, or nothing when the run was refused properly.
proc refusal {sizes named} {
    set run [netlist $sizes]
    set problems {}
    if {[dict get $run code] == 0} {
        lappend problems "exit status 0"
    }
    if {[string first $named [dict get $run stderr]] < 0} {
        lappend problems "stderr does not name [shown $named]: '[shown [dict get $run stderr]]'"
    }
    if {[llength [dict get $run files]]} {
        lappend problems "files written: [dict get $run files]"
    }
    return [join $problems ", "]
}

# Returns the device line written for name, or what went wrong.
proc accepted {sizes name} {
    set run [netlist $sizes]
    if {[dict get $run code] != 0} {
        return "refused with exit status [dict get $run code]: [shown [dict get $run stderr]]"
    }
    return [lsearch -all -inline -glob [deck [dict get $run directory] opamp_core.spice] "X$name *"]
}

set knownRun [netlist $known]
set knownDirectory [dict get $knownRun directory]

# KNOWN SIZES
# The known sizes are no sizing that check-ratios accepts, so the netlist step writes them with
# a warning for every condition that they miss.
test netlist-known-run {the known sizes are accepted and the netlists and records of the three cells are written} -body {
    list [dict get $knownRun code] [dict get $knownRun files] [llength [split [dict get $knownRun stdout] \n]]
} -result {0 {opamp.devices.json opamp.spice opamp_bias.devices.json opamp_bias.spice opamp_core.devices.json opamp_core.spice} 6}

test netlist-known-warnings {the known sizes give a warning for every condition of check-ratios that they miss} -body {
    string map [list "todampsizer: warning: netlist: $known: " ""] [dict get $knownRun stderr]
} -result {input pair (W/L)2 = 173.1, (W/L)1 = 200 (-13.43 %), more than 1 % apart
mirror load (W/L)4 = 4.154, (W/L)3 = 4 (+3.85 %), more than 1 % apart
the tail mirror is not checked, because devices.M5.id_ua is missing
the output mirror is not checked, because devices.M7.id_ua is missing
systematic offset (W/L)6/(W/L)4 = 18.81, 2 (W/L)7/(W/L)5 = 10.55 (+78.20 %), more than 1 % apart}

test netlist-committed-quiet {the committed sizes give no warning} -body {
    set run [netlist [file join $root design opamp_sizes.json]]
    list [dict get $run code] [dict get $run stderr]
} -result {0 {}}

# A byte-order mark before the known sizes is skipped, and the netlists are those of the known sizes.
test netlist-bom {a sizes file that begins with a byte-order mark is read} -body {
    set run [netlist [file join $root tests cases bad bom.json]]
    set same {}
    foreach name {opamp_core.spice opamp_bias.spice opamp.spice} {
        lappend same [expr {[deck [dict get $run directory] $name] eq [deck $knownDirectory $name]}]
    }
    list [dict get $run code] [dict get $run files] $same
} -result {0 {opamp.devices.json opamp.spice opamp_bias.devices.json opamp_bias.spice opamp_core.devices.json opamp_core.spice} {1 1 1}}

test netlist-core-transistors {every transistor line holds its nets, type and sizes} -body {
    lsearch -all -inline -glob [deck $knownDirectory opamp_core.spice] XM*
} -result {{XM1 mir inn tail tail sg13_hv_pmos w=120u l=0.6u ng=12} {XM2 st1 inp tail tail sg13_hv_pmos w=121.2u l=0.7u ng=24} {XM3 mir mir vss vss sg13_hv_nmos w=4.8u l=1.2u ng=2} {XM4 st1 mir vss vss sg13_hv_nmos w=5.4u l=1.3u ng=3} {XM5 tail ibias vdd vdd sg13_hv_pmos w=14u l=0.9u ng=5} {XM6 out st1 vss vss sg13_hv_nmos w=62.5u l=0.8u ng=25} {XM7 out ibias vdd vdd sg13_hv_pmos w=90.3u l=1.1u ng=21} {XM8 ibias ibias vdd vdd sg13_hv_pmos w=2.5u l=1.5u ng=1}}

test netlist-core-rz {the rz segments form one chain from st1 to the top plate node cz} -body {
    lsearch -all -inline -glob [deck $knownDirectory opamp_core.spice] XRZ*
} -result {{XRZ1 st1 rz1 vss rppd w=0.5u l=7.25u b=0} {XRZ2 rz1 rz2 vss rppd w=0.5u l=7.25u b=0} {XRZ3 rz2 cz vss rppd w=0.5u l=7.25u b=0}}

test netlist-core-rz-single {a single rz segment runs straight from st1 to cz} -body {
    set run [netlist [variant rz_single {{"segments": 3} {"segments": 1}}]]
    lsearch -all -inline -glob [deck [dict get $run directory] opamp_core.spice] XRZ*
} -result {{XRZ1 st1 cz vss rppd w=0.5u l=7.25u b=0}}

test netlist-core-cc {cc has its top plate on cz first and its bottom plate on out} -body {
    lsearch -all -inline -glob [deck $knownDirectory opamp_core.spice] XCC*
} -result {{XCC cz out cap_cmim w=25.1u l=24.9u}}

test netlist-core-whole {opamp_core holds the expected lines and nothing else} -body {
    join [deck $knownDirectory opamp_core.spice] \n
} -result {.subckt opamp_core vdd vss inp inn out ibias
XM1 mir inn tail tail sg13_hv_pmos w=120u l=0.6u ng=12
XM2 st1 inp tail tail sg13_hv_pmos w=121.2u l=0.7u ng=24
XM3 mir mir vss vss sg13_hv_nmos w=4.8u l=1.2u ng=2
XM4 st1 mir vss vss sg13_hv_nmos w=5.4u l=1.3u ng=3
XM5 tail ibias vdd vdd sg13_hv_pmos w=14u l=0.9u ng=5
XM6 out st1 vss vss sg13_hv_nmos w=62.5u l=0.8u ng=25
XM7 out ibias vdd vdd sg13_hv_pmos w=90.3u l=1.1u ng=21
XM8 ibias ibias vdd vdd sg13_hv_pmos w=2.5u l=1.5u ng=1
XRZ1 st1 rz1 vss rppd w=0.5u l=7.25u b=0
XRZ2 rz1 rz2 vss rppd w=0.5u l=7.25u b=0
XRZ3 rz2 cz vss rppd w=0.5u l=7.25u b=0
XCC cz out cap_cmim w=25.1u l=24.9u
.ends opamp_core}

test netlist-top {opamp holds the clamp switch, opamp_core and opamp_bias, joined by ibias} -body {
    join [deck $knownDirectory opamp.spice] \n
} -result {.subckt opamp vdd vss inp inn out en clamp bias_ok
XMC out clamp vss vss sg13_hv_nmos w=10u l=0.5u ng=2
Xcore vdd vss inp inn out ibias opamp_core
Xbias vdd vss en ibias bias_ok opamp_bias
.ends opamp}

test netlist-bias-multiplier {the K units of MB2 are repeated instances, not a multiplier} -body {
    lsearch -all -inline -glob [deck $knownDirectory opamp_bias.spice] XMB2*
} -result {{XMB2_1 pb nb nr vss sg13_hv_nmos w=2u l=2u ng=1} {XMB2_2 pb nb nr vss sg13_hv_nmos w=2u l=2u ng=1} {XMB2_3 pb nb nr vss sg13_hv_nmos w=2u l=2u ng=1} {XMB2_4 pb nb nr vss sg13_hv_nmos w=2u l=2u ng=1}}

test netlist-bias-loop {MV3 carries the VGS/R current of x straight from ibias} -body {
    lsearch -all -inline -glob [deck $knownDirectory opamp_bias.spice] {XMV*}
} -result {{XMV1 y x vss vss sg13_hv_nmos w=2u l=2u ng=1} {XMV3 ibias y x vss sg13_hv_nmos w=4u l=1u ng=1}}

test netlist-bias-resistors {each resistor is a chain between its node and vss with a dummy segment at each end} -body {
    set lines [deck $knownDirectory opamp_bias.spice]
    list [lsearch -all -inline -glob $lines XRD*] [llength [lsearch -all -glob $lines XRV*]] \
        [lsearch -inline -glob $lines "XRB1 *"] [lsearch -inline -glob $lines "XRB12 *"]
} -result {{{XRDD1 vss vss vss rhigh w=0.5u l=25.83u b=0} {XRD1 d rd1 vss rhigh w=0.5u l=25.83u b=0} {XRD2 rd1 rd2 vss rhigh w=0.5u l=25.83u b=0} {XRD3 rd2 rd3 vss rhigh w=0.5u l=25.83u b=0} {XRD4 rd3 rd4 vss rhigh w=0.5u l=25.83u b=0} {XRD5 rd4 rd5 vss rhigh w=0.5u l=25.83u b=0} {XRD6 rd5 vss vss rhigh w=0.5u l=25.83u b=0} {XRDD2 vss vss vss rhigh w=0.5u l=25.83u b=0}} 26 {XRB1 nr rb1 vss rppd w=1u l=25u b=0} {XRB12 rb11 vss vss rppd w=1u l=25u b=0}}

test netlist-no-multiplier {no line of either netlist carries m=} -body {
    set design [netlist [file join $root design opamp_sizes.json]]
    set found {}
    foreach directory [list $knownDirectory [dict get $design directory]] {
        foreach name {opamp_core.spice opamp.spice} {
            lappend found {*}[lsearch -all -inline -glob [split [slurp [file join $directory $name]] \n] *m=*]
        }
    }
    list [dict get $design code] $found
} -result {0 {}}

test netlist-precision {a size is written with every digit it was given} -body {
    accepted [variant wide [list [device M8] {"M8": {"type": "pmos", "w_um": 99.99, "l_um": 1.5, "fingers": 11}}]] M8
} -result {{XM8 ibias ibias vdd vdd sg13_hv_pmos w=99.99u l=1.5u ng=11}}

# DEVICE RECORDS
package require json

proc record {directory cell} {
    return [::json::json2dict [slurp [file join $directory $cell.devices.json]]]
}

# Instance lines of a netlist as name, nets, model and parameters, read back into nm.
proc netlist_devices {directory cell} {
    set devices {}
    foreach line [deck $directory $cell.spice] {
        if {![string match X* $line]} {
            continue
        }
        set words [split $line]
        set parameters [lsearch -all -inline -glob $words *=*]
        set positional [lsearch -all -inline -not -glob $words *=*]
        set entry [list name [lindex $positional 0] nets [lrange $positional 1 end-1] \
            model [lindex $positional end]]
        foreach parameter $parameters {
            lassign [split $parameter =] key value
            if {[regexp {^([0-9.]+)u$} $value -> number]} {
                set value [expr {round($number * 1000)}]
            }
            lappend entry $key $value
        }
        lappend devices $entry
    }
    return $devices
}

proc record_devices {directory cell} {
    set devices {}
    foreach device [dict get [record $directory $cell] devices] {
        set entry [list name [dict get $device name] nets [dict values [dict get $device terminals]] \
            model [dict get $device model] w [dict get $device w_nm] l [dict get $device l_nm]]
        switch -- [dict get $device model] {
            rppd - rhigh {lappend entry b 0}
            cap_cmim {}
            default {lappend entry ng [dict get $device fingers]}
        }
        lappend devices $entry
    }
    return $devices
}

test netlist-record-agrees {the record and the netlist of opamp_core agree device by device} -body {
    set netlisted [netlist_devices $knownDirectory opamp_core]
    set recorded [record_devices $knownDirectory opamp_core]
    set differing {}
    foreach one $netlisted other $recorded {
        if {$one ne $other} {
            lappend differing "netlist '$one', record '$other'"
        }
    }
    list [llength $netlisted] $differing
} -result {12 {}}

test netlist-record-reader {the comparison of record and netlist finds an exchanged terminal} -body {
    set directory [file join $scratch exchanged]
    file copy $knownDirectory $directory
    set path [file join $directory opamp_core.devices.json]
    write $path [string map {{"d": "out", "g": "st1"} {"d": "st1", "g": "out"}} [slurp $path]]
    expr {[netlist_devices $directory opamp_core] eq [record_devices $directory opamp_core]}
} -result 0

test netlist-record-ports {both records name the ports of their netlists} -body {
    set ports {}
    foreach cell {opamp_core opamp} {
        set subcircuit [lsearch -inline -glob [deck $knownDirectory $cell.spice] ".subckt *"]
        lappend ports [expr {[lrange $subcircuit 2 end] eq [dict get [record $knownDirectory $cell] ports]}]
    }
    set ports
} -result {1 1}

test netlist-record-top {the top record places opamp_core and opamp_bias and holds the clamp switch} -body {
    set top [record $knownDirectory opamp]
    set placed {}
    foreach instance [dict get $top instances] {
        lappend placed [dict get $instance name] [dict get $instance cell] [dict get $instance nets]
    }
    list $placed [lmap device [dict get $top devices] {dict get $device name}] [dict get $top ports]
} -result {{Xcore opamp_core {vdd vdd vss vss inp inp inn inn out out ibias ibias} Xbias opamp_bias {vdd vdd vss vss en en ibias ibias bias_ok bias_ok}} XMC {vdd vss inp inn out en clamp bias_ok}}

test netlist-record-bias {the record and the netlist of opamp_bias agree device by device} -body {
    set netlisted [netlist_devices $knownDirectory opamp_bias]
    set recorded [record_devices $knownDirectory opamp_bias]
    set differing {}
    foreach one $netlisted other $recorded {
        if {$one ne $other} {
            lappend differing "netlist '$one', record '$other'"
        }
    }
    list [llength $netlisted] $differing
} -result {93 {}}

test netlist-record-precision {a size reaches the record in whole nm and the netlist with every digit} -body {
    set run [netlist [variant wide_record [list [device M8] {"M8": {"type": "pmos", "w_um": 99.99, "l_um": 1.5, "fingers": 11}}]]]
    set device [lindex [dict get [record [dict get $run directory] opamp_core] devices] 7]
    list [dict get $device w_nm] [dict get $device l_nm] \
        [lsearch -inline -glob [deck [dict get $run directory] opamp_core.spice] "XM8 *"]
} -result {99990 1500 {XM8 ibias ibias vdd vdd sg13_hv_pmos w=99.99u l=1.5u ng=11}}

# REFUSED INPUTS
test netlist-refuse-missing-key {a missing key is refused} -body {
    refusal [variant missing_key {{"w_um": 4.8, "l_um": 1.2, "fingers": 2} {"w_um": 4.8, "fingers": 2}}] devices.M3.l_um
} -result {}

test netlist-refuse-missing-type {a device without a type is refused} -body {
    refusal [variant missing_type {{"type": "pmos", "w_um": 120.0} {"w_um": 120.0}}] devices.M1.type
} -result {}

test netlist-refuse-missing-device {a missing device is refused} -body {
    refusal [variant missing_device [list "[device M5]\n" ""]] devices.M5
} -result {}

test netlist-refuse-missing-cc {a missing cc is refused} -body {
    refusal [variant missing_cc {{"cc": {"w_um": 25.1, "l_um": 24.9},} {}}] cc.w_um
} -result {}

test netlist-refuse-missing-bias {a missing bias current is refused} -body {
    refusal [variant missing_bias {{"ibias_ua": 3.0,} {}}] ibias_ua
} -result {}

test netlist-refuse-text {a width given as text is refused} -body {
    refusal [variant text_width {{"w_um": 121.2} {"w_um": "wide"}}] devices.M2.w_um
} -result {}

test netlist-refuse-null {a null finger count is refused} -body {
    refusal [variant null_fingers {{"fingers": 25} {"fingers": null}}] devices.M6.fingers
} -result {}

test netlist-refuse-quoted-number {a number written as a JSON string is refused} -body {
    # Tcl reads the string "010" as octal 8, so M5 would get 8 fingers instead of 10.
    refusal [variant quoted_fingers {{"fingers": 5} {"fingers": "010"}}] devices.M5.fingers
} -result {}

test netlist-refuse-overflow {a number too large for a double is refused} -body {
    refusal [variant overflow {{"w_um": 120.0} {"w_um": 1e400}}] devices.M1.w_um
} -result {}

test netlist-refuse-zero-length {a zero length is refused} -body {
    refusal [variant zero_length {{"l_um": 1.3} {"l_um": 0}}] devices.M4.l_um
} -result {}

test netlist-refuse-zero-fingers {a zero finger count is refused} -body {
    refusal [variant zero_fingers {{"fingers": 5} {"fingers": 0}}] devices.M5.fingers
} -result {}

test netlist-refuse-zero-segments {a zero rz segment count is refused} -body {
    refusal [variant zero_segments {{"segments": 3} {"segments": 0}}] rz.segments
} -result {}

test netlist-refuse-zero-bias {a zero bias current is refused} -body {
    refusal [variant zero_bias {{"ibias_ua": 3.0} {"ibias_ua": 0.0}}] ibias_ua
} -result {}

test netlist-refuse-negative-width {a negative width is refused} -body {
    refusal [variant negative_width {{"w_um": 90.3} {"w_um": -90.3}}] devices.M7.w_um
} -result {}

test netlist-refuse-negative-cc {a negative cc length is refused} -body {
    refusal [variant negative_cc {{"l_um": 24.9} {"l_um": -24.9}}] cc.l_um
} -result {}

test netlist-refuse-negative-rz {a negative rz width is refused} -body {
    refusal [variant negative_rz [list "\"rz\": \{\"w_um\": 0.5" "\"rz\": \{\"w_um\": -0.5"]] rz.w_um
} -result {}

test netlist-refuse-fractional-fingers {a fractional finger count is refused} -body {
    refusal [variant fractional_fingers {{"fingers": 25} {"fingers": 25.5}}] devices.M6.fingers
} -result {}

test netlist-refuse-fractional-segments {a fractional rz segment count is refused} -body {
    refusal [variant fractional_segments {{"segments": 3} {"segments": 2.5}}] rz.segments
} -result {}

test netlist-refuse-wrong-type {a device of the wrong type is refused} -body {
    refusal [variant wrong_type {{"type": "nmos", "w_um": 4.8} {"type": "pmos", "w_um": 4.8}}] devices.M3.type
} -result {}

test netlist-refuse-unknown-device {a device that opamp_core does not have is refused} -body {
    set extra {"M9": {"type": "nmos", "w_um": 1.0, "l_um": 1.0, "fingers": 1},}
    refusal [variant unknown_device [list "\"ibias_ua\": 3.0,\n  \"devices\": \{" \
        "\"ibias_ua\": 3.0,\n  \"devices\": \{\n    $extra"]] devices.M9
} -result {}

test netlist-refuse-device-key {a key that a device does not have, such as a multiplier, is refused} -body {
    refusal [variant multiplier {{"fingers": 5} {"fingers": 5, "m": 2}}] devices.M5.m
} -result {}

test netlist-refuse-top-key {a key that the sizes file does not have is refused} -body {
    refusal [variant top_key {{"ibias_ua": 3.0,} {"ibias_ua": 3.0, "vdd": 3.3,}}] vdd
} -result {}

test netlist-refuse-garbled {a truncated JSON file is refused} -body {
    set path [file join $scratch truncated.json]
    write $path [string range $knownText 0 [string last "\}" $knownText]-1]
    refusal $path $path
} -result {}

test netlist-refuse-trailing {text after the JSON object is refused} -body {
    set path [file join $scratch trailing.json]
    write $path "$knownText\}\n"
    refusal $path $path
} -result {}

test netlist-refuse-not-object {a JSON value that is not an object is refused} -body {
    set path [file join $scratch array.json]
    write $path "\[1, 2, 3\]\n"
    refusal $path $path
} -result {}

test netlist-refuse-empty {an empty sizes file is refused} -body {
    set path [file join $scratch empty.json]
    write $path ""
    refusal $path $path
} -result {}

test netlist-refuse-absent {a sizes file that does not exist is refused} -body {
    set path [file join $scratch absent.json]
    refusal $path $path
} -result {}

test netlist-refuse-keeps-netlists {a refused run leaves the netlists already in the folder untouched} -body {
    set directory [file join $scratch kept]
    file copy $knownDirectory $directory
    set before [list [slurp [file join $directory opamp_core.spice]] [slurp [file join $directory opamp.spice]]]
    set run [netlist [variant kept {{"l_um": 1.3} {"l_um": 0}}] $directory]
    set after [list [slurp [file join $directory opamp_core.spice]] [slurp [file join $directory opamp.spice]]]
    list [expr {[dict get $run code] != 0}] [expr {$before eq $after}]
} -result {1 1}

# REFERENCE AND CLAMP
test netlist-refuse-no-reference {a sizes file with the clamp but without the reference is refused} -body {
    set text $::knownText
    set start [string first {  "reference": } $text]
    set end [string first {  "clamp": } $text]
    set path [file join $scratch no_reference.json]
    write $path "[string range $text 0 $start-1][string range $text $end end]"
    refusal $path "reference is missing"
} -result {}

test netlist-refuse-no-clamp {a sizes file with the reference but without the clamp is refused} -body {
    set text $::knownText
    set end [string first {,
  "clamp": } $text]
    set path [file join $scratch no_clamp.json]
    write $path "[string range $text 0 $end-1]\n\}\n"
    refusal $path "clamp is missing"
} -result {}

test netlist-amplifier-alone {a sizes file of the amplifier alone gives opamp_core alone} -body {
    set text $::knownText
    set start [string first {  "reference": } $text]
    set path [file join $scratch amplifier.json]
    write $path "[string trimright [string range $text 0 $start-1] " ,\n"]\n\}\n"
    set run [netlist $path]
    list [dict get $run code] [dict get $run files] \
        [expr {[deck [dict get $run directory] opamp_core.spice] eq [deck $knownDirectory opamp_core.spice]}]
} -result {0 {opamp_core.devices.json opamp_core.spice} 1}

test netlist-refuse-bias-type {a reference device of the wrong type is refused} -body {
    refusal [variant bias_type [list "\"MB1\": \{\"type\": \"nmos\"" "\"MB1\": \{\"type\": \"pmos\""]] \
        "reference.devices.MB1.type must be nmos"
} -result {}

test netlist-refuse-bias-units {a fractional count of multiplier units is refused} -body {
    refusal [variant bias_units {{"units": 4} {"units": 4.5}}] "reference.devices.MB2.units"
} -result {}

test netlist-refuse-bias-device {a device that opamp_bias does not have is refused} -body {
    refusal [variant bias_device [list "\"MG7\": " \
        "\"MG9\": \{\"type\": \"pmos\", \"w_um\": 1, \"l_um\": 0.5, \"fingers\": 1\},\n      \"MG7\": "]] \
        "reference.devices.MG9 is not a device of opamp_bias"
} -result {}

test netlist-refuse-bias-segments {a resistor without its segment count is refused} -body {
    refusal [variant bias_segments {{"l_um": 40.33, "segments": 24} {"l_um": 40.33}}] "reference.rv.segments"
} -result {}

test netlist-refuse-clamp {a clamp switch off the grid is refused} -body {
    refusal [variant clamp_grid [list "\"clamp\": \{\"w_um\": 10," "\"clamp\": \{\"w_um\": 10.005,"]] \
        "clamp finger width"
} -result {}

# 10 NM GRID
test netlist-grid-finger-on {a finger width on the 10 nm grid is accepted} -body {
    accepted [variant finger_on {{"w_um": 2.5} {"w_um": 2.51}}] M8
} -result {{XM8 ibias ibias vdd vdd sg13_hv_pmos w=2.51u l=1.5u ng=1}}

test netlist-grid-finger-off {a finger width 1 nm off the grid is refused} -body {
    refusal [variant finger_off {{"w_um": 2.5} {"w_um": 2.511}}] devices.M8
} -result {}

test netlist-grid-fingers-on {a width of 25 fingers on the grid is accepted} -body {
    accepted [variant fingers_on {{"w_um": 62.5} {"w_um": 62.75}}] M6
} -result {{XM6 out st1 vss vss sg13_hv_nmos w=62.75u l=0.8u ng=25}}

test netlist-grid-fingers-off {a width of 25 fingers each 1 nm off the grid is refused} -body {
    refusal [variant fingers_off {{"w_um": 62.5} {"w_um": 62.775}}] devices.M6
} -result {}

test netlist-grid-rounding {finger widths that binary floating point cannot hold exactly are accepted} -body {
    list [accepted [variant rounding_three {{"w_um": 5.4} {"w_um": 0.93}}] M4] \
        [accepted [variant rounding_one {{"w_um": 2.5} {"w_um": 0.33}}] M8]
} -result {{{XM4 st1 mir vss vss sg13_hv_nmos w=0.93u l=1.3u ng=3}} {{XM8 ibias ibias vdd vdd sg13_hv_pmos w=0.33u l=1.5u ng=1}}}

# One grid step passes the grid check and is then refused by the kit's least width.
test netlist-grid-smallest {a finger width of one grid step is refused by the kit's least width, not by the grid} -body {
    set path [variant smallest {{"w_um": 2.5} {"w_um": 0.01}}]
    list [refusal $path "XM8 (sg13_hv_pmos), 0.01 um, lies below the kit's pmosHV_minW of 0.3 um"] \
        [string match "*10 nm grid*" [dict get [netlist $path] stderr]]
} -result {{} 0}

test netlist-grid-half-step {a finger width of half a grid step is refused} -body {
    refusal [variant half_step {{"w_um": 2.5} {"w_um": 0.005}}] devices.M8
} -result {}

test netlist-grid-far-below {a finger width far below one grid step is refused} -body {
    refusal [variant far_below {{"w_um": 2.5} {"w_um": 1e-9}}] devices.M8
} -result {}

test netlist-grid-length-on {a length on the grid is accepted} -body {
    accepted [variant length_on {{"l_um": 1.5} {"l_um": 1.51}}] M8
} -result {{XM8 ibias ibias vdd vdd sg13_hv_pmos w=2.5u l=1.51u ng=1}}

test netlist-grid-length-off {a length 1 nm off the grid is refused} -body {
    refusal [variant length_off {{"l_um": 1.5} {"l_um": 1.511}}] devices.M8.l_um
} -result {}

test netlist-grid-cc-on {a cc width on the grid is accepted} -body {
    accepted [variant cc_on {{"w_um": 25.1} {"w_um": 25.11}}] CC
} -result {{XCC cz out cap_cmim w=25.11u l=24.9u}}

test netlist-grid-cc-off {a cc width 1 nm off the grid is refused} -body {
    refusal [variant cc_off {{"w_um": 25.1} {"w_um": 25.111}}] cc.w_um
} -result {}

test netlist-grid-rz-on {an rz length on the grid is accepted} -body {
    accepted [variant rz_on {{"l_um": 7.25} {"l_um": 7.26}}] RZ1
} -result {{XRZ1 st1 rz1 vss rppd w=0.5u l=7.26u b=0}}

test netlist-grid-rz-off {an rz length 1 nm off the grid is refused} -body {
    refusal [variant rz_off {{"l_um": 7.25} {"l_um": 7.251}}] rz.l_um
} -result {}

# KIT RANGES
# Each range of the kit's technology file, at its bound and one 10 nm step past it. M8 is a
# PMOS, M3 an NMOS and RZ1 an rppd segment.
foreach {name edits code named} {
    pmos-width-least     {{"w_um": 2.5} {"w_um": 0.3}}            0 {}
    pmos-width-below     {{"w_um": 2.5} {"w_um": 0.29}}           1 "pmosHV_minW of 0.3 um"
    pmos-width-greatest  {{"w_um": 2.5} {"w_um": 10.0}}           0 {}
    pmos-width-above     {{"w_um": 2.5} {"w_um": 10.01}}          1 "pmosHV_maxW of 10 um"
    pmos-length-least    {{"l_um": 1.5} {"l_um": 0.4}}            0 {}
    pmos-length-below    {{"l_um": 1.5} {"l_um": 0.39}}           1 "pmosHV_minL of 0.4 um"
    pmos-length-greatest {{"l_um": 1.5} {"l_um": 10}}             0 {}
    pmos-length-above    {{"l_um": 1.5} {"l_um": 10.01}}          1 "pmosHV_maxL of 10 um"
    nmos-length-least    {{"l_um": 1.2} {"l_um": 0.45}}           0 {}
    nmos-length-below    {{"l_um": 1.2} {"l_um": 0.44}}           1 "nmosHV_minL of 0.45 um"
    nmos-length-example  {{"l_um": 1.2} {"l_um": 0.05}}           1 "XM3 (sg13_hv_nmos), 0.05 um, lies below the kit's nmosHV_minL"
    nmos-fingers-most    {{"w_um": 62.5, "l_um": 0.8, "fingers": 25} {"w_um": 63.0, "l_um": 0.8, "fingers": 100}} 0 {}
    nmos-fingers-above   {{"w_um": 62.5, "l_um": 0.8, "fingers": 25} {"w_um": 63.63, "l_um": 0.8, "fingers": 101}} 1 "more than the kit's nmosHV_maxNG of 100"
    rppd-length-least    {{"l_um": 7.25} {"l_um": 0.5}}           0 {}
    rppd-length-below    {{"l_um": 7.25} {"l_um": 0.49}}          1 "rppd_minL of 0.5 um"
} {
    test netlist-kit-$name "a size at or past the kit's range gives status $code ($name)" -body {
        set path [variant kit_$name $edits]
        if {$code} {
            refusal $path $named
        } else {
            dict get [netlist $path] code
        }
    } -result [expr {$code ? "" : 0}]
}

test netlist-kit-long-device {a single device of 100 um, past the kit's greatest length, is refused} -body {
    refusal [variant long_device {{"l_um": 10, "fingers": 1, "series": 10} {"l_um": 100, "fingers": 1}}] \
        "the length of XMS2 (sg13_hv_pmos), 100 um, lies above the kit's pmosHV_maxL of 10 um"
} -result {}

test netlist-kit-count {a segment count above 1000 is refused before any device is made} -body {
    refusal [variant many_segments {{"segments": 3} {"segments": 1001}}] "rz.segments of 1001 is more than 1000"
} -result {}

# DUPLICATED KEYS
# The JSON library that the reader once used kept the last of two keys, so a width of -5 was written.
test netlist-refuse-duplicate-key {a key given twice in one object is refused, naming the file and the key} -body {
    refusal [variant duplicate {{"w_um": 2.5, } {"w_um": 2.5, "w_um": -5, }}] \
        "duplicate.json is not one valid JSON object: key \"w_um\" is given twice in one object at line 11"
} -result {}

test netlist-refuse-duplicate-device {a device given twice is refused} -body {
    refusal [variant duplicate_device [list [device M8] "[device M8],\n    [device M8]"]] \
        "key \"M8\" is given twice"
} -result {}

# STACKS
test netlist-bias-stack {a long device is a stack in series from drain to source, each with the same gate} -body {
    lsearch -all -inline -glob [deck $knownDirectory opamp_bias.spice] XMD3*
} -result {{XMD3_1 e vss md3_1 vdd sg13_hv_pmos w=0.5u l=9.9u ng=1} {XMD3_2 md3_1 vss md3_2 vdd sg13_hv_pmos w=0.5u l=9.9u ng=1} {XMD3_3 md3_2 vss md3_3 vdd sg13_hv_pmos w=0.5u l=9.9u ng=1} {XMD3_4 md3_3 vss md3_4 vdd sg13_hv_pmos w=0.5u l=9.9u ng=1} {XMD3_5 md3_4 vss vdd vdd sg13_hv_pmos w=0.5u l=9.9u ng=1}}

test netlist-bias-stack-gate {only the device of a stack at its drain takes the gate, and the others are held on by vss} -body {
    lmap line [lsearch -all -inline -glob [deck $knownDirectory opamp_bias.spice] XMS2*] {lrange $line 0 4}
} -result {{XMS2_1 s enb ms2_1 vdd} {XMS2_2 ms2_1 vss ms2_2 vdd} {XMS2_3 ms2_2 vss ms2_3 vdd} {XMS2_4 ms2_3 vss ms2_4 vdd} {XMS2_5 ms2_4 vss ms2_5 vdd} {XMS2_6 ms2_5 vss ms2_6 vdd} {XMS2_7 ms2_6 vss ms2_7 vdd} {XMS2_8 ms2_7 vss ms2_8 vdd} {XMS2_9 ms2_8 vss ms2_9 vdd} {XMS2_10 ms2_9 vss vdd vdd}}

test netlist-refuse-units-and-series {a reference device with both units and series is refused} -body {
    refusal [variant units_series {{"fingers": 1, "units": 4} {"fingers": 1, "units": 4, "series": 2}}] \
        "reference.devices.MB2 has both units and series"
} -result {}

file delete -force $scratch
cleanupTests
