source [file join [file dirname [file normalize [info script]]] common.tcl]
package require todamp

set scratch [scratch_folder size]
set cases [file join $root tests cases]
set report [file join $cases course_report.spec]
set rule [file join $cases course_report_rule.spec]
set ruleText [slurp $rule]
set cache $testTables

# SPECIFICATION FILES
# Each edit replaces text that occurs exactly once, so a variant can never equal its base.
proc variant {name edits {base ""}} {
    set text [expr {$base eq "" ? $::ruleText : $base}]
    foreach {from to} $edits {
        set count [regexp -all -line -- "^[regsub -all {\W} $from {\\&}]" $text]
        if {$count != 1} {
            return -code error "variant $name: '$from' starts $count lines"
        }
        regsub -line -- "^[regsub -all {\W} $from {\\&}].*$" $text $to text
    }
    set path [file join $::scratch $name.spec]
    write $path $text
    return $path
}

# The method on the report's own inputs
proc report_sizing {} {
    return [::todamp::square::size [::todamp::spec::read $::report]]
}

proc ratios {sizing} {
    set ratios {}
    foreach device {M1 M2 M3 M4 M5 M6 M7 M8} {
        lappend ratios [format %g [dict get $sizing devices $device wl]]
    }
    return $ratios
}

# Bandwidth in MHz and slew rates in V/us
proc figure {sizing name} {
    return [expr {[dict get $sizing figures $name] / 1e6}]
}

proc close_to {value wanted tolerance} {
    if {abs($value - $wanted) <= $tolerance} {
        return ok
    }
    return "$value, wanted $wanted within $tolerance"
}

# Returns what is wrong with a refusal, or nothing when the input was refused properly.
proc refusal {spec named {json ""}} {
    set arguments [list size $spec]
    if {$json ne ""} {
        lappend arguments --json $json
    }
    set run [run_tool {*}$arguments]
    set problems {}
    if {[dict get $run code] == 0} {
        lappend problems "exit status 0"
    }
    if {[string first $named [dict get $run stderr]] < 0} {
        lappend problems "stderr does not name '$named': '[dict get $run stderr]'"
    }
    if {[dict get $run stdout] ne ""} {
        lappend problems "printed on stdout"
    }
    if {$json ne "" && [file exists $json]} {
        lappend problems "$json was written"
    }
    return [join $problems ", "]
}

# The rows of a printed device table, as name and W/L
proc printed_ratios {stdout} {
    set found {}
    foreach line [split $stdout \n] {
        if {[regexp {^(M[1-8])\s+\S+\s+(\S+)} $line -> name ratio]} {
            lappend found $name $ratio
        }
    }
    return $found
}

# The rule file with the reference's inputs, for the sizes files that the netlist step reads
set biasRule [variant bias_rule {gm1 "gm1     200u\nbias_floor 2.5u\nbias_spread 1.5"}]

proc size_json {json} {
    return [run_tool size $::biasRule --json $json --cache $::cache]
}

# THE METHOD ON THE COURSE REPORT'S INPUTS
test size-report-ratios {W/L of every device for the report's inputs} -body {
    ratios [report_sizing]
} -result {16 16 8 8 40 32 80 10}

test size-report-gbw {GBW within 0.1 MHz of 15.9 MHz} -body {
    close_to [figure [report_sizing] gbw] 15.9 0.1
} -result ok

test size-report-slew {internal limit 20 V/us, output-stage limit 6.67 V/us, slew rate 6.67 V/us} -body {
    set sizing [report_sizing]
    list [close_to [figure $sizing slew_internal] 20 0.01] \
        [close_to [figure $sizing slew_output] 6.67 0.01] [close_to [figure $sizing slew] 6.67 0.01]
} -result {ok ok ok}

test size-report-currents {the mirrors deliver the report's 10, 40 and 80 uA and the supply current is 130 uA} -body {
    set sizing [report_sizing]
    set currents {}
    foreach device {M8 M5 M7 M1 M6} {
        lappend currents [format %.4g [expr {[dict get $sizing devices $device id] * 1e6}]]
    }
    list $currents [format %.4g [expr {[dict get $sizing figures idd] * 1e6}]] [dict get $sizing met]
} -result {{10 40 80 20 80} 130 {idd 1 gbw 1 slew 1}}

