package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require todamp

set root [file dirname [file dirname [file normalize [info script]]]]

proc bench_lines {name pattern} {
    set channel [open [file join $::root benches $name.sp] r]
    set text [read $channel]
    close $channel
    return [lsearch -all -inline -regexp [split $text \n] $pattern]
}

# BIAS AND LOAD OF EVERY BENCH
set sizes [::todamp::sizes::read [file join $root design opamp_sizes.json]]
set ibias [format %gu [dict get $sizes ibias_ua]]

foreach bench {ac slew} {
    test bench-$bench-ibias "the $bench bench draws the ibias_ua of the sizes file" -body {
        bench_lines $bench {^Ibias }
    } -result [list "Ibias ibias 0 $ibias"]

    test bench-$bench-load "the $bench bench loads out with 10 pF" -body {
        bench_lines $bench {^Cload }
    } -result [list "Cload out 0 10p"]
}

cleanupTests
