namespace eval ::todamp::ratios {
    variable tolerance 0.01
}

proc ::todamp::ratios::fail {message} {
    return -code error -errorcode {TODAMP RATIOS} "check-ratios: $message"
}

proc ::todamp::ratios::wl {sizes device} {
    return [expr {double([dict get $sizes devices $device w_um]) / [dict get $sizes devices $device l_um]}]
}

proc ::todamp::ratios::current {sizes device} {
    if {$device eq "M8"} {
        return [expr {double([dict get $sizes ibias_ua])}]
    }
    if {![dict exists $sizes devices $device id_ua]} {
        fail "devices.$device.id_ua is missing, and the mirror ratios need the currents"
    }
    return [expr {double([dict get $sizes devices $device id_ua])}]
}

# Each condition as {name left-text left right-text right}; the two sides must agree within the tolerance.
proc ::todamp::ratios::conditions {sizes} {
    foreach device {M1 M2 M3 M4 M5 M6 M7 M8} {
        set ratio($device) [wl $sizes $device]
    }
    foreach device {M5 M7 M8} {
        set current($device) [current $sizes $device]
    }
    return [list \
        [list "input pair" "(W/L)2" $ratio(M2) "(W/L)1" $ratio(M1)] \
        [list "mirror load" "(W/L)4" $ratio(M4) "(W/L)3" $ratio(M3)] \
        [list "tail mirror" "(W/L)5/(W/L)8" [expr {$ratio(M5) / $ratio(M8)}] \
            "I5/I8" [expr {$current(M5) / $current(M8)}]] \
        [list "output mirror" "(W/L)7/(W/L)8" [expr {$ratio(M7) / $ratio(M8)}] \
            "I7/I8" [expr {$current(M7) / $current(M8)}]] \
        [list "systematic offset" "(W/L)6/(W/L)4" [expr {$ratio(M6) / $ratio(M4)}] \
            "2 (W/L)7/(W/L)5" [expr {2 * $ratio(M7) / $ratio(M5)}]]]
}

proc ::todamp::ratios::check {sizes} {
    variable tolerance
    set lines {}
    set refused {}
    foreach condition [conditions $sizes] {
        lassign $condition name left_text left right_text right
        set error [expr {$left / $right - 1}]
        set line [format "%-18s %s = %.4g, %s = %.4g (%+.2f %%)" $name $left_text $left \
            $right_text $right [expr {100 * $error}]]
        if {abs($error) > $tolerance} {
            lappend refused $line
        }
        lappend lines $line
    }
    if {[llength $refused]} {
        fail "[join $refused "; "]; each side must agree within [expr {100 * $tolerance}] %"
    }
    return [join $lines \n]
}