# The hand table of doc/sizing.rst, within 2 %, so a factor of 2 or an exchange of M5 and M7 fails.
test size-report-hand {the method agrees with the hand calculation in doc/sizing.rst} -body {
    set text [slurp [file join $root doc sizing.rst]]
    if {![regexp {:name: hand-course-report\n\n((?:   [^\n]+\n)+)} $text -> rows]} {
        return "no hand table in doc/sizing.rst"
    }
    set sizing [report_sizing]
    set problems {}
    set count 0
    foreach row [split [string trim $rows] \n] {
        lassign [split $row ,] name hand
        set name [string trim $name]
        set hand [string trim $hand]
        if {[string match M? $name]} {
            set value [dict get $sizing devices $name wl]
        } else {
            set value [figure $sizing $name]
        }
        incr count
        if {abs($value / $hand - 1) > 0.02} {
            lappend problems "$name: method $value, hand $hand"
        }
    }
    list $count $problems
} -result {12 {}}

# THE STARTING POINT ON SG13G2
# The square law's bandwidth misses its row on design/opamp.spec, so the command exits 1.
test size-design-doc {doc/sizing.rst holds what size prints for design/opamp.spec} -body {
    set text [slurp [file join $root doc sizing.rst]]
    if {![regexp {:name: size-design-opamp\n\n((?:(?:   [^\n]*)?\n)+)} $text -> block]} {
        return "no copy of the output in doc/sizing.rst"
    }
    set copy {}
    foreach line [split [string trimright $block \n] \n] {
        lappend copy [string range $line 3 end]
    }
    set run [run_tool size [file join $root design opamp.spec]]
    list [dict get $run code] [expr {[join $copy \n] eq [string trimright [dict get $run stdout] \n]}]
} -result {1 1}

# THE COMMAND ON THE REPORT'S INPUTS
# The report's Cc of 2 pF lies below 0.22 CL, which gives one warning line and no refusal.
test size-report-command {size prints the report's W/L for the report's own inputs} -body {
    set run [run_tool size $report]
    list [dict get $run code] [printed_ratios [dict get $run stdout]]
} -result {0 {M1 16 M2 16 M3 8 M4 8 M5 40 M6 32 M7 80 M8 10}}

test size-report-figures {size prints the report's GBW and both slew limits for the report's own inputs} -body {
    set stdout [dict get [run_tool size $report] stdout]
    list [regexp -line {^unity-gain bandwidth.* 15\.92 MHz .* met$} $stdout] \
        [regexp -line {^slew rate inside, I5/Cc +20 V/us$} $stdout] \
        [regexp -line {^slew rate at the output, I7/\(CL \+ Cc\) +6\.667 V/us$} $stdout]
} -result {1 1 1}

test size-report-warning {the report's Cc below 0.22 CL gives one warning line on stderr} -body {
    dict get [run_tool size $report] stderr
} -result "todampsizer: warning: $report line 16: cc of 2 pF lies below 0.22 CL (2.2 pF), so the phase margin of the square-law method is optimistic"

test size-rule-command {with Cc at 0.22 CL the command prints the same W/L and its figures} -body {
    set run [run_tool size $rule]
    set stdout [dict get $run stdout]
    list [dict get $run code] [printed_ratios $stdout] \
        [regexp -line {^unity-gain bandwidth.* 14\.47 MHz .* met$} $stdout] \
        [regexp -line {^slew rate, the lower of the two +6\.557 V/us .* met$} $stdout]
} -result {0 {M1 16 M2 16 M3 8 M4 8 M5 40 M6 32 M7 80 M8 10} 1 1}

# VERDICTS
# A figure at its limit meets it, and one 1e-6 of the limit past it does not. The supply
# current of the report's inputs is 130 uA (a max row) and its bandwidth 15.92 MHz (a min row).
proc verdict_run {name edits} {
    set run [run_tool size [variant $name $edits [slurp $::report]]]
    set verdicts {}
    foreach line [split [dict get $run stdout] \n] {
        if {[regexp {^(supply current|unity-gain bandwidth).*  (met|NOT MET)$} $line -> row verdict]} {
            lappend verdicts $verdict
        }
    }
    list [dict get $run code] $verdicts [regexp -line {^slew rate, the lower of the two} [dict get $run stdout]]
}

set reportGbw [dict get [report_sizing] figures gbw]
set reportIdd [dict get [report_sizing] figures idd]
foreach {name key factor result} {
    idd-at        idd_max 1          {0 {met met} 1}
    idd-under     idd_max 0.999999   {1 {{NOT MET} met} 1}
    idd-over      idd_max 1.000001   {0 {met met} 1}
    gbw-at        gbw     1          {0 {met met} 1}
    gbw-above     gbw     1.000001   {1 {met {NOT MET}} 1}
    gbw-below     gbw     0.999999   {0 {met met} 1}
} {
    test size-verdict-$name "a limit of $factor times the figure ($key) gives exit status [lindex $result 0]" -body {
        set figure [expr {$key eq "gbw" ? $reportGbw : $reportIdd}]
        verdict_run verdict_$name [list $key [format "%s %.17g" $key [expr {$figure * $factor}]]]
    } -result $result
}

