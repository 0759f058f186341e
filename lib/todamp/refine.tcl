package require csv

namespace eval ::todamp::refine {
    variable margin 0.10
    variable slew_measure 1.05       ;# the 20 % to 80 % measure reads below the current ratio
    # The layout's parasitics took 1.8 to 2.8 deg of phase margin from the schematic's with
    # Cc = 0.84 pF, so the phase margin is sized 3 deg over its target.
    variable pm_guard 3.0
    variable load_gm_id {10.0 12.0}
    # The stretch gain of the specification is held without the margin of the binding rows,
    # with a little for the layout, whose gain lay within 0.1 dB of the schematic's.
    variable stretch_guard_db 0.5
    variable gain_source_um 2.0      ;# length of M5, M7 and M8 that a short gain takes first
    variable gain_per_doubling 10.0  ;# dB of gain for each doubling of the length of M3, M4, M6

    # Rows that refine chases: name, spec name, sense, figure of signoff
    variable rows {
        gain    gain    min gain_db
        gbw     gbw     min gbw_mhz
        pm      pm      min pm_deg
        sr_rise slew    min sr_rise_vus
        sr_fall slew    min sr_fall_vus
        idd     idd_max max idd_ua
    }
    variable benches {ac slew op}    ;# at every corner and over the samples
    # The bias bench holds opamp_bias alone, with no load, and signoff refuses a condition
    # that no deck of the call reads.
    variable unloaded {bias}

    # Role of each device: type, length knob, VDS of its table look-up (vdd2 is VDD/2)
    variable roles {
        M1 {pmos l_pair 1.5}   M2 {pmos l_pair 1.5}
        M3 {nmos l_load 0.75}  M4 {nmos l_load 0.75}
        M5 {pmos l_source 0.6} M6 {nmos l_load vdd2}
        M7 {pmos l_source vdd2} M8 {pmos l_source 0.9}
    }
    variable pair_width_max_um 200.0
}

proc ::todamp::refine::fail {message} {
    return -code error -errorcode {TODAMP REFINE} "refine: $message"
}

# A decimal number; Tcl alone would also take nan and inf
proc ::todamp::refine::number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

# CONTEXT
# The specification, the corners of the sign-off configuration with their passives, and where
# the tables lie. The currents of the reference come from its bench (measure_reference).
proc ::todamp::refine::context {spec config cache} {
    foreach name {gain pm gbw slew cl idd_max vdd bias_floor bias_spread} {
        if {![dict exists $spec $name]} {
            fail "the specification has no $name, which refine chases"
        }
    }
    set read [::todamp::corners::read $config]
    set corners {}
    foreach corner [dict get $read corners] {
        set name [dict get $corner name]
        lassign [::todamp::corners::sections $corner] - - - res - cap
        dict set corners $name [dict create corner $corner vdd [dict get $corner vdd] \
            density [::todamp::kit::parameter cornerCAP.lib $cap cap_carea] \
            sheet [::todamp::kit::parameter cornerRES.lib $res rsh_rppd]]
    }
    if {![dict exists $corners tt]} {
        fail "[file tail $config] has no corner tt, at which the devices are sized"
    }
    return [dict create spec $spec config $config cache $cache corners $corners runs 0]
}

# The corner of the least delivered current, on which the mirror units are sized
proc ::todamp::refine::least {context} {
    set found ""
    dict for {name corner} [dict get $context corners] {
        if {![dict exists $corner bias]} {
            fail "no delivered current of the reference at $name yet"
        }
        if {$found eq "" || [dict get $corner bias] < [dict get $context corners $found bias]} {
            set found $name
        }
    }
    return $found
}

proc ::todamp::refine::point {context device corner length vds by value} {
    if {$vds eq "vdd2"} {
        set vds [expr {[dict get $context corners $corner vdd] / 2.0}]
    }
    return [::todamp::tables::point [dict get $context config] [dict get $context cache] $device \
        $corner $length $vds $by $value {puts stderr}]
}

# SIZING FROM THE KNOBS
# Knobs: n5 and n7 (fingers of the M8 unit in M5 and M7), cc (F), gm_id_pair, gm_id_load,
# gm_id_source, l_pair, l_load, l_source (um) and rz_scale.
proc ::todamp::refine::design {context knobs} {
    variable pair_width_max_um
    dict with knobs {}
    set spec [dict get $context spec]
    set i8 [dict get $context corners [least $context] bias]
    set i8_ua [expr {$i8 * 1e6}]

    # MIRROR UNIT
    # M8 is one unit, in as many fingers as the kit's widest finger asks, and M5 and M7 repeat them.
    set unit_id_w [lindex [point $context pmos tt $l_source 0.9 gm_id $gm_id_source] 3]
    set unit_um [expr {max(0.5, [::todamp::sizes::grid [expr {$i8_ua / $unit_id_w}]])}]
    set unit_fingers [::todamp::drawn::count sg13_hv_pmos $unit_um]
    set unit_um [expr {$unit_fingers * [::todamp::sizes::grid_floor [expr {$unit_um / $unit_fingers}]]}]

    # INPUT PAIR
    set i1_ua [expr {$n5 * $i8_ua / 2.0}]
    set pair_id_w [lindex [point $context pmos tt $l_pair 1.5 gm_id $gm_id_pair] 3]
    set pair_um [expr {min($i1_ua / $pair_id_w, $pair_width_max_um)}]
    set pair_fingers [::todamp::drawn::count sg13_hv_pmos $pair_um 1]
    set pair_finger [::todamp::sizes::grid_floor [expr {$pair_um / $pair_fingers}]]

    # MIRROR LOAD
    set load_id_w [lindex [point $context nmos tt $l_load 0.75 gm_id $gm_id_load] 3]
    set load_um [expr {$i1_ua / $load_id_w}]
    set load_fingers [::todamp::drawn::count sg13_hv_nmos $load_um 1]
    set load_finger [expr {max(0.5, [::todamp::sizes::grid [expr {$load_um / $load_fingers}]])}]

    # SECOND STAGE
    # Equal length and current density in M6 and M4 keep the systematic offset at zero.
    set second_um [expr {$load_fingers * $load_finger * 2.0 * $n7 / $n5}]
    # M6 takes the fingers of M4 where the kit's finger count allows, else the fewest wider ones.
    set second_fingers [expr {max(1, round($second_um / $load_finger))}]
    lassign [dict get [::todamp::kit::limits sg13_hv_nmos] fingers_max] - most
    if {$second_fingers > $most} {
        set second_fingers [::todamp::drawn::count sg13_hv_nmos $second_um]
    }
    set second_finger [::todamp::sizes::grid [expr {$second_um / $second_fingers}]]

    set devices [dict create \
        M1 [list pmos [expr {$pair_fingers * $pair_finger}] $l_pair $pair_fingers $i1_ua] \
        M2 [list pmos [expr {$pair_fingers * $pair_finger}] $l_pair $pair_fingers $i1_ua] \
        M3 [list nmos [expr {$load_fingers * $load_finger}] $l_load $load_fingers $i1_ua] \
        M4 [list nmos [expr {$load_fingers * $load_finger}] $l_load $load_fingers $i1_ua] \
        M5 [list pmos [expr {$n5 * $unit_um}] $l_source [expr {$n5 * $unit_fingers}] [expr {$n5 * $i8_ua}]] \
        M6 [list nmos [expr {$second_fingers * $second_finger}] $l_load $second_fingers [expr {$n7 * $i8_ua}]] \
        M7 [list pmos [expr {$n7 * $unit_um}] $l_source [expr {$n7 * $unit_fingers}] [expr {$n7 * $i8_ua}]] \
        M8 [list pmos $unit_um $l_source $unit_fingers $i8_ua]]
    set sized {}
    dict for {name device} $devices {
        lassign $device type w l fingers current
        dict set sized $name [dict create type $type w_um [::todamp::sizes::grid $w] l_um $l fingers $fingers \
            id_ua [expr {round($current * 1000) / 1000.0}]]
    }

    # PASSIVES AT TT
    set density [dict get $context corners tt density]
    set side [::todamp::sizes::grid [expr {sqrt($cc / $density)}]]
    set cc_nominal [expr {$side * $side * $density}]
    set m6 [dict get $sized M6]
    set gm6 [expr {[lindex [point $context nmos tt $l_load vdd2 id_w \
        [expr {[dict get $m6 id_ua] / [dict get $m6 w_um]}]] 4] * [dict get $m6 id_ua] * 1e-6}]
    set rz [expr {$rz_scale * (1 + [dict get $spec cl] / $cc_nominal) / $gm6}]
    set passives [::todamp::drawn::passives $cc_nominal $rz]
    return [dict create ibias_ua $i8_ua devices $sized cc [dict get $passives cc] rz [dict get $passives rz] \
        cc_f $cc_nominal rz_ohm $rz]
}

