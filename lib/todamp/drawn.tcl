namespace eval ::todamp::drawn {
    variable rz_width_um 1.0
    variable rz_segment_max_um 13.0
    # Diffusion lengths z1 (an end) and z2 (between two gates) of the kit's sg13_hv_nmos and
    # sg13_hv_pmos subcircuits, from which they compute the drain area.
    variable end_um 0.34
    variable shared_um 0.38
}

proc ::todamp::drawn::fail {message} {
    return -code error -errorcode {TODAMP DRAWN} "drawn: $message"
}

# FINGERS
# The least count, even where the layout interdigitates the device with its twin, that keeps
# every finger within the kit's widest and splits the width into whole 10 nm steps
proc ::todamp::drawn::fingers {model width_um {even 0}} {
    set limits [::todamp::kit::limits $model]
    lassign [dict get $limits fingers_max] most_key most
    set steps [expr {round($width_um * 100)}]
    set count [count $model $width_um $even]
    for {} {$count <= min($steps, $most)} {incr count [expr {$even ? 2 : 1}]} {
        if {$steps % $count == 0} {
            return $count
        }
    }
    fail [format "a width of %s um does not split into %sfingers of whole 10 nm steps within %s and %s" \
        [format %.6g $width_um] [expr {$even ? "an even count of " : ""}] \
        [lindex [dict get $limits w_max] 0] $most_key]
}

# CC AND RZ
# Cc is one square of cap_cmim and Rz an even count of rppd segments of at most 13 um, so that
# the chain ends beside Cc. The kit's typical values set both.
proc ::todamp::drawn::passives {cc rz} {
    variable rz_width_um
    variable rz_segment_max_um
    set density [::todamp::kit::parameter cornerCAP.lib cap_typ cap_carea]
    set sheet [::todamp::kit::parameter cornerRES.lib res_typ rsh_rppd]
    set side [::todamp::sizes::grid [expr {sqrt($cc / $density)}]]
    set total_um [expr {$rz / $sheet * $rz_width_um}]
    set segments [expr {max(2, 2 * int(ceil($total_um / (2 * $rz_segment_max_um) - 1e-9)))}]
    set segment_um [::todamp::sizes::grid [expr {$total_um / $segments}]]
    lassign [dict get [::todamp::kit::limits rppd] l_min] key shortest
    if {$segment_um < $shortest} {
        fail [format "Rz of %.3g ohm is too short for two rppd segments within %s" $rz $key]
    }
    return [dict create cc [dict create w_um $side l_um $side] \
        rz [dict create w_um $rz_width_um l_um $segment_um segments $segments]]
}

# The least finger count, even where asked, that keeps every finger within the kit's widest,
# for a width that the caller then rounds down to whole fingers
proc ::todamp::drawn::count {model width_um {even 0}} {
    lassign [dict get [::todamp::kit::limits $model] w_max] - widest
    set count [expr {max(1, int(ceil($width_um / $widest - 1e-9)))}]
    if {$even && $count % 2} {
        incr count
    }
    return $count
}

# DRAIN JUNCTION
# The drain area of a device in fingers over that of one finger of the same width, as the
# kit's subcircuits draw it: with an even count every drain lies between two gates.
proc ::todamp::drawn::drain_share {fingers} {
    variable end_um
    variable shared_um
    if {![string is integer -strict $fingers] || $fingers < 1} {
        fail "a finger count must be a whole number of at least 1, not '$fingers'"
    }
    if {$fingers == 1} {
        return 1.0
    }
    if {$fingers % 2 == 0} {
        return [expr {$shared_um / 2.0 / $end_um}]
    }
    return [expr {($end_um + ($fingers - 1) / 2 * $shared_um) / ($fingers * $end_um)}]
}
