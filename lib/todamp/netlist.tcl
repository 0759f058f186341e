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

    # Terminal names of the kit's subcircuits, in the order of an instance line
    variable pins {
        sg13_hv_nmos {d g s b}
        sg13_hv_pmos {d g s b}
        rppd         {1 2 bn}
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
    set from st1
    for {set index 1} {$index <= $segments} {incr index} {
        set to [expr {$index == $segments ? "cz" : "rz$index"}]
        lappend devices [dict create name XRZ$index model rppd nets [list $from $to vss] \
            w_nm [nm [dict get $sizes rz w_um]] l_nm [nm [dict get $sizes rz l_um]]]
        set from $to
    }

    # CC: top plate on the resistor, bottom plate on the driven output
    lappend devices [dict create name XCC model cap_cmim nets {cz out} \
        w_nm [nm [dict get $sizes cc w_um]] l_nm [nm [dict get $sizes cc l_um]]]
    return $devices
}

proc ::todamp::netlist::records {sizes} {
    variable ports
    set core [dict create cell opamp_core ports $ports devices [core_devices $sizes] instances {}]
    set connections {}
    foreach port $ports {
        lappend connections $port $port
    }
    set top [dict create cell opamp ports $ports devices {} \
        instances [list [dict create name Xcore cell opamp_core nets $connections]]]
    return [list $core $top]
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
            rppd {append line " b=0"}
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

# Every text is made before any file is written, so a refused sizes file leaves nothing behind.
proc ::todamp::netlist::write {sizes_path directory} {
    set sizes [::todamp::sizes::read $sizes_path]
    set texts {}
    foreach record [records $sizes] {
        set cell [dict get $record cell]
        dict set texts $cell.spice [spice $record $sizes_path]
        dict set texts $cell.devices.json [json $record $sizes_path]
    }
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
