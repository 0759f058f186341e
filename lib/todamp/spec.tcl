namespace eval ::todamp::spec {
    # name: required, unit, meaning, least and greatest value for which the method means anything.
    # bias_floor spans what opamp_bias delivers over the lengths of its RV segments (reference.tcl).
    variable names {
        vdd     {1 V      "supply voltage"                      1.0 3.63}
        idd_max {1 A      "greatest supply current"             100e-9 100e-3}
        cl      {1 F      "load capacitance"                    10e-15 10e-9}
        slew    {1 V/s    "least slew rate"                     10e3 1e9}
        gbw     {1 Hz     "least unity-gain bandwidth"          1e3 10e9}
        vov     {1 V      "overdrive of every device"           0.05 1.0}
        kn      {1 A/V2   "k' of the NMOS, uCox"                1e-6 1e-3}
        kp      {1 A/V2   "k' of the PMOS, uCox"                1e-6 1e-3}
        wl8     {1 {}     "W/L of the bias master M8"           0.1 1000}
        length  {0 m      "channel length of every device, 1u if not given" 10e-9 1e-3}
        ibias   {0 A      "current of M8"                       1e-9 10e-3}
        itail   {0 A      "tail current of M5"                  1e-9 10e-3}
        iout    {0 A      "output stage current of M7"          1e-9 10e-3}
        cc      {0 F      "Miller capacitance"                  10e-15 100e-12}
        gm1     {0 S      "transconductance of M1 and M2"       1e-9 0.1}
        bias_floor  {0 A  "least current delivered to M8 by the reference" 1e-6 10e-6}
        bias_spread {0 {} "greatest over least delivered current" 1.0 10}
        gain    {0 dB     "least open-loop gain, for refine"    1 200}
        gain_stretch {0 dB "least open-loop gain of the stretch row, for refine" 1 200}
        pm      {0 deg    "least phase margin, for refine"      1 90}
    }
    variable suffixes {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}

    # The phase-margin rule of the square-law method
    variable cc_over_cl 0.22

    # A figure within this share of its limit meets it, so that the rounding of binary floating
    # point never turns a figure exactly at its limit into a miss.
    variable tolerance 1e-9
}

proc ::todamp::spec::fail {message} {
    return -code error -errorcode {TODAMP SPEC} "spec: $message"
}

# Whether a figure meets a limit, sense min (at least) or max (at most)
proc ::todamp::spec::meets {value sense limit} {
    variable tolerance
    set allowance [expr {$tolerance * abs($limit)}]
    switch -- $sense {
        min {return [expr {$value >= $limit - $allowance}]}
        max {return [expr {$value <= $limit + $allowance}]}
    }
    return -code error "sense must be min or max, not '$sense'"
}

# A number with an optional SPICE suffix (10p, 2e-12, 5meg). Trailing letters after
# the suffix, which SPICE would ignore, are refused, so "10pF" is not read silently.
proc ::todamp::spec::value {text} {
    variable suffixes
    set text [string tolower $text]
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$} \
            $text -> mantissa suffix]} {
        return -code error "not a number"
    }
    set scale [expr {$suffix eq "" ? 1.0 : [dict get $suffixes $suffix]}]
    if {[catch {expr {double($mantissa) * $scale}} number] || $number != $number
            || abs($number) > 1e30} {
        return -code error "out of range"
    }
    return $number
}

# Warnings, such as a Cc below the method's rule, go into the list named by warningsVar.
proc ::todamp::spec::parse {text source {warningsVar ""}} {
    variable names
    variable cc_over_cl
    if {$warningsVar ne ""} {
        upvar 1 $warningsVar warnings
    }
    set warnings {}
    set spec {}
    set where {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} {
            continue
        }
        set at "$source line $number"
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2} {
            fail "$at: expected 'name value', got '$line'"
        }
        lassign $words name text
        set name [string tolower $name]
        if {[string match ibias_* $name]} {
            fail "$at: $name is not taken, because refine simulates the currents that opamp_bias\
                delivers at every corner"
        }
        if {![dict exists $names $name]} {
            fail "$at: unknown name '$name'"
        }
        if {[dict exists $spec $name]} {
            fail "$at: $name is given twice (first on line [dict get $where $name])"
        }
        if {[catch {value $text} given]} {
            fail "$at: $name is $given: '$text'"
        }
        if {$given <= 0} {
            fail "$at: $name must be positive: '$text'"
        }
        lassign [lrange [dict get $names $name] 3 4] least greatest
        set unit [lindex [dict get $names $name] 1]
        if {$given < $least || $given > $greatest} {
            fail [format "%s: %s of %s lies outside %s to %s, where the method holds" $at $name \
                [engineering $given $unit] [engineering $least $unit] [engineering $greatest $unit]]
        }
        dict set spec $name $given
        dict set where $name $number
    }
    foreach {name about} $names {
        if {[lindex $about 0] && ![dict exists $spec $name]} {
            fail "$source: $name ([lindex $about 2]) is missing"
        }
    }
    if {![dict exists $spec length]} {
        dict set spec length 1e-6
    } else {
        set steps [expr {[dict get $spec length] / 10e-9}]
        if {abs($steps - round($steps)) > 1e-6} {
            fail [format "%s line %d: length of %s is not on the kit's 10 nm grid" $source \
                [dict get $where length] [engineering [dict get $spec length] m]]
        }
    }

    # Below the rule the method's phase-margin estimate is optimistic, which a user may choose.
    if {[dict exists $spec cc]} {
        set least [expr {$cc_over_cl * [dict get $spec cl]}]
        if {![meets [dict get $spec cc] min $least]} {
            lappend warnings [format "%s line %d: cc of %s lies below %g CL (%s), so the phase\
                margin of the square-law method is optimistic" $source [dict get $where cc] \
                [engineering [dict get $spec cc] F] $cc_over_cl [engineering $least F]]
        }
    }
    return $spec
}

proc ::todamp::spec::read {path {warningsVar ""}} {
    if {$warningsVar ne ""} {
        upvar 1 $warningsVar warnings
    }
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        fail "$path is empty"
    }
    return [parse $text $path warnings]
}

# A number with the SI prefix of its unit, or plain where it has no unit (wl8, bias_spread)
proc ::todamp::spec::engineering {number unit} {
    if {$unit eq ""} {
        return [format %.4g $number]
    }
    foreach {scale prefix} {1e12 T 1e9 G 1e6 M 1e3 k 1 "" 1e-3 m 1e-6 u 1e-9 n 1e-12 p 1e-15 f} {
        if {abs($number) >= $scale * 0.9995} {
            break
        }
    }
    return "[format %.4g [expr {$number / $scale}]] $prefix$unit"
}