# WORST CORNER
# figures: corner -> value. The least for a row with a minimum, the greatest for one with a maximum.
proc ::todamp::refine::worst {figures sense} {
    if {![dict size $figures]} {
        fail "no figures to pick the worst from"
    }
    set found ""
    dict for {where value} $figures {
        if {![number $value]} {
            fail "figure at $where is not a number: '$value'"
        }
        if {$found eq "" || ($sense eq "min" ? $value < $best : $value > $best)} {
            set found $where
            set best $value
        }
    }
    return [list $found $best]
}

# SIGNOFF'S FIGURES
# values.csv of signoff sim: row,where,value,unit,netlist. Every row and place asked
# for must be there with a number. Returns those figures, every value, and the netlist
# of every value, each as row -> place -> entry.
proc ::todamp::refine::read_values {path wanted} {
    lassign [read_report $path] values netlists
    return [list [pick $path $values $wanted] $values $netlists]
}

proc ::todamp::refine::read_report {path} {
    if {![file isfile $path]} {
        fail "signoff wrote no $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        fail "$path does not start with signoff's header: '[lindex $lines 0]'"
    }
    set values {}
    set netlists {}
    foreach line [lrange $lines 1 end] {
        if {[catch {::csv::split $line} fields] || [llength $fields] != 5} {
            fail "$path: cannot read '$line'"
        }
        lassign $fields row where value - netlist
        set where [place $where]
        dict set values $row $where $value
        dict set netlists $row $where $netlist
    }
    return [list $values $netlists]
}

# signoff names a place by its corner, the conditions that --at set and the sample, as in
# "tt cload=3e-11 sample 4". The conditions are refine's own, so a place is kept without them.
proc ::todamp::refine::place {where} {
    return [regsub -all { [A-Za-z_][A-Za-z0-9_]*=\S+} $where ""]
}

# The figures of the rows and places asked for, from the values of one or more reports
proc ::todamp::refine::pick {path values wanted} {
    set found {}
    foreach {row places} $wanted {
        foreach where $places {
            if {![dict exists $values $row $where]} {
                fail "$path holds no figure of $row at $where"
            }
            set value [dict get $values $row $where]
            if {![number $value]} {
                fail "$path: $row at $where is not a number: '$value'"
            }
            dict set found $row $where $value
        }
    }
    return $found
}

# SIZES FILE
# figures and met: the worst simulated figure of each row and its verdict, where known
# held: whether it holds the margin that refine asks
proc ::todamp::refine::json {sizes written_by {reference ""} {figures {}} {met {}} {held {}}} {
    set lines [list "\{" "  \"written_by\": \"$written_by\"," "  \"ibias_ua\": [dict get $sizes ibias_ua],"]
    lappend lines "  \"devices\": \{"
    set entries {}
    dict for {name device} [dict get $sizes devices] {
        dict with device {}
        lappend entries [format {    "%s": {"type": "%s", "w_um": %s, "l_um": %s, "fingers": %d, "id_ua": %s}} \
            $name $type $w_um $l_um $fingers $id_ua]
    }
    lappend lines [join $entries ",\n"] "  \},"
    lappend lines [format {  "cc": {"w_um": %s, "l_um": %s},} [dict get $sizes cc w_um] [dict get $sizes cc l_um]]
    set more [expr {[dict size $figures] || $reference ne ""}]
    lappend lines [format {  "rz": {"w_um": %s, "l_um": %s, "segments": %d}%s} [dict get $sizes rz w_um] \
        [dict get $sizes rz l_um] [dict get $sizes rz segments] [expr {$more ? "," : ""}]]
    if {[dict size $figures]} {
        set shown [lmap {key value} $figures {format {"%s": %s} $key [format %.6g $value]}]
        set verdicts [lmap {key value} $met {format {"%s": %s} $key [expr {$value ? "true" : "false"}]}]
        lappend lines "  \"figures\": \{[join $shown {, }]\},"
        if {[dict size $held]} {
            set kept [lmap {key value} $held {format {"%s": %s} $key [expr {$value ? "true" : "false"}]}]
            lappend lines "  \"met\": \{[join $verdicts {, }]\}," \
                "  \"held\": \{[join $kept {, }]\}[expr {$reference eq "" ? "" : ","}]"
        } else {
            lappend lines "  \"met\": \{[join $verdicts {, }]\}[expr {$reference eq "" ? "" : ","}]"
        }
    }
    if {$reference ne ""} {
        lappend lines [::todamp::reference::json $reference]
    }
    lappend lines "\}"
    return [join $lines \n]\n
}

