source [file join [file dirname [file normalize [info script]]] common.tcl]
package require todamp

set scratch [scratch_folder tables]
set limits [file join $root signoff opamp.limits.toml]
set cache [file join $scratch cache]

proc tables {args} {
    return [run_tool tables --cache $::cache {*}$args]
}

proc lookup {args} {
    return [run_tool lookup {*}$args --cache $::cache]
}

# name = value lines of a look-up
proc printed {stdout} {
    set values {}
    foreach {line name value} [regexp -all -inline -line {^(\w+) = (\S+)} $stdout] {
        dict set values $name $value
    }
    return $values
}

proc table_rows {path} {
    return [lsearch -all -inline -not -glob [split [string trim [slurp $path]] \n] "#*"]
}

# Columns of one row of a table: vgs vds vsb id_w ...
proc row_at {path vgs vds} {
    foreach row [table_rows $path] {
        lassign $row row_vgs row_vds row_vsb
        if {abs($row_vgs - $vgs) < 1e-6 && abs($row_vds - $vds) < 1e-6 && $row_vsb == 0} {
            return $row
        }
    }
    return -code error "no row at VGS = $vgs, VDS = $vds in $path"
}

# DIRECT OPERATING POINT
# A device of width w at VDS = 1.65 V, its gate swept in steps of 0.5 mV, read where it
# carries the current id. The deck loads the corner by itself, not through the tables.
proc direct {device w_um id} {
    set folder [file join $::scratch direct_$device]
    file mkdir $folder
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    set sign [expr {$device eq "pmos" ? -1 : 1}]
    set instance "@n.xm.nsg13_hv_$device"
    write [file join $folder direct.sp] [join [list \
        "direct operating points of sg13_hv_$device" \
        ".lib cornerMOShv.lib mos_tt" ".temp 27" \
        "vd d 0 [expr {$sign * 1.65}]" "vg g 0 0" \
        "xm d g 0 0 sg13_hv_$device w=${w_um}u l=1u ng=1" \
        ".control" "set num_threads=1" "set wr_singlescale" "option numdgt=7" \
        "save $instance\[ids\] $instance\[gm\]" \
        "dc vg [expr {$sign * 0.3}] [expr {$sign * 1.2}] [expr {$sign * 0.0005}]" \
        "wrdata direct.dat $instance\[ids\] $instance\[gm\]" ".endc" ".end"] \n]\n
    set here [pwd]
    cd $folder
    set status [catch {exec env PDK=ihp-sg13g2 ngspice -b direct.sp 2>@1} log]
    cd $here
    if {$status || [regexp -nocase {error} $log]} {
        return -code error "direct operating points of $device failed: $log"
    }
    set previous {}
    foreach line [split [string trim [slurp [file join $folder direct.dat]]] \n] {
        lassign [lmap value [regexp -all -inline {\S+} $line] {expr {abs($value)}}] vgs ids gm
        if {[llength $previous] && [lindex $previous 1] < $id && $ids >= $id} {
            lassign $previous vgs_before ids_before gm_before
            set fraction [expr {($id - $ids_before) / ($ids - $ids_before)}]
            return [list [expr {$vgs_before + $fraction * ($vgs - $vgs_before)}] \
                [expr {($gm_before + $fraction * ($gm - $gm_before)) / $id}]]
        }
        set previous [list $vgs $ids $gm]
    }
    return -code error "the current of $device never reaches $id between 0.3 V and 1.2 V"
}

foreach device {nmos pmos} {
    test tables-direct-$device "the look-up of $device at gm/ID = 15, L = 1 um, tt agrees with a direct operating point" -body {
        set run [lookup $device tt L=1u gm_id=15 id=5u]
        set values [printed [dict get $run stdout]]
        if {[dict get $run code] || ![dict exists $values vgs] || ![regexp {^[0-9.]+} [dict get $values w] w]} {
            return "look-up failed: $run"
        }
        lassign [direct $device $w 5e-6] vgs gm_id
        puts [format "tables-direct-%s: look-up VGS %.4f V, direct %.4f V; direct gm/ID %.3f at W = %s um" \
            $device [dict get $values vgs] $vgs $gm_id $w]
        list [expr {abs($vgs - [dict get $values vgs]) <= 0.005}] [expr {abs($gm_id / 15.0 - 1) <= 0.02}]
    } -result {1 1}
}