test size-verdict-design {an unmet row of design/opamp.spec prints the whole table and exits 1} -body {
    set run [run_tool size [variant design_gbw {gbw "gbw 500meg"} [slurp [file join $root design opamp.spec]]]]
    list [dict get $run code] [regexp -line {^unity-gain bandwidth.*>= 500 MHz  NOT MET$} [dict get $run stdout]] \
        [regexp -line {^spread } [dict get $run stdout]]
} -result {1 1 1}

foreach {name value sense limit result} {
    min-at 5.0 min 5.0 1   min-below 4.999995 min 5.0 0   min-above 5.000005 min 5.0 1
    max-at 5.0 max 5.0 1   max-above 5.000005 max 5.0 0   max-below 4.999995 max 5.0 1
} {
    test size-meets-$name "$value against a $sense limit of $limit" -body {
        ::todamp::spec::meets $value $sense $limit
    } -result $result
}

test size-meets-rounding {a figure one rounding step from its limit meets it} -body {
    list [::todamp::spec::meets [expr {80e-6 / 16e-12}] min 5e6] [::todamp::spec::meets [expr {1e-5 + 4e-5 + 8e-5}] max 1.3e-4]
} -result {1 1}

test size-meets-sense {a sense other than min or max is an error} -body {
    catch {::todamp::spec::meets 1 least 1}
} -result 1

# SLEW RATE: THE LOWER OF THE TWO LIMITS
test size-slew-output-lower {the output-stage limit is reported when it is the lower} -body {
    set sizing [::todamp::square::size [::todamp::spec::read $rule]]
    list [expr {[figure $sizing slew_output] < [figure $sizing slew_internal]}] \
        [expr {[figure $sizing slew] == [figure $sizing slew_output]}]
} -result {1 1}

test size-slew-internal-lower {the internal limit is reported when it is the lower} -body {
    set sizing [::todamp::square::size [::todamp::spec::read [variant internal {itail "itail 10u"}]]]
    list [format %.4g [figure $sizing slew_internal]] [format %.4g [figure $sizing slew_output]] \
        [format %.4g [figure $sizing slew]] [dict get $sizing met slew]
} -result {4.545 6.557 4.545 0}

# DEFAULTS
# Cc = 2.2 pF, I5 = 20 V/us x 2.2 pF = 44 uA, I7 = 20 V/us x 12.2 pF = 244 uA and
# I8 = 60u x 10 x 0.2^2 / 2 = 12 uA. M5 is 3.67 units of M8, rounded to 4 (W/L 40, 48 uA), and
# M7 20.33 units, rounded up to 21 (W/L 210, 252 uA) because 20 would miss the slew rate.
# I1 = 24 uA gives 20 for M1 and 9.6 for M3, rounded down to 8, and (W/L)6 = 2 x 8 x 210/40 = 84.
test size-defaults {without currents, Cc and gm1 the method takes them from the slew rate, the rule and the overdrive} -body {
    set spec [::todamp::spec::read [variant defaults {ibias "" itail "" iout "" cc "" gm1 "" slew "slew 20meg"}]]
    set sizing [::todamp::square::size $spec]
    set currents {}
    foreach device {M8 M5 M7} {
        lappend currents [format %.4g [expr {[dict get $sizing devices $device id] * 1e6}]]
    }
    list [format %.4g [expr {[dict get $sizing cc] * 1e12}]] $currents [ratios $sizing]
} -result {2.2 {12 48 252} {20 20 8 8 40 84 210 10}}

# 43 uA is 4.3 units of M8 at 10 uA, rounded to 4, which still carries the 11 uA of the slew rate.
test size-rounded-mirror {a mirror count rounded down delivers the lower current} -body {
    set sizing [::todamp::square::size [::todamp::spec::read [variant rounded {itail "itail 43u"}]]]
    list [format %g [dict get $sizing devices M5 wl]] [format %.4g [expr {[dict get $sizing devices M5 id] * 1e6}]]
} -result {40 40}