# REFERENCE
# opamp_bias from a sizes file, or sized from bias_floor and bias_spread. Its copy MD1 of M8
# follows each sizing.
proc ::todamp::refine::take_reference {context {sizes ""}} {
    if {$sizes ne "" && [dict exists $sizes reference]} {
        set reference [dict get $sizes reference]
        dict set reference clamp [dict get $sizes clamp]
    } else {
        set reference [::todamp::reference::size [dict get $context spec] [dict get $context config] \
            [dict get $context cache] {w_um 1 l_um 1}]
    }
    dict set context reference $reference
    return $context
}

proc ::todamp::refine::reference {context sizes} {
    set reference [dict get $context reference]
    set m8 [dict get $sizes devices M8]
    foreach key {w_um l_um fingers} {
        dict set reference devices MD1 $key [dict get $m8 $key]
    }
    return $reference
}

# The bias bench at every corner gives the current delivered to M8 and the reference's own
# supply current. Neither depends on the amplifier, because the bench holds ibias with a source,
# so one run a corner serves every iteration. A first sizing at the current that the reference
# is sized to deliver carries the netlists.
proc ::todamp::refine::measure_reference {context folder workers report} {
    {*}$report [announce $context]
    set provisional [dict create n5 5 n7 27 cc 1.5e-12 l_pair 0.5 l_load 1.0 l_source 1.0 \
        gm_id_pair 15.0 gm_id_load 12.0 gm_id_source 8.0 rz_scale 1.0]
    set planned [expr {[dict get $context spec bias_floor] * (1 + $::todamp::reference::floor_margin)}]
    dict for {name -} [dict get $context corners] {
        dict set context corners $name bias $planned
    }
    set sizes [design $context $provisional]
    set corners [dict keys [dict get $context corners]]
    lassign [simulate $context $sizes $folder $workers {bias} 0 [list bias_least $corners bias_supply $corners]] \
        found - runs
    dict incr context runs $runs
    foreach name $corners {
        set delivered [dict get $found bias_least $name]
        set own [dict get $found bias_supply $name]
        if {$delivered <= 0} {
            fail "the reference delivers no current to M8 at $name ($delivered uA)"
        }
        if {$own <= 0 || $own >= 1e6} {
            fail "the reference's own supply current at $name reads $own uA"
        }
        dict set context corners $name bias [expr {$delivered * 1e-6}]
        dict set context corners $name own [expr {$own * 1e-6}]
        {*}$report [format "reference at %-8s delivers %.4g uA to M8 and draws %.4g uA itself (bias bench)" \
            $name $delivered $own]
    }
    set warning [share $context]
    if {$warning ne ""} {
        {*}$report "refine: warning: $warning"
    }
    set bound [bound $context]
    if {$bound ne ""} {
        fail $bound
    }
    return $context
}

# The corner where the reference and M8 draw the most, and that current in A
proc ::todamp::refine::bias_drawn {context} {
    set found ""
    dict for {name corner} [dict get $context corners] {
        set drawn [expr {[dict get $corner own] + [dict get $corner bias]}]
        if {$found eq "" || $drawn > $most} {
            set found $name
            set most $drawn
        }
    }
    return [list $found $most]
}

# The line that names bias_floor where the reference and M8 take more than half of idd_max
proc ::todamp::refine::share {context} {
    lassign [bias_drawn $context] where
    set corner [dict get $context corners $where]
    return [::todamp::reference::share_warning [dict get $corner own] [dict get $corner bias] \
        [dict get $context spec idd_max]]
}

# BOUND
# Before the amplifier is simulated: the least supply current that any sizing can draw. M7
# carries at least SR CL at the corner of the least delivered current, in whole units of M8,
# and M5 at least one unit. Each unit carries the delivered current of its corner, beside M8
# and the reference's own branches. Returns why the specification cannot be met, or "".
proc ::todamp::refine::bound {context} {
    set spec [dict get $context spec]
    set least [least $context]
    set i8 [dict get $context corners $least bias]
    set output [expr {[dict get $spec slew] * [dict get $spec cl]}]
    set n7 [expr {max(1, int(ceil($output / $i8 - 1e-9)))}]
    set found ""
    dict for {name corner} [dict get $context corners] {
        set drawn [expr {[dict get $corner own] + (2 + $n7) * [dict get $corner bias]}]
        if {$found eq "" || $drawn > $most} {
            set found $name
            set most $drawn
        }
    }
    if {[::todamp::spec::meets $most max [dict get $spec idd_max]]} {
        return ""
    }
    set corner [dict get $context corners $found]
    return [format "the specification cannot be met: M7 needs at least %d units of M8 for SR CL =\
        %.4g uA at %s, where the reference delivers %.4g uA, so at %s the reference's own %.4g uA,\
        M8, one unit of M5 and M7 draw at least %.4g uA, more than idd_max of %.4g uA" \
        $n7 [expr {$output * 1e6}] $least [expr {$i8 * 1e6}] $found [expr {[dict get $corner own] * 1e6}] \
        [expr {$most * 1e6}] [expr {[dict get $spec idd_max] * 1e6}]]
}

# WORK FOLDER
# Every run starts from an empty folder, so that no iteration of an earlier specification is
# left beside the new ones. Only what refine writes there is deleted: a folder that holds
# anything else is refused.
proc ::todamp::refine::prepare_work {folder} {
    if {[file exists $folder] && ![file isdirectory $folder]} {
        fail "the work folder $folder is not a folder"
    }
    set own {}
    set other {}
    foreach entry [glob -nocomplain -tails -directory $folder * .*] {
        if {$entry in {. ..}} {
            continue
        }
        if {[regexp {^(reference|iteration_[0-9]+(_mismatch)?)$} $entry]} {
            lappend own $entry
        } else {
            lappend other $entry
        }
    }
    if {[llength $other]} {
        fail "the work folder $folder holds [join [lsort $other] {, }], which refine did not write;\
            give a new or empty folder"
    }
    foreach entry $own {
        file delete -force [file join $folder $entry]
    }
    file mkdir $folder
}

