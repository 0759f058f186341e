#!/usr/bin/env tclsh
# usage: tclsh doc/probe/gain_knobs.tcl > doc/probe/gain_knobs.out
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root lib]
package require todamp
set ::todamp::corners::root $root
cd $root

# FIRST SIZING OF REFINE
set spec [::todamp::spec::read design/opamp.spec]
set context [::todamp::refine::context $spec signoff/opamp.toml build/tables]
dict set context root [pwd]
set context [::todamp::refine::take_reference $context [::todamp::sizes::read design/opamp_sizes.json]]
set context [::todamp::refine::measure_reference $context build/probe/gain_knobs/reference 2 {apply {{line} {}}}]
lassign [::todamp::refine::start $context] context knobs
set corners [dict keys [dict get $context corners]]

# ONE KNOB AT A TIME
set commit [exec git rev-parse --short HEAD]
set changes [string trim [exec git status --porcelain --untracked-files=no]]
if {$changes ne ""} {
    append commit ", with local changes to [llength [split $changes \n]] files"
}
puts "written by doc/probe/gain_knobs.tcl on commit $commit (ac bench on the schematic under signoff sim)"
puts [format "first sizing: l_load %.2f um, l_source %.2f um, load gm/ID %.1f" \
    [dict get $knobs l_load] [dict get $knobs l_source] [dict get $knobs gm_id_load]]
puts ""
puts [format "%-22s %28s %28s %28s" knob "least gain (dB)" "least phase margin (deg)" "least bandwidth (MHz)"]
foreach {label change} {
    "first sizing"          {}
    "l_source 1.5 um"       {l_source 1.5}
    "l_source 2 um"         {l_source 2.0}
    "l_load 1.25 um"        {l_load 1.25}
    "gm/ID of the load 12"  {gm_id_load 12.0}
} {
    set sizes [::todamp::refine::design $context [dict merge $knobs $change]]
    set folder build/probe/gain_knobs/[string map {" " _ / _} $label]
    lassign [::todamp::refine::simulate $context $sizes $folder 2 ac 0 \
        [list gain $corners pm $corners gbw $corners]] found
    set line [format "%-22s" $label]
    foreach row {gain pm gbw} {
        lassign [::todamp::refine::worst [dict get $found $row] min] where value
        append line [format " %8.2f at %-16s" $value $where]
    }
    puts $line
}
