namespace eval ::todamp::ratios {
    variable tolerance 0.01
}

proc ::todamp::ratios::fail {message} {
    return -code error -errorcode {TODAMP RATIOS} "check-ratios: $message"
}

proc ::todamp::ratios::wl {sizes device} {
    return [expr {double([dict get $sizes devices $device w_um]) / [dict get $sizes devices $device l_um]}]
}

# The drain current of a device in uA, or nothing where the sizes file gives none
proc ::todamp::ratios::current {sizes device} {
    if {$device eq "M8"} {
        return [expr {double([dict get $sizes ibias_ua])}]
    }
    if {![dict exists $sizes devices $device id_ua]} {
        return ""
    }
    return [expr {double([dict get $sizes devices $device id_ua])}]
}

# Each condition as {name left-text left right-text right}; the two sides must agree within the
# tolerance. A mirror whose current the file does not give is {name key} with the missing key.
proc ::todamp::ratios::conditions {sizes} {
    foreach device {M1 M2 M3 M4 M5 M6 M7 M8} {
        set ratio($device) [wl $sizes $device]
    }
    set conditions [list \
        [list "input pair" "(W/L)2" $ratio(M2) "(W/L)1" $ratio(M1)] \
        [list "mirror load" "(W/L)4" $ratio(M4) "(W/L)3" $ratio(M3)]]
    foreach {name device} {"tail mirror" M5 "output mirror" M7} {
        set index [string index $device 1]
        set current [current $sizes $device]
        if {$current eq ""} {
            lappend conditions [list $name devices.$device.id_ua]
            continue
        }
        lappend conditions [list $name "(W/L)$index/(W/L)8" [expr {$ratio($device) / $ratio(M8)}] \
            "I$index/I8" [expr {$current / [current $sizes M8]}]]
    }
    lappend conditions [list "systematic offset" "(W/L)6/(W/L)4" [expr {$ratio(M6) / $ratio(M4)}] \
        "2 (W/L)7/(W/L)5" [expr {2 * $ratio(M7) / $ratio(M5)}]]
    return $conditions
}

proc ::todamp::ratios::line {condition} {
    lassign $condition name left_text left right_text right
    return [format "%-18s %s = %.4g, %s = %.4g (%+.2f %%)" $name $left_text $left \
        $right_text $right [expr {100 * ($left / $right - 1)}]]
}

proc ::todamp::ratios::outside {condition} {
    variable tolerance
    lassign $condition - - left - right
    return [expr {abs($left / $right - 1) > $tolerance}]
}

proc ::todamp::ratios::check {sizes} {
    variable tolerance
    set conditions [conditions $sizes]
    foreach condition $conditions {
        if {[llength $condition] == 2} {
            fail "[lindex $condition 1] is missing, and the mirror ratios need the currents"
        }
    }
    set lines {}
    set refused {}
    foreach condition $conditions {
        set line [line $condition]
        if {[outside $condition]} {
            lappend refused $line
        }
        lappend lines $line
    }
    if {[llength $refused]} {
        fail "[join $refused "; "]; each side must agree within [expr {100 * $tolerance}] %"
    }
    return [join $lines \n]
}

# The conditions that check-ratios would refuse, one line each, for the netlist step's warnings
proc ::todamp::ratios::misses {sizes} {
    variable tolerance
    set lines {}
    foreach condition [conditions $sizes] {
        if {[llength $condition] == 2} {
            lassign $condition name key
            lappend lines "the $name is not checked, because $key is missing"
        } elseif {[outside $condition]} {
            lappend lines [format "%s, more than %g %% apart" [regsub -all { +} [line $condition] { }] \
                [expr {100 * $tolerance}]]
        }
    }
    return $lines
}
