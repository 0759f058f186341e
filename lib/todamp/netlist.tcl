namespace eval ::todamp::netlist {
    # device: drain gate source body
    variable nets {
        M1 {mir  inn   tail tail}
        M2 {st1  inp   tail tail}
        M3 {mir  mir   vss  vss}
        M4 {st1  mir   vss  vss}
        M5 {tail ibias vdd  vdd}
        M6 {out  st1   vss  vss}
        M7 {out  ibias vdd  vdd}
        M8 {ibias ibias vdd vdd}
    }
    variable ports {vdd vss inp inn out ibias}

    # REFERENCE
    # device: drain gate source body, and type
    variable reference_nets {
        MB1 {nb nb vss vss nmos}    MB2 {pb nb nr vss nmos}
        MB3 {pb pb vdd vdd pmos}    MB4 {nb pb vdd vdd pmos}
        MB6 {y pb vdd vdd pmos}     MV1 {y x vss vss nmos}
        MV3 {ibias y x vss nmos}
        MP1 {pc nb vss vss nmos}    MP2 {ibias y pc vss nmos}
        MS1 {pb s vss vss nmos}     MS2 {s enb vdd vdd pmos}    MS3 {s nb vss vss nmos}
        MD1 {d ibias vdd vdd pmos}  MD2 {e d vss vss nmos}      MD3 {e vss vdd vdd pmos}
        MO1 {bias_ok e vdd vdd pmos} MO2 {bias_ok e vss vss nmos}
        MI1 {enb en vdd vdd pmos}   MI2 {enb en vss vss nmos}
        MG1 {pb en vdd vdd pmos}    MG2 {nb enb vss vss nmos}   MG3 {y enb vss vss nmos}
        MG4 {s enb vss vss nmos}    MG5 {d enb vss vss nmos}    MG6 {e en vdd vdd pmos}
        MG7 {ibias en vdd vdd pmos} MG8 {pc enb vss vss nmos}
    }
    # resistor: from, model
    variable reference_resistors {rb {nr rppd} rv {x rppd} rd {d rhigh}}
    variable reference_ports {vdd vss en ibias bias_ok}
    variable top_ports {vdd vss inp inn out en clamp bias_ok}

    # Terminal names of the kit's subcircuits, in the order of an instance line
    variable pins {
        sg13_hv_nmos {d g s b}
        sg13_hv_pmos {d g s b}
        rppd         {1 2 bn}
        rhigh        {1 2 bn}
        cap_cmim     {PLUS MINUS}
    }
}

# Sizes lie on the 10 nm grid, so every size is carried as a whole number of nm.
proc ::todamp::netlist::nm {value_um} {
    return [expr {round($value_um * 1000)}]
}

proc ::todamp::netlist::um {nm} {
    set text [format %d.%03d [expr {$nm / 1000}] [expr {$nm % 1000}]]
    return "[string trimright [string trimright $text 0] .]u"
}

# DEVICE RECORD
# One entry a device: instance name, kit model, terminal nets in pin order, sizes in nm
# and, for a transistor, the finger count. Both the netlist and the layout are written from it.
proc ::todamp::netlist::core_devices {sizes} {
    variable nets
    set devices {}
    dict for {name terminals} $nets {
        set device [dict get $sizes devices $name]
        lappend devices [dict create name X$name model sg13_hv_[dict get $device type] \
            nets $terminals w_nm [nm [dict get $device w_um]] l_nm [nm [dict get $device l_um]] \
            fingers [expr {int([dict get $device fingers])}]]
    }

    # RZ: series rppd segments from st1 to the top plate of CC
    set segments [expr {int([dict get $sizes rz segments])}]
    lappend devices {*}[chain RZ rppd st1 cz [nm [dict get $sizes rz w_um]] [nm [dict get $sizes rz l_um]] \
        $segments]

    # CC: top plate on the resistor, bottom plate on the driven output
    lappend devices [dict create name XCC model cap_cmim nets {cz out} \
        w_nm [nm [dict get $sizes cc w_um]] l_nm [nm [dict get $sizes cc l_um]]]
    return $devices
}