# ROUNDING OF THE MIRRORS
# A count is the nearest whole unit, or the one above where the nearest misses a target that
# the ratio meets. The arguments are the ratio, the units that each target asks, and the inputs
# named for a ratio below one.
foreach {name ratio needed count} {
    nearest-below    13.49 {5}        13
    nearest-above    13.51 {5}        14
    up-past-whole    13.01 {13.01}    14
    up-below-whole   12.99 {12.99}    13
    up-at-whole      13    {13}       13
    target-missed    13.2  {13.5}     13
    targets-slew     13.01 {13.01 5}  14
    targets-gbw      13.01 {5 13.01}  14
    one-at           1     {1}        1
    one-past         1.01  {1.01}     2
} {
    test size-units-$name "a ratio of $ratio with targets of $needed units gives $count units" -body {
        ::todamp::square::units M5 $ratio $needed {ibias slew}
    } -result $count
}

test size-units-below-one {a ratio just below one unit is refused with the inputs that would lift it} -body {
    list [catch {::todamp::square::units M5 0.99 {0.99} {ibias slew}} message] $message
} -result {1 {size: M5 comes to 0.99 units of M8, below one; a lower ibias, or a higher slew, would lift it}}

# The rule file without itail takes I5 from the slew rate into 2.2 pF, at 10 uA a unit. gm1 is
# given, so only the internal slew limit asks for units of M5.
proc slew_units {name units} {
    set slew [format %.17g [expr {$units * 10e-6 / 2.2e-12}]]
    set sizing [::todamp::square::size [::todamp::spec::read [variant $name [list itail "" slew "slew $slew"]]]]
    set internal [dict get $sizing figures slew_internal]
    list [format %g [dict get $sizing devices M5 wl]] [format %.4g [expr {$internal / 1e6}]] \
        [::todamp::spec::meets $internal min $slew]
}

test size-slew-past-whole {a slew rate that asks 13.01 units of M8 gets 14} -body {
    slew_units past_whole 13.01
} -result {140 63.64 1}

test size-slew-below-whole {a slew rate that asks 12.99 units of M8 gets 13} -body {
    slew_units below_whole 12.99
} -result {130 59.09 1}

# 5 V/us into 6.6 pF and 36.6 pF asks 13.2 and 73.2 units of 2.5 uA, which 13 and 73 would miss.
test size-slew-rounded-up {the slew rate of a 30 pF load is met with the tail and output counts rounded up} -body {
    set run [run_tool size [file join $cases size_30p_slew.spec]]
    set stdout [dict get $run stdout]
    list [dict get $run code] [dict get [printed_ratios $stdout] M5] [dict get [printed_ratios $stdout] M7] \
        [regexp -line {^slew rate, the lower of the two +5\.055 V/us +>= 5 V/us  met$} $stdout]
} -result {0 70 370 1}

test size-below-one-command {a tail below one unit of M8 is refused with the inputs that would lift it} -body {
    refusal [file join $cases bad size_m5_below_one.spec] \
        "size: M5 comes to 0.44 units of M8, below one; a lower ibias, or a higher slew, would lift it"
} -result {}

# Each names the input that sets the current of M8, bias_floor where the reference is sized, and
# the input that sets the mirror's own current.
foreach {name base edits named} {
    floor   bias  {itail "" slew "slew 2meg"}    "M5 comes to 0.44 units of M8, below one; a lower ibias and bias_floor, or a higher slew,"
    tail    rule  {itail "itail 4.4u"}           "M5 comes to 0.44 units of M8, below one; a lower ibias, or a higher itail,"
    square  rule  {itail "" ibias "" slew "slew 2meg"} "M5 comes to 0.367 units of M8, below one; a lower wl8, or a higher slew,"
    output  rule  {iout "iout 8u"}               "M7 comes to 0.8 units of M8, below one; a lower ibias, or a higher iout,"
} {
    test size-below-one-$name "a mirror below one unit names the inputs that would lift it ($name)" -body {
        set text [expr {$base eq "bias" ? [slurp $biasRule] : $ruleText}]
        set status [catch {::todamp::square::size [::todamp::spec::read [variant below_$name $edits $text]]} message]
        list $status [string match "*$named would lift it" $message]
    } -result {1 1}
}

# CC RULE
test size-cc-at-rule {Cc at 0.22 CL is sized without a warning} -body {
    set run [run_tool size $rule]
    list [dict get $run code] [dict get $run stderr]
} -result {0 {}}

test size-cc-below-rule {Cc just below 0.22 CL is sized with one warning line} -body {
    set run [run_tool size [variant cc_below {cc "cc 2.199p"}]]
    list [dict get $run code] [llength [split [dict get $run stderr] \n]] \
        [string match "*line 15: cc of 2.199 pF lies below 0.22 CL (2.2 pF)*" [dict get $run stderr]] \
        [printed_ratios [dict get $run stdout]]
} -result {0 1 1 {M1 16 M2 16 M3 8 M4 8 M5 40 M6 32 M7 80 M8 10}}