# CONDITIONS
# Every bench runs at the specification's load and supply, the bias bench at its supply alone.
# A corner's supply is moved by the ratio of the specification's vdd to that of tt, so that it
# keeps its place in the range; at the configuration's own supply it is left to the corner.
proc ::todamp::refine::conditions {context corner {benches {}}} {
    variable unloaded
    set spec [dict get $context spec]
    set at {}
    set loaded [expr {![llength $benches]}]
    foreach bench $benches {
        if {$bench ni $unloaded} {
            set loaded 1
        }
    }
    if {$loaded} {
        lappend at cload=[format %.6g [dict get $spec cl]]
    }
    set ratio [expr {[dict get $spec vdd] / [dict get $context corners tt vdd]}]
    if {abs($ratio - 1) > 1e-9} {
        lappend at vdd=[format %.6g [expr {[dict get $context corners $corner vdd] * $ratio}]]
    }
    return $at
}

# The supply of a corner as refine simulates it, in V
proc ::todamp::refine::supply_at {context corner} {
    set supply [dict get $context corners $corner vdd]
    foreach condition [conditions $context $corner] {
        regexp {^vdd=(.*)$} $condition -> supply
    }
    return $supply
}

# The first line of a run: the load and the supply at every corner
proc ::todamp::refine::announce {context} {
    set supplies [lmap corner [dict keys [dict get $context corners]] {
        format "%s %.4g V" $corner [supply_at $context $corner]
    }]
    return [format "refine: load %.4g pF; supply %s" [expr {[dict get $context spec cl] * 1e12}] \
        [join $supplies ", "]]
}