# A resistor as equal segments in series from one net to another, body on vss, with the
# inner nodes named after it (rz1, rz2 and so on)
proc ::todamp::netlist::chain {name model from to w_nm l_nm segments} {
    set devices {}
    for {set index 1} {$index <= $segments} {incr index} {
        set next [expr {$index == $segments ? $to : "[string tolower $name]$index"}]
        lappend devices [dict create name X$name$index model $model nets [list $from $next vss] \
            w_nm $w_nm l_nm $l_nm]
        set from $next
    }
    return $devices
}

# Each resistor is a chain of equal segments, with one dummy segment at each end whose
# terminals and body lie on vss.
proc ::todamp::netlist::reference_devices {sizes} {
    variable reference_nets
    variable reference_resistors
    set reference [dict get $sizes reference]
    set devices {}
    dict for {name entry} $reference_nets {
        lassign $entry drain gate source body type
        set device [dict get $reference devices $name]
        set sizes [list w_nm [nm [dict get $device w_um]] l_nm [nm [dict get $device l_um]] \
            fingers [expr {int([dict get $device fingers])}]]
        set units [expr {[dict exists $device units] ? int([dict get $device units]) : 1}]
        set series [expr {[dict exists $device series] ? int([dict get $device series]) : 1}]

        # A long channel is a stack of devices in series from drain to source, with the
        # nodes between them named after it (ms2_1, ms2_2 and so on). Only the device at the
        # drain takes the gate, and the others are held on by the opposite rail. Gated together,
        # the stack's inner nodes floated once it turned off and were coupled above vdd, where
        # the enable transient stopped with "Timestep too small".
        if {$series > 1} {
            set from $drain
            set on [expr {$type eq "pmos" ? "vss" : "vdd"}]
            for {set unit 1} {$unit <= $series} {incr unit} {
                set to [expr {$unit == $series ? $source : "[string tolower $name]_$unit"}]
                lappend devices [dict create name X${name}_$unit model sg13_hv_$type \
                    nets [list $from [expr {$unit == 1 ? $gate : $on}] $to $body] {*}$sizes]
                set from $to
            }
            continue
        }
        for {set unit 1} {$unit <= $units} {incr unit} {
            set instance [expr {$units > 1 ? "X${name}_$unit" : "X$name"}]
            lappend devices [dict create name $instance model sg13_hv_$type \
                nets [list $drain $gate $source $body] {*}$sizes]
        }
    }
    dict for {key entry} $reference_resistors {
        lassign $entry from model
        set resistor [dict get $reference $key]
        set segments [expr {int([dict get $resistor segments])}]
        set name [string toupper $key]
        set w [nm [dict get $resistor w_um]]
        set l [nm [dict get $resistor l_um]]
        lappend devices [dict create name X${name}D1 model $model nets {vss vss vss} w_nm $w l_nm $l] \
            {*}[chain $name $model $from vss $w $l $segments] \
            [dict create name X${name}D2 model $model nets {vss vss vss} w_nm $w l_nm $l]
    }
    lappend devices [dict create name XCY model cap_cmim nets {y vss} \
        w_nm [nm [dict get $reference cy w_um]] l_nm [nm [dict get $reference cy l_um]]]

    # CE holds the detector's node at vdd while the supply ramps and the reference is still off.
    lappend devices [dict create name XCE model cap_cmim nets {e vdd} \
        w_nm [nm [dict get $reference ce w_um]] l_nm [nm [dict get $reference ce l_um]]]
    return $devices
}

proc ::todamp::netlist::records {sizes} {
    variable ports
    variable reference_ports
    variable top_ports
    set core [dict create cell opamp_core ports $ports devices [core_devices $sizes] instances {}]
    if {![dict exists $sizes reference]} {
        return [list $core]
    }
    set bias [dict create cell opamp_bias ports $reference_ports devices [reference_devices $sizes] \
        instances {}]
    set clamp [dict get $sizes clamp]
    set instances {}
    foreach {name cell cell_ports} [list Xcore opamp_core $ports Xbias opamp_bias $reference_ports] {
        set connections {}
        foreach port $cell_ports {
            lappend connections $port $port
        }
        lappend instances [dict create name $name cell $cell nets $connections]
    }
    set top [dict create cell opamp ports $top_ports instances $instances \
        devices [list [dict create name XMC model sg13_hv_nmos nets {out clamp vss vss} \
            w_nm [nm [dict get $clamp w_um]] l_nm [nm [dict get $clamp l_um]] \
            fingers [expr {int([dict get $clamp fingers])}]]]]
    return [list $core $bias $top]
}