# REFUSED INPUTS
test size-refuse-missing {a missing required name is refused} -body {
    refusal [variant missing {kn ""}] "kn (k' of the NMOS, uCox) is missing"
} -result {}

test size-refuse-unknown {an unknown name is refused with its line} -body {
    refusal [variant unknown {length "lenght 1u"}] "line 11: unknown name 'lenght'"
} -result {}

test size-refuse-text {a value that is not a number is refused with its line} -body {
    refusal [variant text {gbw "gbw fast"}] "line 6: gbw is not a number: 'fast'"
} -result {}

test size-refuse-unit {a value with a unit after its suffix is refused with its line} -body {
    refusal [variant unit {cl "cl 10pF"}] "line 4: cl is not a number: '10pF'"
} -result {}

test size-refuse-zero {a zero value is refused with its line} -body {
    refusal [variant zero {vov "vov 0"}] "line 7: vov must be positive: '0'"
} -result {}

test size-refuse-negative {a negative value is refused with its line} -body {
    refusal [variant negative {kp "kp -60u"}] "line 9: kp must be positive: '-60u'"
} -result {}

test size-refuse-duplicate {a name given twice is refused with its line} -body {
    refusal [variant duplicate {gm1 "gm1 200u\ngm1 210u"}] "line 17: gm1 is given twice (first on line 16)"
} -result {}

test size-refuse-grid {a length off the 10 nm grid is refused with its line} -body {
    refusal [variant grid {length "length 1.005u"}] "line 11: length of 1.005 um is not on the kit's 10 nm grid"
} -result {}

test size-length-on-grid {a length on the grid sets every L} -body {
    set sizing [::todamp::square::size [::todamp::spec::read [variant on_grid {length "length 0.51u"}]]]
    list [dict get $sizing devices M1 l_um] [dict get $sizing devices M7 w_um]
} -result {0.51 40.8}

test size-refuse-words {a line of three words is refused with its line} -body {
    refusal [variant words {vdd "vdd 3.3 V"}] "line 2: expected 'name value'"
} -result {}

test size-refuse-absent {a specification file that does not exist is refused} -body {
    refusal [file join $scratch absent.spec] "cannot read"
} -result {}

test size-refuse-folder {a folder given as the specification is refused} -body {
    refusal $scratch "cannot read $scratch"
} -result {}

test size-refuse-writes-nothing {a refused input writes no JSON} -body {
    refusal [variant nothing {cc "cc 1"}] "cc of 1 F lies outside 10 fF to 100 pF" [file join $scratch nothing.json]
} -result {}

# Numbers without a unit are printed plain in a refusal.
test size-refuse-wl8-above {a W/L of M8 just above its range is refused in plain numbers} -body {
    refusal [file join $cases bad size_wl8_above.spec] "line 10: wl8 of 1001 lies outside 0.1 to 1000, where the method holds"
} -result {}

test size-refuse-spread-below {a spread just below its range is refused in plain numbers} -body {
    refusal [file join $cases bad size_spread_below.spec] "line 18: bias_spread of 0.99 lies outside 1 to 10, where the method holds"
} -result {}

foreach {name edits outcome} {
    wl8-least     {wl8 "wl8 0.1"}          ok
    wl8-below     {wl8 "wl8 0.0999"}       "wl8 of 0.0999 lies outside 0.1 to 1000"
    wl8-greatest  {wl8 "wl8 1000"}         ok
    spread-least  {bias_spread "bias_spread 1"}    ok
    spread-greatest {bias_spread "bias_spread 10"} ok
    spread-above  {bias_spread "bias_spread 10.1"} "bias_spread of 10.1 lies outside 1 to 10"
} {
    test size-plain-range-$name "the ends of a range without a unit ($name)" -body {
        if {[catch {::todamp::spec::read [variant plain_$name $edits [slurp $biasRule]]} message]} {
            string match "*$outcome, where the method holds" $message
        } else {
            expr {$outcome eq "ok"}
        }
    } -result 1
}

test size-suffixes {SPICE suffixes and exponents are read} -body {
    set values {}
    foreach text {10p 2e-12 200u 5meg 5MEG 1.5k 3 .5n 1e3m} {
        lappend values [format %.6g [::todamp::spec::value $text]]
    }
    set values
} -result {1e-11 2e-12 0.0002 5e+06 5e+06 1500 3 5e-10 1}