# CORNERS
test tables-corner-sense {ID/W at VGS = 0.8 V is lower at ss_cold than at tt and at ff_hot, for both devices} -body {
    set run [tables --device nmos,pmos --corner ss_cold,tt,ff_hot --length 1 --step 0.05]
    set found {}
    foreach model {sg13_hv_nmos sg13_hv_pmos} {
        set currents {}
        foreach corner {ss_cold tt ff_hot} {
            lappend currents [lindex [row_at [file join $cache ${model}_${corner}_l1.tbl] 0.8 1.65] 3]
        }
        lassign $currents slow typical fast
        lappend found [expr {$slow < $typical && $typical < $fast}]
    }
    list [dict get $run code] $found
} -result {0 {1 1}}

test tables-corner-sections {a corner's table names the kit sections that the corner sets} -body {
    lsearch -inline [split [slurp [file join $cache sg13_hv_nmos_ss_cold_l1.tbl]] \n] "# corner *"
} -result {# corner ss_cold cornerMOShv.lib mos_ss cornerRES.lib res_wcs cornerCAP.lib cap_wcs temp -40 vdd 3.0}

# ENVIRONMENT
test tables-pdk-environment {a sweep with PDK=sky130A in the environment gives the same table} -body {
    set saved $env(PDK)
    set tables {}
    foreach kit {sky130A ihp-sg13g2} {
        set env(PDK) $kit
        set folder [file join $scratch pdk_$kit]
        run_tool tables --cache $folder --device pmos --corner tt --length 2 --step 0.05
        lappend tables [slurp [file join $folder sg13_hv_pmos_tt_l2.tbl]]
    }
    set env(PDK) $saved
    expr {[lindex $tables 0] eq [lindex $tables 1]}
} -result 1

# REFUSALS BEFORE ANY RUN
proc limits_variant {name from to} {
    set text [slurp $::limits]
    if {[string first $from $text] < 0} {
        return -code error "limits variant $name: '$from' not found"
    }
    set path [file join $::scratch $name.toml]
    write $path [string map [list $from $to] $text]
    return $path
}

# Exit status, whether stderr names the message, and whether any run started
proc refused {run message folder} {
    list [dict get $run code] [string match "*$message*" [dict get $run stderr]] \
        [llength [glob -nocomplain -directory $folder *]]
}

test tables-refuse-nokit {a kit that is not on this machine is refused before any run} -body {
    set folder [file join $scratch nokit_cache]
    refused [run_tool tables --cache $folder --limits [limits_variant nokit {kit = "ihp-sg13g2"} {kit = "nokit"}]] \
        "kit nokit is not on this machine" $folder
} -result {1 1 0}

test tables-refuse-device {an unknown device is refused before any run} -body {
    set folder [file join $scratch device_cache]
    refused [run_tool tables --cache $folder --device nmos,jfet] "unknown device 'jfet'" $folder
} -result {1 1 0}

test tables-refuse-corner {a corner that the specification does not hold is refused before any run} -body {
    set folder [file join $scratch corner_cache]
    refused [run_tool tables --cache $folder --corner tt,hot] "no corner 'hot' in the specification" $folder
} -result {1 1 0}

test tables-refuse-length {a length below the kit's least is refused before any run} -body {
    set folder [file join $scratch length_cache]
    refused [run_tool tables --cache $folder --device nmos --corner tt --length 0.4] \
        "length 0.4 um of nmos lies outside 0.45 um to 4 um" $folder
} -result {1 1 0}

test tables-refuse-step {a step that does not divide the supply is refused before any run} -body {
    set folder [file join $scratch step_cache]
    refused [run_tool tables --cache $folder --device nmos --corner tt --length 1 --step 0.07] \
        "does not divide" $folder
} -result {1 1 0}

# LOOK-UP OUTSIDE THE TABLE
foreach {name arguments message} {
    above  {nmos tt L=1u gm_id=40}         "gm/ID of 40 lies above the greatest of the table"
    below  {nmos tt L=1u gm_id=0.1}        "gm/ID of 0.1 lies below the least of the table"
    long   {nmos tt L=5u gm_id=10}         "L of 5 um lies outside the tables of nmos"
    drain  {nmos tt L=1u gm_id=10 vds=3}   "VDS of 3 V lies outside the table"
    device {jfet tt L=1u gm_id=10}         "unknown device 'jfet'"
    corner {nmos hot L=1u gm_id=10}        "no corner 'hot' in the specification"
} {
    test tables-lookup-$name "a look-up outside the tables is refused ($arguments)" -body {
        set run [lookup {*}$arguments]
        list [dict get $run code] [string match "*$message*" [dict get $run stderr]] [dict get $run stdout]
    } -result {1 1 {}}
}

test tables-lookup-words {a look-up without gm_id is refused with the usage} -body {
    set run [lookup nmos tt L=1u vds=1]
    list [dict get $run code] [string match "*lookup needs gm_id=*usage:*" [dict get $run stderr]]
} -result {1 1}

test tables-lookup-between {a length between two tables lies between their widths} -body {
    set widths {}
    foreach length {0.7u 0.85u 1u} {
        lappend widths [dict get [printed [dict get [lookup nmos tt L=$length gm_id=12] stdout]] id_w]
    }
    lassign $widths short middle long
    expr {($short - $middle) * ($middle - $long) > 0}
} -result 1

# CACHE
test tables-cache-truncated {a truncated table is refused, named and swept again} -body {
    set path [file join $cache sg13_hv_nmos_tt_l1.tbl]
    set whole [slurp $path]
    write $path [string range $whole 0 [expr {[string length $whole] / 2}]]
    set run [tables --device nmos --corner tt --length 1]
    list [dict get $run code] [string match "*$path*swept again*" [dict get $run stdout]] \
        [expr {[slurp $path] eq $whole}]
} -result {0 1 1}

test tables-cache-checksum {a table whose header names another model checksum is swept again} -body {
    set path [file join $cache sg13_hv_nmos_tt_l1.tbl]
    set whole [slurp $path]
    regsub -line {^# model psp103.osdi \S+$} $whole "# model psp103.osdi 00000000000000000000000000000000" other
    write $path $other
    set run [tables --device nmos --corner tt --length 1]
    list [expr {$other ne $whole}] [dict get $run code] \
        [string match "*header line '# model psp103.osdi 0000*swept again*" [dict get $run stdout]] \
        [expr {[slurp $path] eq $whole}]
} -result {1 0 1 1}

test tables-cache-garbled-row {a row that is not numbers is refused and swept again} -body {
    set path [file join $cache sg13_hv_nmos_tt_l1.tbl]
    set whole [slurp $path]
    regsub {\n0\.5000 0\.3000 0\.0000 \S+} $whole "\n0.5000 0.3000 0.0000 garbled" other
    write $path $other
    set run [tables --device nmos --corner tt --length 1]
    list [expr {$other ne $whole}] [string match "*cannot be read*swept again*" [dict get $run stdout]] \
        [expr {[slurp $path] eq $whole}]
} -result {1 1 1}

test tables-cache-kept {a table that reads is not swept again} -body {
    set run [tables --device nmos --corner tt --length 1]
    dict get $run stdout
} -result {tables: 0 ngspice runs}

# PEAK OF GM/ID
# Synthetic curves of (vgs vds vsb id_w gm_id ...) with the peak early and late
proc synthetic {values} {
    set rows {}
    set vgs 0
    foreach gm_id $values {
        lappend rows [list $vgs 1.65 0 1.0 $gm_id 100 0.3 1e-9 1e9]
        set vgs [expr {$vgs + 0.1}]
    }
    return $rows
}

test tables-peak-early {a target below an early peak is found on the falling side} -body {
    format %.3f [lindex [::todamp::tables::at_gm_id [synthetic {20 24 18 12 6}] 15 test] 0]
} -result 0.250

test tables-peak-late {a target below a late peak is found on the falling side, not on the rising one} -body {
    format %.3f [lindex [::todamp::tables::at_gm_id [synthetic {10 15 20 26 8}] 15 test] 0]
} -result 0.361

test tables-peak-above {a target above the peak is refused} -body {
    catch {::todamp::tables::at_gm_id [synthetic {10 15 20 26 8}] 27 test} message
    string match "*lies above the greatest of the table, 26.00 at VGS = 0.30 V*" $message
} -result 1

# SPECIFICATION CORNERS
foreach {name from to message} {
    garbled   {vdd = 3.0}        {vdd = three}       "vdd must be a number, not three"
    process   {process = "ss"}   {process = "xx"}    "process xx is not one of"
    unknown   {temp = -40}       {temp = -40\nseed = 4} "'seed' is not a key of a corner"
    missing   {vdd = 3.6}        {}                  "has no vdd"
} {
    test tables-limits-$name "a corner of the specification that cannot be read is refused ($name)" -body {
        set path [limits_variant limits_$name $from [string map {\\n \n} $to]]
        set run [run_tool tables --cache [file join $scratch limits_$name] --limits $path]
        list [dict get $run code] [string match "*$message*" [dict get $run stderr]]
    } -result {1 1}
}

file delete -force $scratch
cleanupTests
