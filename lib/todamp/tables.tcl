namespace eval ::todamp::tables {
    variable devices {nmos sg13_hv_nmos pmos sg13_hv_pmos}
    variable kit_devices {nmos nmosHV pmos pmosHV}   ;# names in the kit's PCell technology file
    variable lengths_um {0.5 0.7 1 1.5 2 3 4}        ;# beside the least length of each device
    variable vds_list {0.3 0.6 1.0 1.65 2.4}
    variable vsb_list {0 1.0}
    variable step 0.01
    variable width_um 10
    variable columns {vgs vds vsb id_w gm_id gm_gds gmb_gm cgg_w ft cjd_w}
    variable model_files {
        ngspice/models/cornerMOShv.lib ngspice/models/sg13g2_moshv_mod.lib
        ngspice/models/sg13g2_moshv_parm.lib ngspice/models/cornerRES.lib
        ngspice/models/cornerCAP.lib ngspice/osdi/psp103.osdi ngspice/.spiceinit
    }
    variable void {^\s*(Error|error:|ERROR|Fatal|FATAL)|^Warning from checkvalid|failed!|Timestep too small|aborted|no such command|Undefined parameter|[Nn]o matching instances}
}

proc ::todamp::tables::fail {message} {
    return -code error -errorcode {TODAMP TABLES} "tables: $message"
}

# A look-up past the edge of a table, which a search along a table may step over
proc ::todamp::tables::outside {message} {
    return -code error -errorcode {TODAMP TABLES RANGE} "tables: $message"
}

# KIT
proc ::todamp::tables::kit_folder {kit} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        fail "PDK_ROOT is not set"
    }
    set folder [file join $::env(PDK_ROOT) $kit]
    if {![file isdirectory $folder]} {
        fail "kit $kit is not on this machine: $folder does not exist"
    }
    if {$kit ne $::todamp::kit::name} {
        fail "kit $kit is not $::todamp::kit::name, whose sg13_hv devices todampsizer sizes"
    }
    return $folder
}

proc ::todamp::tables::model {device} {
    variable devices
    if {![dict exists $devices $device]} {
        fail "unknown device '$device' (known: [join [dict keys $devices] {, }])"
    }
    return [dict get $devices $device]
}

# The least drawn length of a device, from the kit's PCell technology file
proc ::todamp::tables::least_length_um {device} {
    variable kit_devices
    return [::todamp::kit::tech_length_um [dict get $kit_devices $device]_minL]
}

# Checks of the kit, the devices and the model files, made before any run starts
proc ::todamp::tables::checksums {folder} {
    variable model_files
    set sums {}
    foreach file $model_files {
        set path [file join $folder libs.tech $file]
        if {![file isfile $path]} {
            fail "the kit has no $path"
        }
        set channel [open $path rb]
        set data [read $channel]
        close $channel
        lappend sums [file tail $file] crc32:[format %08x [zlib crc32 $data]]
    }
    return $sums
}

proc ::todamp::tables::check_device {folder device} {
    set name [model $device]
    set path [file join $folder libs.tech ngspice models sg13g2_moshv_mod.lib]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp -line -nocase "^\\.subckt\\s+$name\\s" $text]} {
        fail "the kit's $path has no subcircuit $name"
    }
}

# PLAN
proc ::todamp::tables::length_text {length_um} {
    return [string trimright [string trimright [format %.3f $length_um] 0] .]
}

proc ::todamp::tables::lengths {folder device} {
    variable lengths_um
    set least [least_length_um $device]
    return [lsort -real -unique [concat $least [lmap length $lengths_um {
        if {$length < $least} continue
        set length
    }]]]
}

proc ::todamp::tables::path {cache device corner length_um} {
    return [file join $cache [format "%s_%s_l%s.tbl" [model $device] [dict get $corner name] \
        [length_text $length_um]]]
}

# The header lines that a table of this device, corner and length must hold
proc ::todamp::tables::header {device corner length_um sums step} {
    variable width_um
    variable vds_list
    variable vsb_list
    variable columns
    set lines [list "# todampsizer table" "# device [model $device]" \
        "# corner [dict get $corner name] [::todamp::corners::sections $corner]\
            temp [dict get $corner temp] vdd [dict get $corner vdd]" \
        "# length_um [length_text $length_um]" "# width_um $width_um" "# vgs_step $step" \
        "# vds $vds_list" "# vsb $vsb_list"]
    foreach {file sum} $sums {
        lappend lines "# model $file $sum"
    }
    lappend lines "# columns $columns"
    return $lines
}