# PASSIVES FROM THE KIT
# Hand calculation for the rule file: the side of Cc is sqrt(2.2 pF/1.5 fF/um2) = 38.30 um,
# gm6 = 2 x 80 uA/0.2 V = 800 uS, Rz = (1 + 10/2.2)/800 uS = 6932 ohm, which at 260 ohm a
# square and 1 um width is 26.66 um, in the least even count of segments of at most 13 um
# four of 6.67 um.
test size-passives-hand {Cc and Rz of the rule file agree with the hand calculation} -body {
    set passives [dict get [::todamp::square::size [::todamp::spec::read $rule]] passives]
    list [dict get $passives cc_side_um] [format %.0f [dict get $passives rz]] \
        [dict get $passives rz_segments] [dict get $passives rz_segment_um]
} -result {38.3 6932 4 6.67}

proc with_kit_root {folder body} {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) $folder
    set status [catch {uplevel 1 $body} result]
    set ::env(PDK_ROOT) $saved
    return -code $status $result
}

test size-kit-absent {a PDK_ROOT without the kit is refused before any sizing} -body {
    set folder [file join $scratch nokit]
    file mkdir $folder
    with_kit_root $folder {refusal $rule "ihp-sg13g2 is not installed under PDK_ROOT"}
} -result {}

# A kit of the real technology file and one corner library of our own
proc fake_kit {name library} {
    set kit [file join $::scratch $name ihp-sg13g2 libs.tech]
    write [file join $kit ngspice models cornerCAP.lib] $library
    set tech [file join klayout python sg13g2_pycell_lib sg13g2_tech.json]
    file mkdir [file dirname [file join $kit $tech]]
    file copy [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech $tech] [file join $kit $tech]
    return [file join $::scratch $name]
}

test size-kit-garbled {a corner library without the section that the sizer reads is refused} -body {
    with_kit_root [fake_kit garbled ".LIB cap_wcs\n.param cap_carea = 1.6e-15\n.ENDL\n"] {
        refusal $rule "cornerCAP.lib has no section cap_typ"
    }
} -result {}

test size-kit-no-number {a section that sets no number for the parameter is refused} -body {
    with_kit_root [fake_kit wordy ".LIB cap_typ\n.param cap_carea = {1.5e-15*k}\n.ENDL\n"] {
        refusal $rule "sets no number cap_carea"
    }
} -result {}

test size-kit-next-section {a value in a later section is not read for the section asked} -body {
    with_kit_root [fake_kit later ".LIB cap_typ\n.param cap_other = 1\n.ENDL\n.LIB cap_wcs\n.param cap_carea = 1.6e-15\n.ENDL\n"] {
        refusal $rule "section cap_typ of cornerCAP.lib sets no number cap_carea"
    }
} -result {}

test size-kit-no-technology {a kit without its technology file is refused} -body {
    set models [file join $scratch no_tech ihp-sg13g2 libs.tech ngspice models]
    write [file join $models cornerCAP.lib] ".LIB cap_typ\n.param cap_carea = 1.5e-15\n.ENDL\n"
    with_kit_root [file join $scratch no_tech] {refusal $rule "cannot read the kit's technology file"}
} -result {}

# REFERENCE
proc bias_refusal {name edits named} {
    set path [variant $name $edits [slurp $::biasRule]]
    set run [run_tool size $path --cache $::cache]
    list [dict get $run code] [string match "*$named*" [dict get $run stderr]] [dict get $run stdout]
}

foreach {name edits named} {
    floor-text     {bias_floor "bias_floor lots"}    "line 17: bias_floor is not a number: 'lots'"
    floor-zero     {bias_floor "bias_floor 0"}       "line 17: bias_floor must be positive: '0'"
    floor-negative {bias_floor "bias_floor -2.5u"}   "line 17: bias_floor must be positive: '-2.5u'"
    floor-twice    {bias_spread "bias_spread 1.5\nbias_floor 3u"} "line 19: bias_floor is given twice (first on line 17)"
    spread-missing {bias_spread ""}                  "the specification has no bias_spread"
    spread-narrow  {bias_spread "bias_spread 1.01"}  "more than bias_spread 1.01"
} {
    test size-reference-$name "the reference's input is refused ($name)" -body {
        bias_refusal $name $edits $named
    } -result {1 1 {}}
}

# The range of bias_floor is what opamp_bias serves over the lengths of its RV segments.
foreach {name file named} {
    below  size_floor_below.spec "line 17: bias_floor of 990 nA lies outside 1 uA to 10 uA, where the method holds"
    above  size_floor_above.spec "line 17: bias_floor of 10.1 uA lies outside 1 uA to 10 uA, where the method holds"
    10n    size_floor_10n.spec   "line 17: bias_floor of 10 nA lies outside 1 uA to 10 uA, where the method holds"
    1m     size_floor_1m.spec    "line 17: bias_floor of 1 mA lies outside 1 uA to 10 uA, where the method holds"
} {
    test size-floor-refused-$name "a floor outside the range of bias_floor is refused with the range and its unit ($name)" -body {
        refusal [file join $cases bad $file] $named
    } -result {}
}

