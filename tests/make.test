source [file join [file dirname [file normalize [info script]]] common.tcl]

set scratch [scratch_folder make]

# A copy of the build's sources, with a stand-in for klayout that only logs its calls
proc project {name sizes} {
    set tree [file join $::scratch $name]
    foreach part {Makefile bin lib layout tools} {
        file mkdir [file dirname [file join $tree $part]]
        file copy [file join $::root $part] [file join $tree $part]
    }
    write [file join $tree design opamp_sizes.json] $sizes
    set stand_in [file join $tree fake klayout]
    write $stand_in "#!/bin/sh\necho \"\$*\" >> [file join $tree klayout.calls]\n"
    file attributes $stand_in -permissions 0755
    return $tree
}

proc make_layouts {tree} {
    set path "[file join $tree fake]:$::env(PATH)"
    set status [catch {exec env PATH=$path make -C $tree -j2 layouts 2>@1} output options]
    set calls [file join $tree klayout.calls]
    return [list [expr {$status ? [exit_status $options] : 0}] \
        [expr {[file exists $calls] ? [llength [split [string trim [slurp $calls]] \n]] : 0}] \
        [lsort [glob -nocomplain -tails -directory [file join $tree build] */*]]]
}

set sizesText [slurp [file join $root design opamp_sizes.json]]

test make-layouts-drawn {with the committed sizes make calls the layout once a cell} -body {
    lassign [make_layouts [project good $sizesText]] code calls built
    list $code $calls [lsearch -all -inline -glob $built cells/*]
} -result {0 3 {cells/opamp.devices.json cells/opamp.spice cells/opamp_bias.devices.json cells/opamp_bias.spice cells/opamp_core.devices.json cells/opamp_core.spice}}

test make-refused-sizes {a sizes file that the reader refuses stops make before any layout} -body {
    if {![regsub {("M6": \{[^\}]*"fingers": )([0-9]+)} $sizesText {\1\2.5} refused]} {
        return "the committed sizes hold no fingers of M6 to garble"
    }
    lassign [make_layouts [project refused $refused]] code calls built
    list [expr {$code != 0}] $calls $built
} -result {1 0 {}}

file delete -force $scratch
cleanupTests