# NETLIST
proc ::todamp::netlist::spice {record source} {
    set cell [dict get $record cell]
    set lines [list "* $cell, written by todampsizer netlist from $source" \
        ".subckt $cell [join [dict get $record ports]]"]
    foreach device [dict get $record devices] {
        dict with device {}
        set line "$name [join $nets] $model w=[um $w_nm] l=[um $l_nm]"
        switch -- $model {
            rppd - rhigh {append line " b=0"}
            cap_cmim {}
            default {append line " ng=$fingers"}
        }
        lappend lines $line
    }
    foreach instance [dict get $record instances] {
        lappend lines "[dict get $instance name] [join [dict values [dict get $instance nets]]]\
            [dict get $instance cell]"
    }
    lappend lines ".ends $cell"
    return [join $lines \n]\n
}

# RECORD AS JSON
proc ::todamp::netlist::quoted {text} {
    return "\"[string map {\\ \\\\ \" \\\"} $text]\""
}

proc ::todamp::netlist::json {record source} {
    variable pins
    set lines [list "\{" "  \"written_by\": [quoted "todampsizer netlist $source"],"]
    lappend lines "  \"cell\": [quoted [dict get $record cell]],"
    lappend lines "  \"ports\": \[[join [lmap port [dict get $record ports] {quoted $port}] {, }]\],"
    set entries {}
    foreach device [dict get $record devices] {
        set model [dict get $device model]
        set terminals {}
        foreach pin [dict get $pins $model] net [dict get $device nets] {
            lappend terminals "[quoted $pin]: [quoted $net]"
        }
        set entry "\{\"name\": [quoted [dict get $device name]], \"model\": [quoted $model],\
            \"terminals\": \{[join $terminals {, }]\}, \"w_nm\": [dict get $device w_nm],\
            \"l_nm\": [dict get $device l_nm]"
        if {[dict exists $device fingers]} {
            append entry ", \"fingers\": [dict get $device fingers]"
        }
        lappend entries "    $entry\}"
    }
    lappend lines "  \"devices\": \[[expr {[llength $entries] ? "\n[join $entries ,\n]\n  " : ""}]\],"
    set entries {}
    foreach instance [dict get $record instances] {
        set connections {}
        dict for {port net} [dict get $instance nets] {
            lappend connections "[quoted $port]: [quoted $net]"
        }
        lappend entries "    \{\"name\": [quoted [dict get $instance name]],\
            \"cell\": [quoted [dict get $instance cell]], \"nets\": \{[join $connections {, }]\}\}"
    }
    lappend lines "  \"instances\": \[[expr {[llength $entries] ? "\n[join $entries ,\n]\n  " : ""}]\]"
    lappend lines "\}"
    return [join $lines \n]\n
}

# OUTPUT FILES
# Every text is made before any file is written, so a refused sizes file leaves nothing behind.
proc ::todamp::netlist::texts {sizes source} {
    set texts {}
    foreach record [records $sizes] {
        set cell [dict get $record cell]
        dict set texts $cell.spice [spice $record $source]
        dict set texts $cell.devices.json [json $record $source]
    }
    return $texts
}

proc ::todamp::netlist::store {directory texts} {
    if {[file exists $directory] && ![file isdirectory $directory]} {
        return -code error "netlist: $directory is not a folder"
    }
    file mkdir $directory
    dict for {name text} $texts {
        set path [file join $directory $name]
        set channel [open $path.part w]
        puts -nonewline $channel $text
        close $channel
        file rename -force $path.part $path
    }
    return [dict keys $texts]
}

proc ::todamp::netlist::write {sizes_path directory} {
    return [store $directory [texts [::todamp::sizes::read $sizes_path] $sizes_path]]
}