# The least over the corners lies 5 % above the floor.
foreach {name file least} {least size_floor_least.spec 1.05 greatest size_floor_greatest.spec 10.5} {
    test size-floor-served-$name "a floor at the $name end of the range is sized" -body {
        set run [run_tool size [file join $cases $file] --cache $cache]
        list [dict get $run code] [regexp -line "^over the 3 corners of opamp.limits.toml: least $least uA at " \
            [dict get $run stdout]]
    } -result {0 1}
}

# The reference and M8 draw 8.3 uA at ff_hot, above half of 15 uA and below half of 17 uA.
test size-share-warning {a reference and M8 over half of idd_max give one warning line that names bias_floor} -body {
    set run [run_tool size [file join $cases size_share.spec] --cache $cache]
    list [dict get $run code] [dict get $run stderr]
} -result {0 {todampsizer: warning: the reference and M8 draw 8.3 uA, more than half of idd_max (15 uA); lower bias_floor to leave the amplifier more}}

test size-share-under {a reference and M8 under half of idd_max give no warning} -body {
    set run [run_tool size [file join $cases size_share_under.spec] --cache $cache]
    list [dict get $run code] [dict get $run stderr]
} -result {0 {}}

test size-reference-sizes {the reference's resistors follow from the floor, and the detector threshold lies below 0.6 of the tt current} -body {
    set spec [::todamp::spec::read $biasRule]
    set reference [::todamp::reference::size $spec [file join $root signoff opamp.limits.toml] $cache \
        {w_um 3.27 l_um 1}]
    set tt [lindex [dict get $reference predicted tt] 0]
    set least [tcl::mathfunc::min {*}[lmap {name entry} [dict get $reference predicted] {lindex $entry 0}]]
    list [expr {abs($least / 2.625e-6 - 1) < 0.001}] [expr {[dict get $reference threshold] < 0.6 * $tt}] \
        [dict get $reference rb segments] [dict get $reference rv segments] [dict get $reference devices MD1 w_um]
} -result {1 1 16 28 3.27}

# JSON
test size-json-netlist {the JSON is a sizes file that the netlist step and check-ratios read} -body {
    set json [file join $scratch rule.json]
    set sized [size_json $json]
    set netlisted [run_tool netlist $json [file join $scratch rule_cells]]
    set checked [run_tool check-ratios $json]
    set deck [slurp [file join $scratch rule_cells opamp_core.spice]]
    list [dict get $sized code] [dict get $netlisted code] [dict get $checked code] \
        [regexp -line {^XM7 out ibias vdd vdd sg13_hv_pmos w=80u l=1u ng=8$} $deck]
} -result {0 0 0 1}

test size-json-figures {the JSON holds the figures and verdicts of the table} -body {
    set json [file join $scratch figures.json]
    size_json $json
    set sizes [::todamp::sizes::read $json]
    list [format %.4g [dict get $sizes figures gbw_mhz]] [format %.4g [dict get $sizes figures slew_vus]] \
        [dict get $sizes met] [dict get $sizes devices M5 id_ua] [dict get $sizes ibias_ua]
} -result {14.47 6.557 {idd true gbw true slew true} 40 10}

# CHECK OF A SIZING
proc sizes_variant {name edits} {
    set json [file join $::scratch base.json]
    if {![file exists $json]} {
        size_json $json
    }
    set text [slurp $json]
    foreach {from to} $edits {
        if {[regexp -all -- "***=$from" $text] != 1} {
            return -code error "sizes variant $name: '$from' is not found once"
        }
        set text [string map [list $from $to] $text]
    }
    set path [file join $::scratch $name.json]
    write $path $text
    return $path
}

proc device_line {name w fingers current} {
    return "\"$name\": \{\"type\": \"pmos\", \"w_um\": $w, \"l_um\": 1, \"fingers\": $fingers, \"id_ua\": $current"
}

test ratios-own-output {check-ratios accepts the sizer's own output} -body {
    set run [run_tool check-ratios [sizes_variant own {}]]
    list [dict get $run code] [llength [split [dict get $run stdout] \n]]
} -result {0 5}