# DECK
proc ::todamp::tables::deck {device corner length_um step} {
    variable width_um
    variable vds_list
    variable vsb_list
    set name [model $device]
    set sign [expr {$device eq "pmos" ? -1 : 1}]
    set vdd [dict get $corner vdd]
    set instance "@n.xm.n$name"
    set vectors [lmap quantity {ids gm gds gmb cgg cjd} {string cat $instance \[ $quantity \]}]
    set lines [list "sweep of $name at [dict get $corner name], L = [length_text $length_um] um"]
    foreach {library section} [::todamp::corners::sections $corner] {
        lappend lines ".lib $library $section"
    }
    lappend lines ".temp [dict get $corner temp]" "vd d 0 0" "vg g 0 0" "vb b 0 0" \
        "xm d g 0 b $name w=${width_um}u l=[length_text $length_um]u ng=1" \
        ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" "option numdgt=7" \
        "save [join $vectors]"
    set index 0
    foreach vsb $vsb_list {
        foreach vds $vds_list {
            lappend lines "alter vb dc = [expr {-$sign * $vsb}]" "alter vd dc = [expr {$sign * $vds}]" \
                "dc vg 0 [expr {$sign * $vdd}] [expr {$sign * $step}]" \
                "wrdata sweep$index.dat [join $vectors]"
            incr index
        }
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# One data file of wrdata: the swept gate voltage and ids, gm, gds, gmb, cgg and the drain
# junction's capacitance cjd, of one finger
proc ::todamp::tables::rows {path vds vsb points} {
    variable width_um
    if {[catch {open $path r} channel]} {
        fail "ngspice wrote no $path"
    }
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set width [expr {$width_um * 1e-6}]
    set rows {}
    foreach line [lrange $lines 1 end] {
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != 7 || [lsearch -not -regexp $values {^[-+0-9.eE]+$}] >= 0} {
            fail "$path: cannot read '$line'"
        }
        lassign [lmap value $values {expr {abs(double($value))}}] vgs ids gm gds gmb cgg cjd
        if {$ids <= 0 || $gm <= 0 || $gds <= 0 || $cgg <= 0 || $cjd <= 0} {
            fail "$path: a zero current, gm, gds, cgg or cjd at VGS = $vgs"
        }
        lappend rows [format "%.4f %.4f %.4f %.7e %.7e %.7e %.7e %.7e %.7e %.7e" $vgs $vds $vsb \
            [expr {$ids / $width}] [expr {$gm / $ids}] [expr {$gm / $gds}] [expr {$gmb / $gm}] \
            [expr {$cgg / $width}] [expr {$gm / (2 * acos(-1) * $cgg)}] [expr {$cjd / $width}]]
    }
    if {[llength $rows] != $points} {
        fail "$path holds [llength $rows] points, not $points"
    }
    return $rows
}

proc ::todamp::tables::points {corner step} {
    return [expr {int(round([dict get $corner vdd] / $step)) + 1}]
}

# CACHE
# A table is used only when its header equals the one expected and every row reads.
# Returns the rows, or raises an error that names the file.
proc ::todamp::tables::load {path expected points} {
    variable columns
    variable vds_list
    variable vsb_list
    if {![file isfile $path]} {
        fail "$path does not exist"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    if {[lindex $lines end] eq ""} {
        set lines [lrange $lines 0 end-1]
    }
    set count [llength $expected]
    if {[lrange $lines 0 $count-1] ne $expected} {
        foreach line [lrange $lines 0 $count-1] wanted $expected {
            if {$line ne $wanted} {
                fail "$path: header line '$line' is not '$wanted'"
            }
        }
    }
    set wanted_rows [expr {$points * [llength $vds_list] * [llength $vsb_list]}]
    if {[lindex $lines end] ne "# rows $wanted_rows"} {
        fail "$path is cut short: its last line is not '# rows $wanted_rows'"
    }
    set rows [lrange $lines $count end-1]
    if {[llength $rows] != $wanted_rows} {
        fail "$path holds [llength $rows] rows, not $wanted_rows"
    }
    # Every row as write_table writes it: the numbers of every column, one space apart
    set value {[-+]?[0-9]+\.[0-9]+(?:e[-+][0-9]+)?}
    set pattern "^${value}(?: ${value}){[expr {[llength $columns] - 1}]}\$"
    set table {}
    set number $count
    foreach row $rows {
        incr number
        if {![regexp $pattern $row]} {
            fail "$path line $number cannot be read: '$row'"
        }
        lappend table [split $row " "]
    }
    return $table
}

proc ::todamp::tables::write_table {path header rows} {
    file mkdir [file dirname $path]
    set channel [open $path.part w]
    puts $channel [join $header \n]
    puts $channel [join $rows \n]
    puts $channel "# rows [llength $rows]"
    close $channel
    file rename -force $path.part $path
}

# SWEEP
# Jobs run as separate ngspice processes, each in a folder of its own, at most workers at once.
proc ::todamp::tables::start {job} {
    variable jobs
    variable logs
    set folder [dict get $job folder]
    file delete -force $folder
    file mkdir $folder
    file copy [file join [dict get $job kit] libs.tech ngspice .spiceinit] $folder
    set channel [open [file join $folder sweep.sp] w]
    puts -nonewline $channel [dict get $job deck]
    close $channel
    set here [pwd]
    cd $folder
    set pipe [open |[list ngspice -b sweep.sp 2>@1] r]
    cd $here
    fconfigure $pipe -blocking 0
    dict set job started [clock milliseconds]
    set jobs($pipe) $job
    set logs($pipe) ""
    fileevent $pipe readable [list ::todamp::tables::read_job $pipe]
}

proc ::todamp::tables::read_job {pipe} {
    variable jobs
    variable logs
    variable progress
    append logs($pipe) [read $pipe]
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    set status [catch {close $pipe} message options]
    set job $jobs($pipe)
    set log $logs($pipe)
    unset jobs($pipe) logs($pipe)
    dict incr progress finished
    set count "[dict get $progress finished] of [dict get $progress planned]"
    if {[catch {finish_job $job $status $options $log} result]} {
        dict lappend progress failures $result
        {*}[dict get $progress report] "tables: $count failed: [file tail [dict get $job path]]"
    } else {
        {*}[dict get $progress report] [format "tables: %s done: %s (%.1f s)" $count \
            [file tail [dict get $job path]] [expr {([clock milliseconds] - [dict get $job started]) / 1000.0}]]
    }
}

proc ::todamp::tables::finish_job {job status options log} {
    variable void
    variable vds_list
    variable vsb_list
    set folder [dict get $job folder]
    set channel [open [file join $folder sweep.log] w]
    puts -nonewline $channel $log
    close $channel
    set name [file tail [dict get $job path]]
    if {$status} {
        set code [dict get $options -errorcode]
        fail "ngspice failed on $name ([lrange $code 0 2]); see [file join $folder sweep.log]"
    }
    if {[regexp -line "^.*($void).*\$" $log problem]} {
        fail "ngspice run of $name is void: $problem"
    }
    set rows {}
    set index 0
    foreach vsb $vsb_list {
        foreach vds $vds_list {
            lappend rows {*}[rows [file join $folder sweep$index.dat] $vds $vsb [dict get $job points]]
            incr index
        }
    }
    write_table [dict get $job path] [dict get $job header] $rows
    file delete -force $folder
}

# Sweeps every table of the plan that the cache lacks. Returns the count of ngspice runs.
proc ::todamp::tables::sweep {limits devices corner_names lengths workers cache {step ""} {report puts}} {
    if {$step eq ""} {
        set step $::todamp::tables::step
    }
    set read [::todamp::corners::read $limits]
    set folder [kit_folder [dict get $read kit]]
    set corners [lmap name $corner_names {::todamp::corners::find [dict get $read corners] $name}]
    foreach corner $corners {
        set steps [expr {[dict get $corner vdd] / $step}]
        if {abs($steps - round($steps)) > 1e-6} {
            fail "a VGS step of $step V does not divide the supply of [dict get $corner vdd] V at [dict get $corner name]"
        }
    }
    foreach device $devices {
        model $device
        check_device $folder $device
    }
    set sums [checksums $folder]

    # PLAN
    set plan {}
    foreach device $devices {
        set device_lengths [expr {[llength $lengths] ? $lengths : [lengths $folder $device]}]
        set least [least_length_um $device]
        foreach length $device_lengths {
            if {$length < $least - 1e-9 || $length > 4 + 1e-9} {
                fail [format "length %s um of %s lies outside %s um to 4 um" $length $device $least]
            }
            foreach corner $corners {
                set path [path $cache $device $corner $length]
                set header [header $device $corner $length $sums $step]
                set points [points $corner $step]
                if {[file exists $path]} {
                    if {![catch {load $path $header $points} message]} {
                        continue
                    }
                    {*}$report "tables: [string range $message 8 end], so it is swept again"
                }
                lappend plan [dict create path $path header $header points $points kit $folder \
                    folder [file join $cache run [file rootname [file tail $path]]] \
                    deck [deck $device $corner $length $step]]
            }
        }
    }

    # RUNS
    variable progress
    set planned [llength $plan]
    set progress [dict create planned $planned finished 0 failures {} report $report]
    set saved [expr {[info exists ::env(PDK)] ? $::env(PDK) : ""}]
    set ::env(PDK) $::todamp::kit::name
    set started 0
    set status [catch {
        while {[dict get $progress finished] < $planned} {
            while {$started - [dict get $progress finished] < $workers && $started < $planned} {
                start [lindex $plan $started]
                incr started
            }
            vwait ::todamp::tables::progress
        }
    } message options]
    if {$saved eq ""} {
        unset -nocomplain ::env(PDK)
    } else {
        set ::env(PDK) $saved
    }
    if {$status} {
        return -options $options $message
    }
    if {[llength [dict get $progress failures]]} {
        fail [join [dict get $progress failures] \n]
    }
    return $planned
}

# LOOK-UP
# Columns of the rows at one VDS and VSB, in VGS order
# The curves of a table at VSB = 0, keyed by each VDS of the sweep, in one pass
proc ::todamp::tables::curves {table} {
    variable vds_list
    set keys {}
    foreach vds $vds_list {
        dict set keys [format %.4f $vds] $vds
        dict set found $vds {}
    }
    foreach row $table {
        lassign $row - vds vsb
        if {abs($vsb) < 1e-6 && [dict exists $keys $vds]} {
            dict lappend found [dict get $keys $vds] $row
        }
    }
    return $found
}

proc ::todamp::tables::blend {one other fraction} {
    return [lmap a $one b $other {expr {$a + $fraction * ($b - $a)}}]
}

# The row of a curve where gm/ID equals the target, on the side of the peak towards strong
# inversion, where gm/ID falls as VGS rises. A target above the peak or below the last row
# lies outside the table.
proc ::todamp::tables::at_gm_id {curve gm_id where} {
    set peak 0
    set index 0
    foreach row $curve {
        if {[lindex $row 4] > [lindex $curve $peak 4]} {
            set peak $index
        }
        incr index
    }
    set highest [lindex $curve $peak 4]
    set lowest [lindex $curve end 4]
    if {$gm_id > $highest} {
        outside [format "gm/ID of %g lies above the greatest of the table, %.2f at VGS = %.2f V (%s)" \
            $gm_id $highest [lindex $curve $peak 0] $where]
    }
    if {$gm_id < $lowest} {
        outside [format "gm/ID of %g lies below the least of the table, %.3f at VGS = %.2f V (%s)" \
            $gm_id $lowest [lindex $curve end 0] $where]
    }
    for {set index $peak} {$index < [llength $curve] - 1} {incr index} {
        set upper [lindex $curve $index]
        set lower [lindex $curve $index+1]
        if {[lindex $upper 4] >= $gm_id && [lindex $lower 4] <= $gm_id} {
            set span [expr {double([lindex $upper 4]) - [lindex $lower 4]}]
            set fraction [expr {$span > 0 ? ([lindex $upper 4] - $gm_id) / $span : 0.0}]
            return [blend $upper $lower $fraction]
        }
    }
    outside "gm/ID of $gm_id is not reached on the falling side of the table ($where)"
}

# The row of a curve at the given ID/W, which rises with VGS
proc ::todamp::tables::at_id_w {curve id_w where} {
    if {$id_w < [lindex $curve 0 3] || $id_w > [lindex $curve end 3]} {
        outside [format "ID/W of %.4g uA/um lies outside the table's %.4g to %.4g uA/um (%s)" \
            $id_w [lindex $curve 0 3] [lindex $curve end 3] $where]
    }
    for {set index 0} {$index < [llength $curve] - 1} {incr index} {
        set lower [lindex $curve $index]
        set upper [lindex $curve $index+1]
        if {[lindex $lower 3] <= $id_w && [lindex $upper 3] >= $id_w} {
            set span [expr {double([lindex $upper 3]) - [lindex $lower 3]}]
            set fraction [expr {$span > 0 ? ($id_w - [lindex $lower 3]) / $span : 0.0}]
            return [blend $lower $upper $fraction]
        }
    }
    outside "ID/W of $id_w is not reached on a rising part of the table ($where)"
}

# The row of a curve at the given VGS
proc ::todamp::tables::at_vgs {curve vgs where} {
    if {$vgs < [lindex $curve 0 0] || $vgs > [lindex $curve end 0] + 1e-9} {
        outside [format "VGS of %g V lies outside the table's %g V to %g V (%s)" $vgs \
            [lindex $curve 0 0] [lindex $curve end 0] $where]
    }
    for {set index 0} {$index < [llength $curve] - 1} {incr index} {
        set lower [lindex $curve $index]
        set upper [lindex $curve $index+1]
        if {[lindex $upper 0] >= $vgs - 1e-9} {
            set fraction [expr {(double($vgs) - [lindex $lower 0]) / ([lindex $upper 0] - [lindex $lower 0])}]
            return [blend $lower $upper [expr {min(1.0, max(0.0, $fraction))}]]
        }
    }
    return [lindex $curve end]
}

# One table at the given VDS, linear between the two VDS values that bracket it.
# by is gm_id or id_w.
# curves: VDS -> the rows of that VDS at VSB = 0
proc ::todamp::tables::at_vds {curves vds by value where} {
    variable vds_list
    set least [lindex $vds_list 0]
    set greatest [lindex $vds_list end]
    if {$vds < $least - 1e-9 || $vds > $greatest + 1e-9} {
        outside [format "VDS of %g V lies outside the table's %g V to %g V (%s)" $vds $least $greatest $where]
    }
    for {set index 0} {$index < [llength $vds_list] - 1} {incr index} {
        set low [lindex $vds_list $index]
        set high [lindex $vds_list $index+1]
        if {$vds <= $high + 1e-9} {
            break
        }
    }
    set one [at_$by [dict get $curves $low] $value $where]
    set other [at_$by [dict get $curves $high] $value $where]
    return [blend $one $other [expr {(double($vds) - $low) / ($high - $low)}]]
}

# The interpolated row (vgs vds vsb id_w gm_id gm_gds gmb_gm cgg_w ft) of a device at a
# length and gm/ID, linear in L between the two swept lengths that bracket it. The tables
# must be in the cache already.
proc ::todamp::tables::lookup {limits cache device corner_name length_um gm_id vds {report puts}} {
    return [point $limits $cache $device $corner_name $length_um $vds gm_id $gm_id $report]
}

# The same by gm_id or by id_w. Tables read once are kept for the rest of the run.
proc ::todamp::tables::point {limits cache device corner_name length_um vds by value {report puts}} {
    variable loaded
    variable contexts
    model $device
    set key [list $limits $device $corner_name]
    if {![info exists contexts($key)]} {
        set read [::todamp::corners::read $limits]
        set folder [kit_folder [dict get $read kit]]
        set contexts($key) [list [::todamp::corners::find [dict get $read corners] $corner_name] \
            [checksums $folder] [lengths $folder $device]]
    }
    lassign $contexts($key) corner sums swept
    set step $::todamp::tables::step
    if {$length_um < [lindex $swept 0] - 1e-9 || $length_um > [lindex $swept end] + 1e-9} {
        outside "L of [length_text $length_um] um lies outside the tables of $device, [lindex $swept 0] um to [lindex $swept end] um"
    }
    if {$vds eq ""} {
        set vds [expr {[dict get $corner vdd] / 2.0}]
    }
    set low [lindex $swept 0]
    set high $low
    foreach length $swept {
        if {abs($length - $length_um) < 1e-9} {
            set low $length
            set high $length
            break
        }
        if {$length < $length_um} {
            set low $length
        } else {
            set high $length
            break
        }
    }
    set needed [lsort -unique -real [list $low $high]]
    set rows {}
    foreach length $needed {
        set path [path $cache $device $corner $length]
        if {![info exists loaded($path)]} {
            # A table that loads needs no sweep, which would load it once more to check it.
            set header [header $device $corner $length $sums $step]
            if {[catch {load $path $header [points $corner $step]} table]} {
                sweep $limits [list $device] [list $corner_name] [list $length] 1 $cache "" $report
                set table [load $path $header [points $corner $step]]
            }
            set loaded($path) [curves $table]
        }
        lappend rows [at_vds $loaded($path) $vds $by $value "[model $device] at $corner_name, L = [length_text $length] um"]
    }
    if {[llength $rows] == 1} {
        return [lindex $rows 0]
    }
    return [blend {*}$rows [expr {(double($length_um) - $low) / ($high - $low)}]]
}
