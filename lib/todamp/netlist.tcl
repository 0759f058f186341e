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
}

# Sizes lie on the 10 nm grid, so three decimals in um keep every digit.
proc ::todamp::netlist::um {value} {
    return "[string trimright [string trimright [format %.3f $value] 0] .]u"
}

proc ::todamp::netlist::core {sizes source} {
    variable nets
    variable ports
    set lines [list "* opamp_core, written by todampsizer netlist from $source" \
        ".subckt opamp_core [join $ports]"]
    dict for {name terminals} $nets {
        set device [dict get $sizes devices $name]
        lappend lines [format "X%s %s sg13_hv_%s w=%s l=%s ng=%d" $name [join $terminals] \
            [dict get $device type] [um [dict get $device w_um]] [um [dict get $device l_um]] \
            [dict get $device fingers]]
    }

    # RZ: series rppd segments from st1 to the top plate of CC
    set segments [dict get $sizes rz segments]
    set from st1
    for {set index 1} {$index <= $segments} {incr index} {
        set to [expr {$index == $segments ? "cz" : "rz$index"}]
        lappend lines [format "XRZ%d %s %s vss rppd w=%s l=%s b=0" $index $from $to \
            [um [dict get $sizes rz w_um]] [um [dict get $sizes rz l_um]]]
        set from $to
    }

    # CC: top plate on the resistor, bottom plate on the driven output
    lappend lines [format "XCC cz out cap_cmim w=%s l=%s" \
        [um [dict get $sizes cc w_um]] [um [dict get $sizes cc l_um]]]
    lappend lines ".ends opamp_core"
    return [join $lines \n]\n
}

proc ::todamp::netlist::top {source} {
    variable ports
    return [join [list "* opamp, written by todampsizer netlist from $source" \
        ".subckt opamp [join $ports]" \
        "Xcore [join $ports] opamp_core" \
        ".ends opamp"] \n]\n
}

# Both texts are made before either file is written, so a refused sizes file leaves nothing behind.
proc ::todamp::netlist::write {sizes_path directory} {
    set sizes [::todamp::sizes::read $sizes_path]
    set texts [dict create \
        opamp_core.spice [core $sizes $sizes_path] \
        opamp.spice [top $sizes_path]]
    file mkdir $directory
    dict for {name text} $texts {
        set channel [open [file join $directory $name] w]
        puts -nonewline $channel $text
        close $channel
    }
    return [dict keys $texts]
}