test ratios-swapped-mirror {M5 and M7 exchanged are refused, naming the condition and both sides} -body {
    set path [sizes_variant swapped [list [device_line M5 40 4 40] [device_line M5 80 8 40] \
        [device_line M7 80 8 80] [device_line M7 40 4 80]]]
    set run [run_tool check-ratios $path]
    list [dict get $run code] \
        [regexp {tail mirror +\(W/L\)5/\(W/L\)8 = 8, I5/I8 = 4 } [dict get $run stderr]] \
        [regexp {output mirror +\(W/L\)7/\(W/L\)8 = 4, I7/I8 = 8 } [dict get $run stderr]]
} -result {1 1 1}

# (W/L)5/(W/L)8 = 4 is set against I5/I8, and their quotient may differ from 1 by at most 1 %:
# 4/4.04 is -0.99 %, 4/4.041 is -1.01 %, 4/3.961 is +0.98 % and 4/3.96 is +1.01 %.
foreach {name current code} {
    tail-inside-above 40.4 0   tail-past-above 40.41 1
    tail-inside-below 39.61 0  tail-past-below 39.6 1
} {
    test ratios-$name "a tail current of $current uA against (W/L)5/(W/L)8 = 4 gives status $code" -body {
        dict get [run_tool check-ratios [sizes_variant $name \
            [list [device_line M5 40 4 40] [device_line M5 40 4 $current]]]] code
    } -result $code
}

proc nmos_line {name w fingers} {
    return "\"$name\": \{\"type\": \"nmos\", \"w_um\": $w, \"l_um\": 1, \"fingers\": $fingers,"
}

# The offset condition is 4, with (W/L)6/(W/L)4 on the left and 2 (W/L)7/(W/L)5 on the right.
test ratios-offset-left-high {(W/L)6 above the offset condition is refused} -body {
    set path [sizes_variant left_high [list [nmos_line M6 32 4] [nmos_line M6 34 4]]]
    set run [run_tool check-ratios $path]
    list [dict get $run code] [regexp {systematic offset +\(W/L\)6/\(W/L\)4 = 4.25, 2 \(W/L\)7/\(W/L\)5 = 4 } [dict get $run stderr]]
} -result {1 1}

test ratios-offset-right-high {2 (W/L)7/(W/L)5 above (W/L)6/(W/L)4 is refused} -body {
    set path [sizes_variant right_high [list [nmos_line M6 32 4] [nmos_line M6 30 3]]]
    set run [run_tool check-ratios $path]
    list [dict get $run code] [regexp {systematic offset +\(W/L\)6/\(W/L\)4 = 3.75, 2 \(W/L\)7/\(W/L\)5 = 4 } [dict get $run stderr]]
} -result {1 1}

test ratios-pair-unequal {an input pair of unequal W/L is refused in both orders} -body {
    set codes {}
    foreach {name width} {wide_m2 18 narrow_m2 14} {
        set path [sizes_variant $name [list [device_line M2 16 2 20] [device_line M2 $width 2 20]]]
        set run [run_tool check-ratios $path]
        lappend codes [dict get $run code] [regexp {input pair +\(W/L\)2 = } [dict get $run stderr]]
    }
    set codes
} -result {1 1 1 1}

test ratios-missing-current {a sizes file without the currents is refused} -body {
    set path [sizes_variant no_current [list {, "id_ua": 80, "vov_v": 0.1826} ""]]
    set run [run_tool check-ratios $path]
    list [dict get $run code] [string match "*devices.M7.id_ua is missing*" [dict get $run stderr]]
} -result {1 1}

test ratios-garbled {a truncated sizes file is refused} -body {
    set path [file join $scratch truncated.json]
    set text [slurp [sizes_variant whole {}]]
    write $path [string range $text 0 [expr {[string length $text] / 2}]]
    set run [run_tool check-ratios $path]
    list [dict get $run code] [string match "*$path*" [dict get $run stderr]]
} -result {1 1}

test ratios-committed {check-ratios accepts the committed sizes of opamp_core} -body {
    dict get [run_tool check-ratios [file join $root design opamp_sizes.json]] code
} -result 0

# COMMAND LINE
test size-help {help lists size and check-ratios} -body {
    set stdout [dict get [run_tool help] stdout]
    list [regexp -line {^  size SPEC} $stdout] [regexp -line {^  check-ratios SIZES} $stdout]
} -result {1 1}

test size-no-spec {size without a specification is refused} -body {
    set run [run_tool size]
    list [dict get $run code] [lindex [split [dict get $run stderr] \n] 0]
} -result {1 {todampsizer: size takes SPEC [--json FILE]}}

file delete -force $scratch
cleanupTests