# SIMULATION
# The benches run on the schematic under signoff sim, with the netlists of this sizing in a
# folder of its own. Corners that share their conditions run in one call. wanted: row ->
# places. Returns the figures of those rows, every figure of the reports, and the count of
# ngspice runs.
proc ::todamp::refine::simulate {context sizes folder workers benches samples wanted} {
    set root [dict get $context root]
    file delete -force $folder
    file mkdir $folder
    set path [file join $folder sizes.json]
    set channel [open $path w]
    puts -nonewline $channel [json $sizes "todampsizer refine" [reference $context $sizes]]
    close $channel
    ::todamp::sizes::read $path
    ::todamp::netlist::write $path [file join $folder cells]
    set cells [file normalize [file join $folder cells]]

    set corners [expr {$samples > 0 ? "tt" : [dict keys [dict get $context corners]]}]
    set groups {}
    foreach corner $corners {
        dict lappend groups [conditions $context $corner $benches] $corner
    }
    set values {}
    set runs 0
    set call 0
    set logs {}
    dict for {at group} $groups {
        set out [file join $folder [expr {[dict size $groups] == 1 ? "signoff" : "signoff_[incr call]"}]]
        set command [list signoff sim [dict get $context config] {*}$benches --schematic -j $workers \
            -D cells=$cells --out $out --samples $samples --corner [join $group ,]]
        foreach condition $at {
            lappend command --at $condition
        }
        set here [pwd]
        cd $root
        # signoff sim exits non-zero when a row is missed, so its figures decide, and a run that
        # gave none of them is the failure.
        set status [catch {exec {*}$command 2>@1} log]
        cd $here
        lappend logs "\$ $command" $log
        set channel [open [file join $folder signoff.log] w]
        puts $channel [join $logs \n]
        close $channel
        if {[regexp -line {^SIGNOFF (ERROR|FAIL).*$} $log problem]} {
            fail "signoff sim: $problem; see [file join $folder signoff.log]"
        }
        set report [file join $out spec values.csv]
        lassign [read_report $report] more
        dict for {row places} $more {
            dict for {where value} $places {
                dict set values $row $where $value
            }
        }
        set counted [llength [glob -nocomplain -types d -directory [file join $out spec] */*]]
        if {$counted == 0} {
            fail "signoff sim left no run folders in [file join $out spec]"
        }
        incr runs $counted
    }
    set found [pick [file join $folder signoff* spec values.csv] $values $wanted]
    return [list $found $values $runs]
}

# The rows of the benches at every corner, or over the samples at tt
proc ::todamp::refine::wanted {context samples} {
    variable rows
    set wanted {}
    foreach {row - - -} $rows {
        if {$samples > 0} {
            set places {}
            for {set sample 1} {$sample <= $samples} {incr sample} {
                lappend places "tt sample $sample"
            }
            lappend wanted ${row}_mc $places
        } else {
            lappend wanted $row [dict keys [dict get $context corners]]
        }
    }
    return $wanted
}

# TARGETS
# A row holds with margin when its worst place reaches the limit moved by the margin. The gain
# holds the stretch gain too, where the specification asks for one.
proc ::todamp::refine::target {context row} {
    variable rows
    variable margin
    variable stretch_guard_db
    set spec [dict get $context spec]
    foreach {name key sense -} $rows {
        if {$name eq $row} {
            set limit [dict get $spec $key]
            switch -- $key {
                slew - gbw {set limit [expr {$limit / 1e6}]}
                idd_max {set limit [expr {$limit * 1e6}]}
            }
            set with_margin [expr {$sense eq "min" ? $limit * (1 + $margin) : $limit * (1 - $margin)}]
            if {$row eq "gain" && [dict exists $spec gain_stretch]} {
                set with_margin [expr {max($with_margin, [dict get $spec gain_stretch] + $stretch_guard_db)}]
            }
            return [list $sense $limit $with_margin]
        }
    }
    fail "no row $row"
}

# Rows short of their targets, as row -> {place value target}
proc ::todamp::refine::short {context found suffix use_margin} {
    variable rows
    set missed {}
    foreach {row - - -} $rows {
        lassign [target $context $row] sense limit with_margin
        set wanted [expr {$use_margin ? $with_margin : $limit}]
        lassign [worst [dict get $found $row$suffix] $sense] where value
        if {![::todamp::spec::meets $value $sense $wanted]} {
            dict set missed $row [list $where $value $wanted]
        }
    }
    return $missed
}

# KNOB CHOICE
# A short rising edge takes units in M5 while I5/Cc is the lower of its two limits, else in M7.
proc ::todamp::refine::rise_knob {internal output} {
    return [expr {$internal < $output ? "n5" : "n7"}]
}

# costs: knob -> {phase margin lost, bandwidth gained}. The knob that loses the least phase
# margin per MHz gained; none where no knob gains.
proc ::todamp::refine::bandwidth_knob {costs} {
    set chosen ""
    dict for {knob cost} $costs {
        lassign $cost lost gained
        if {![number $lost] || ![number $gained]} {
            fail "the cost of $knob is not a pair of numbers: '$cost'"
        }
        if {$gained <= 0} {
            continue
        }
        set per_mhz [expr {$lost / $gained}]
        if {$chosen eq "" || $per_mhz < $least} {
            set chosen $knob
            set least $per_mhz
        }
    }
    return $chosen
}

# What one more unit of M5 and a tenth more gm/ID of the pair each cost at the corner where
# the phase margin binds, from the estimates
proc ::todamp::refine::bandwidth_costs {context knobs corner} {
    set base [estimate $context [design $context $knobs] $corner]
    set trials [dict create n5 [dict replace $knobs n5 [expr {[dict get $knobs n5] + 1}]]]
    set raised [expr {min([dict get $knobs gm_id_pair] * 1.1, [dict get $context pair_peak])}]
    if {$raised > [dict get $knobs gm_id_pair] * 1.001} {
        dict set trials gm_id_pair [dict replace $knobs gm_id_pair $raised]
    }
    set costs {}
    dict for {knob trial} $trials {
        set figures [estimate $context [design $context $trial] $corner]
        dict set costs $knob [list [expr {[dict get $base pm_deg] - [dict get $figures pm_deg]}] \
            [expr {[dict get $figures gbw_mhz] - [dict get $base gbw_mhz]}]]
    }
    return $costs
}

# Units of a source that a row leaves spare: those above what its worst simulated figure
# needs to reach its target with margin, taking the figure in proportion to the units
proc ::todamp::refine::spare {context found units row} {
    lassign [target $context $row] - - wanted
    lassign [worst [dict get $found $row] min] - value
    if {$value <= $wanted} {
        return 0
    }
    return [expr {int(floor($units * (1 - double($wanted) / $value)))}]
}

# The knobs that a step moved, in words
proc ::todamp::refine::changes {before after} {
    set words {}
    foreach {knob text} {
        n5 {M5 %d units} n7 {M7 %d units} gm_id_pair {pair gm/ID %.1f} cc {Cc %.2f pF}
        gm_id_load {M3, M4, M6 at gm/ID %.1f} l_load {L of M3, M4, M6 %.2f um} l_source {L of M5, M7, M8 %.2f um}
    } {
        set value [dict get $after $knob]
        if {$value != [dict get $before $knob]} {
            lappend words [format $text [expr {$knob eq "cc" ? $value * 1e12 : $value}]]
        }
    }
    return [join $words ", "]
}

# STEP
# Moves the knobs against each missed row, in proportion to its shortfall. found holds the
# simulated figures, to find where the phase margin binds.
proc ::todamp::refine::step {context knobs missed found} {
    variable gain_source_um
    variable gain_per_doubling
    set peak [dict get $context pair_peak]
    set bandwidth_short [dict exists $missed gbw]
    set sizes [design $context $knobs]

    # Rows that raise the same source take the greatest of their demands, each from the
    # sizing simulated, so that they do not compound.
    # No source takes more units than the kit's finger count allows.
    set base $knobs
    lassign [dict get [::todamp::kit::limits sg13_hv_pmos] fingers_max] - most
    set most [expr {$most / [dict get $sizes devices M8 fingers]}]
    set raise {{knobs base knob units most} {
        dict set knobs $knob [expr {min($most, max([dict get $knobs $knob], [dict get $base $knob] + 1, $units))}]
        return $knobs
    }}
    dict for {row miss} $missed {
        lassign $miss where value wanted
        set ratio [expr {$value > 0 ? double($wanted) / $value : 2.0}]

        # A miss over the samples is taken at tt, where they run.
        if {![dict exists $context corners $where]} {
            set where tt
        }
        switch -- $row {
            sr_fall {
                set knobs [apply $raise $knobs $base n5 [expr {int(ceil([dict get $base n5] * $ratio * 1.02))}] $most]
            }
            sr_rise {
                set figures [estimate $context $sizes $where]
                set knob [rise_knob [dict get $figures rise_internal_vus] [dict get $figures rise_output_vus]]
                set knobs [apply $raise $knobs $base $knob [expr {int(ceil([dict get $base $knob] * $ratio * 1.02))}] $most]
            }
            gbw {
                lassign [worst [dict get $found pm] min] binding
                set knob [bandwidth_knob [bandwidth_costs $context $base $binding]]
                if {$knob eq "gm_id_pair"} {
                    set raised [expr {min($peak, [dict get $base gm_id_pair] * $ratio * 1.03)}]
                    dict set knobs gm_id_pair $raised
                } elseif {$knob eq "n5"} {
                    set knobs [apply $raise $knobs $base n5 [expr {int(ceil([dict get $base n5] * $ratio * 1.02))}] $most]
                }
            }
            pm {
                # A larger Cc costs bandwidth, so while that is short too the second pole
                # moves out with the current of M6 and M7 instead.
                set factor [expr {1 + 0.03 * ($wanted - $value) + 0.05}]
                if {$bandwidth_short} {
                    set knobs [apply $raise $knobs $base n7 [expr {int(ceil([dict get $base n7] * $factor))}] $most]
                } else {
                    dict set knobs cc [expr {[dict get $knobs cc] * $factor}]
                }
            }
            idd {
                # M7 gives up the units that its rising edge leaves spare, then M5 those that both
                # edges and the bandwidth leave spare, since the tail also sinks the current of Cc.
                set unit [expr {[dict get $context corners $where bias] * 1e6}]
                set needed [expr {max(1, int(ceil(($value - $wanted) / $unit)))}]
                set output [spare $context $found [dict get $base n7] sr_rise]
                set tail [dict get $base n5]
                set tail [expr {min([spare $context $found $tail sr_fall], [spare $context $found $tail sr_rise],
                    [spare $context $found $tail gbw], $tail - 2)}]
                set from_output [expr {min($needed, $output)}]
                set from_tail [expr {max(0, min($needed - $from_output, $tail))}]
                if {$from_output > 0} {
                    dict set knobs n7 [expr {[dict get $base n7] - $from_output}]
                }
                if {$from_tail > 0} {
                    dict set knobs n5 [expr {[dict get $base n5] - $from_tail}]
                }
            }
            gain {
                # The estimates read the gain 2 to 3 dB high, so the step follows the schematic's
                # (doc/probe/gain_knobs.out). Longer sources add about 0.5 dB at no cost in phase
                # margin and come first. M3, M4 and M6 then lengthen by the shortfall, at about
                # 10 dB a doubling, which costs less phase margin per dB than a higher gm/ID of
                # the load.
                set short [expr {$wanted - $value}]
                if {[dict get $base l_source] < $gain_source_um} {
                    dict set knobs l_source $gain_source_um
                    set short [expr {$short - 0.5}]
                }
                if {$short > 0 && [dict get $base l_load] < 4.0} {
                    dict set knobs l_load [::todamp::sizes::grid [expr {min(4.0,
                        [dict get $base l_load] * 2 ** (($short + 0.3) / $gain_per_doubling))}]]
                }
            }
        }
    }
    return [list $knobs [changes $base $knobs]]
}

# START
# Only a look-up past the table's edge is stepped over; any other error stops the search.
proc ::todamp::refine::peak {context device corner length vds} {
    foreach gm_id {30 28 26 25 24 23 22 21 20 19 18 17 16 15 14 13 12} {
        if {![catch {point $context $device $corner $length $vds gm_id $gm_id} message options]} {
            return $gm_id
        }
        if {[dict get $options -errorcode] ne {TODAMP TABLES RANGE}} {
            return -options $options $message
        }
    }
    fail "the $device tables at $corner reach no gm/ID of 12 at L = $length um"
}

# The knobs of the first sizing: lengths and gm/ID by role, currents from the slew floors at
# the least-bias corner, and the smallest Cc whose estimates hold the phase margin and the
# bandwidth with margin at every corner.
proc ::todamp::refine::start {context} {
    variable margin
    variable slew_cpar
    variable slew_measure
    variable rise_share
    variable pm_guard
    variable load_gm_id
    set spec [dict get $context spec]
    set least [least $context]
    set i8 [dict get $context corners $least bias]
    set floor [expr {[dict get $spec slew] * (1 + $margin) * $slew_measure}]
    set stretch [expr {[dict get $context corners $least density] / [dict get $context corners tt density]}]
    dict set context pair_peak [expr {0.9 * [peak $context pmos tt 0.5 1.5]}]
    set wanted [dict create pm_deg [expr {[dict get $spec pm] * (1 + $margin) + $pm_guard}] \
        gbw_mhz [expr {[dict get $spec gbw] * (1 + $margin) / 1e6}] gain_db [lindex [target $context gain] 2]]
    lassign [dict get [::todamp::kit::limits sg13_hv_pmos] fingers_max] key most
    set least_cc [expr {min(0.6e-12, 0.1 * [dict get $spec cl])}]

    # Each gm/ID of the load gives its smallest Cc, and the one of least supply current is taken.
    # A lower gm/ID draws M3, M4 and M6 smaller, which moves the mirror's pole and the
    # first-stage node out and lets Cc shrink, at some cost in gain.
    set chosen ""
    set closest ""
    foreach load $load_gm_id {
        set knobs [dict create l_pair 0.5 l_load 1.0 l_source 1.0 gm_id_load $load gm_id_source 8.0 \
            rz_scale 1.0 gm_id_pair [expr {0.95 * [dict get $context pair_peak]}]]

        # The tail current is the slew floor's, rounded up for bandwidth to at most twice that.
        for {set cc $least_cc} {$cc < 0.5 * [dict get $spec cl]} {set cc [expr {$cc * 1.05}]} {
            dict set knobs cc $cc
            dict set knobs n7 [expr {int(ceil($floor * ([dict get $spec cl] + $rise_share * $cc * $stretch \
                + $slew_cpar) / $i8))}]
            set slew_units [expr {max(1, int(ceil($floor * $cc * $stretch / $i8)))}]
            if {[dict get $knobs n7] > $most || 2 * $slew_units > $most} {
                if {$closest ne ""} {
                    break
                }
                fail [format "the slew rate of %.3g V/us needs %d units of M8 in M7 and up to %d in M5 at\
                    the least bias, more than the kit's %s of %d" [expr {[dict get $spec slew] / 1e6}] \
                    [dict get $knobs n7] [expr {2 * $slew_units}] $key $most]
            }
            set holds 0
            for {set n5 $slew_units} {$n5 <= 2 * $slew_units} {incr n5} {
                dict set knobs n5 $n5
                set sizes [design $context $knobs]
                set holds 1
                set shortfall 0.0
                set supply 0.0
                dict for {corner -} [dict get $context corners] {
                    set figures [estimate $context $sizes $corner]
                    dict for {row target} $wanted {
                        if {[dict get $figures $row] < $target} {
                            set holds 0
                            set shortfall [expr {$shortfall + ($target - [dict get $figures $row]) / $target}]
                        }
                    }
                    set supply [expr {max($supply, [dict get $figures idd_ua])}]
                }
                if {$holds} {
                    break
                }
                if {$closest eq "" || $shortfall < [lindex $closest 1]} {
                    set closest [list $knobs $shortfall]
                }
            }
            if {$holds} {
                if {$chosen eq "" || $supply < [lindex $chosen 1] - 1e-9} {
                    set chosen [list $knobs $supply]
                }
                break
            }
        }
    }
    # Out of reach in the estimates: the simulation starts from the closest and says what misses.
    if {$chosen eq "" && $closest eq ""} {
        fail [format "no Cc from %.3g pF to half the load gives a first sizing" [expr {$least_cc * 1e12}]]
    }
    if {$chosen eq ""} {
        return [list $context [lindex $closest 0]]
    }
    return [list $context [lindex $chosen 0]]
}

# LOOP
# A cell of the table: estimate, simulated figure and place, the place as wide as the longest
# corner's name
proc ::todamp::refine::cell {estimate simulated where width} {
    if {$estimate eq "-"} {
        return [format "%7s %7.4g %-*s" - $simulated $width $where]
    }
    return [format "%7.4g %7.4g %-*s" $estimate $simulated $width $where]
}

proc ::todamp::refine::place_width {context} {
    set width 7
    foreach name [dict keys [dict get $context corners]] {
        set width [expr {max($width, [string length $name])}]
    }
    return $width
}

# Fewer rows missed is better, then the smaller sum of shortfalls
proc ::todamp::refine::better {missed best} {
    set shortfall 0.0
    dict for {row miss} $missed {
        lassign $miss where value wanted
        set shortfall [expr {$shortfall + abs($wanted - $value) / abs($wanted)}]
    }
    set better [expr {$best eq "" || [dict size $missed] < [dict get $best count]
        || ([dict size $missed] == [dict get $best count] && $shortfall < [dict get $best shortfall])}]
    return [list $better $shortfall]
}

# The worst simulated figure of each row, whether it meets the specification's limit and
# whether it holds the margin that refine asks, for the sizes file and the console
proc ::todamp::refine::verdicts {context found suffix} {
    variable rows
    set figures {}
    set met {}
    set held {}
    foreach {row - sense figure} $rows {
        lassign [target $context $row] - limit with_margin
        lassign [worst [dict get $found $row$suffix] $sense] - value
        dict set figures $figure$suffix $value
        dict set met $row$suffix [::todamp::spec::meets $value $sense $limit]
        dict set held $row$suffix [::todamp::spec::meets $value $sense $with_margin]
    }
    return [list $figures $met $held]
}

# One line a row: the worst figure and where, the limit and whether it is met, the target
# with margin and whether it is held
proc ::todamp::refine::verdict_table {context found suffix} {
    variable rows
    set lines [list [format "%-11s %10s %-14s %10s %-4s %10s %s" row worst where limit met target held]]
    foreach {row - sense -} $rows {
        lassign [target $context $row] - limit with_margin
        lassign [worst [dict get $found $row$suffix] $sense] where value
        lappend lines [format "%-11s %10.4g %-14s %10.4g %-4s %10.4g %s" $row$suffix $value $where \
            $limit [expr {[::todamp::spec::meets $value $sense $limit] ? "yes" : "no"}] \
            $with_margin [expr {[::todamp::spec::meets $value $sense $with_margin] ? "yes" : "no"}]]
    }
    return [join $lines \n]
}

# ECONOMY
# A sizing that holds every row gives back what it does not need. Each figure at each corner is
# taken from its simulation and scaled: both slew rates and the bandwidth with the units of M5
# and M7 over Cc, the supply current by the units given up, and the phase margin by the
# estimate, moved by its distance from the simulation at that corner. Cc steps down by 2 %
# while the phase margin holds its target with the guard to spare, and at each Cc M5 and
# M7 keep the fewest units that hold both edges and the bandwidth. The sizing of the least
# supply current, and of those the one of the smallest Cc, is returned, or the knobs as they were.
proc ::todamp::refine::economize {context knobs found} {
    variable pm_guard
    set spec [dict get $context spec]
    set cl [dict get $spec cl]
    set sizes [design $context $knobs]
    set corners [dict keys [dict get $context corners]]
    foreach corner $corners {
        set offset($corner) [expr {[dict get $found pm $corner] \
            - [dict get [estimate $context $sizes $corner] pm_deg]}]
    }
    # The scaled figures carry 3 % for the error of scaling them.
    foreach row {sr_rise sr_fall gbw pm idd} {
        set wanted($row) [lindex [target $context $row] 2]
    }
    foreach row {sr_rise sr_fall gbw} {
        set wanted($row) [expr {$wanted($row) * 1.03}]
    }
    set n5 [dict get $knobs n5]
    set n7 [dict get $knobs n7]
    set cc [dict get $knobs cc]

    set chosen $knobs
    set least ""
    for {set factor 1.0} {$factor >= 0.5} {set factor [expr {$factor - 0.02}]} {
        set trial_cc [expr {$cc * $factor}]
        set trial_n5 ""
        for {set units 2} {$units <= $n5} {incr units} {
            set holds 1
            foreach corner $corners {
                set scale [expr {double($units) / $n5 / $factor}]
                if {[dict get $found sr_fall $corner] * $scale < $wanted(sr_fall)
                        || [dict get $found gbw $corner] * $scale < $wanted(gbw)} {
                    set holds 0
                }
            }
            if {$holds} {
                set trial_n5 $units
                break
            }
        }
        set trial_n7 ""
        for {set units 1} {$trial_n5 ne "" && $units <= $n7} {incr units} {
            set holds 1
            foreach corner $corners {
                set density [expr {[dict get $context corners $corner density] / [dict get $context corners tt density]}]
                set before [tcl::mathfunc::min {*}[rising $n5 $n7 [expr {$cc * $density}] $cl]]
                set after [tcl::mathfunc::min {*}[rising $trial_n5 $units [expr {$trial_cc * $density}] $cl]]
                if {[dict get $found sr_rise $corner] * $after / $before < $wanted(sr_rise)} {
                    set holds 0
                }
            }
            if {$holds} {
                set trial_n7 $units
                break
            }
        }
        if {$trial_n7 eq ""} {
            continue
        }
        set trial [dict replace $knobs n5 $trial_n5 n7 $trial_n7 cc $trial_cc]
        set trial_sizes [design $context $trial]
        set holds 1
        set supply 0.0
        foreach corner $corners {
            if {[dict get [estimate $context $trial_sizes $corner] pm_deg] + $offset($corner) < $wanted(pm) + $pm_guard} {
                set holds 0
            }
            set given [expr {($n5 - $trial_n5 + $n7 - $trial_n7) * [dict get $context corners $corner bias] * 1e6}]
            set supply [expr {max($supply, [dict get $found idd $corner] - $given)}]
        }
        if {!$holds} {
            break
        }
        # Cc falls along the search, so an equal current takes the smaller Cc.
        if {$least eq "" || $supply <= $least + 1e-9} {
            set least [expr {$least eq "" ? $supply : min($least, $supply)}]
            set chosen $trial
        }
    }
    return $chosen
}

# The simulated supply current of a sizing at its worst corner
proc ::todamp::refine::supply {found} {
    return [lindex [worst [dict get $found idd] max] 1]
}

# MISMATCH
# The benches over 30 samples at tt, where every row must hold with its margin as at the
# corners. Returns the rows missed and the figures.
proc ::todamp::refine::samples {context sizes folder workers report} {
    variable rows
    variable benches
    lassign [simulate $context $sizes $folder $workers $benches 30 [wanted $context 30]] found - count
    set missed [short $context $found _mc 1]
    set width [place_width $context]
    set line [format "%-4s %-40s" "" "30 mismatch samples at tt"]
    foreach {row - sense -} $rows {
        lassign [worst [dict get $found ${row}_mc] $sense] where value
        append line " [cell - $value "#[lindex $where end]" $width]"
    }
    return [list $missed $found $count $line]
}

# Iterates until every row holds with margin at every corner, gives back what the rows leave
# spare, and checks the sizing of the least supply current over the samples with the same margin. It stops after the
# count of iterations, when no knob moves, or when a step returns to a sizing already
# simulated. Returns the result with the best sizing and why it stopped.
proc ::todamp::refine::run {context knobs iterations workers report} {
    variable rows
    variable benches
    set best ""
    set passed ""
    set changed "start"
    set width [place_width $context]
    set header [format "%-4s %-40s" it changed]
    foreach {row - - -} $rows {
        append header [format " %*s" [expr {16 + $width}] "$row est/sim where"]
    }
    {*}$report "$header   runs"
    set visited [list $knobs]
    set reason ""
    for {set iteration 1} {$iteration <= $iterations} {incr iteration} {
        set sizes [design $context $knobs]
        set folder [file join [dict get $context work] iteration_$iteration]
        lassign [simulate $context $sizes $folder $workers $benches 0 [wanted $context 0]] found all count
        dict incr context runs $count
        set missed [short $context $found "" 1]

        # ROW OF THE TABLE
        set line [format "%-4d %-40s" $iteration [string range $changed 0 39]]
        foreach {row - sense figure} $rows {
            lassign [worst [dict get $found $row] $sense] where value
            set estimate [dict get [estimate $context $sizes $where] $figure]
            append line " [cell $estimate $value $where $width]"
        }
        {*}$report "$line   [dict get $context runs]"

        lassign [better $missed $best] improved shortfall
        if {$improved} {
            set best [dict create sizes $sizes found $found suffix "" missed $missed count [dict size $missed] \
                shortfall $shortfall iteration $iteration]
        }

        # ECONOMY
        # A sizing that holds is kept when it draws less than the one kept before, and the next
        # gives back what it leaves spare. A step of economy that misses a row ends the search.
        if {![dict size $missed]} {
            if {$passed eq "" || [supply $found] < [supply [dict get $passed found]]} {
                set passed [dict create knobs $knobs sizes $sizes found $found all $all iteration $iteration]
            }
            set proposal [economize $context $knobs $found]
            if {$iteration < $iterations && $proposal ne $knobs && [lsearch -exact $visited $proposal] < 0} {
                set changed "economy: [changes $knobs $proposal]"
                set knobs $proposal
                lappend visited $knobs
                continue
            }
        }
        if {$passed ne ""} {
            set folder [file join [dict get $context work] iteration_[dict get $passed iteration]_mismatch]
            lassign [samples $context [dict get $passed sizes] $folder $workers $report] missed found_mc count line
            dict incr context runs $count
            {*}$report "$line   [dict get $context runs]"
            if {![dict size $missed]} {
                return [dict create sizes [dict get $passed sizes] reached 1 runs [dict get $context runs] \
                    iterations $iteration best [dict get $passed iteration] found [dict get $passed found] \
                    found_mc $found_mc all [dict get $passed all] reason ""]
            }
            dict for {row miss} $missed {
                {*}$report "     [lindex $miss 0] misses $row: [lindex $miss 1], wanted [lindex $miss 2]"
            }
            set best [dict create sizes [dict get $passed sizes] found $found_mc suffix _mc missed $missed \
                count [dict size $missed] shortfall 0.0 iteration [dict get $passed iteration]]
            set knobs [dict get $passed knobs]
            set found [dict get $passed found]
            set passed ""
        }
        if {$iteration == $iterations} {
            set reason "the count of $iterations iterations is spent"
            break
        }
        lassign [step $context $knobs $missed $found] stepped changed
        if {$stepped eq $knobs} {
            set reason "no knob moves against [join [dict keys $missed] {, }]"
            break
        }
        if {[lsearch -exact $visited $stepped] >= 0} {
            set reason "the step returns to a sizing already simulated ($changed)"
            break
        }
        set knobs $stepped
        lappend visited $knobs
    }
    return [dict create sizes [dict get $best sizes] reached 0 runs [dict get $context runs] \
        iterations [expr {min($iteration, $iterations)}] found [dict get $best found] suffix [dict get $best suffix] \
        missed [dict get $best missed] best [dict get $best iteration] reason $reason]
}

# The knobs of a given sizing, read back through the tables at tt
proc ::todamp::refine::knobs_from {context sizes} {
    set devices [dict get $sizes devices]
    set i8 [dict get $devices M8 id_ua]
    set knobs [dict create n5 [expr {round([dict get $devices M5 id_ua] / $i8)}] \
        n7 [expr {round([dict get $devices M7 id_ua] / $i8)}] \
        l_pair [dict get $devices M1 l_um] l_load [dict get $devices M3 l_um] \
        l_source [dict get $devices M8 l_um] rz_scale 1.0 \
        cc [expr {[dict get $sizes cc w_um] * [dict get $sizes cc l_um] * [dict get $context corners tt density]}]]
    foreach {knob name type vds} {gm_id_pair M1 pmos 1.5 gm_id_load M3 nmos 0.75 gm_id_source M8 pmos 0.9} {
        set device [dict get $devices $name]
        dict set knobs $knob [lindex [point $context $type tt [dict get $device l_um] $vds id_w \
            [expr {[dict get $device id_ua] / [dict get $device w_um]}]] 4]
    }
    set placed [design $context $knobs]
    dict set knobs rz_scale [expr {[dict get $sizes rz segments] * [dict get $sizes rz l_um] \
        / ([dict get $placed rz segments] * [dict get $placed rz l_um])}]
    dict set context pair_peak [expr {0.9 * [peak $context pmos tt [dict get $knobs l_pair] 1.5]}]
    return [list $context $knobs]
}

# REPORT
proc ::todamp::refine::describe {sizes} {
    set lines [list [format "%-7s %-5s %12s %8s %13s" device type "W/L (um)" fingers "current (uA)"]]
    dict for {name device} [dict get $sizes devices] {
        dict with device {}
        lappend lines [format "%-7s %-5s %12s %8d %13s" $name $type "$w_um/$l_um" $fingers $id_ua]
    }
    lappend lines [format "Cc cap_cmim %s um square, Rz rppd %d x %s/%s um" [dict get $sizes cc w_um] \
        [dict get $sizes rz segments] [dict get $sizes rz w_um] [dict get $sizes rz l_um]]
    return [join $lines \n]
}
