namespace eval ::todamp::corners {
    # key: required, kind
    variable keys {
        name    {1 text}
        process {1 text}
        vdd     {1 number}
        temp    {1 number}
        res     {0 text}
        cap     {0 text}
        hbt     {0 text}
    }
    variable processes {tt ss ff sf fs}
    variable passives {typ wcs bcs}
    variable root ""                 ;# the project's root, else the working folder
}

proc ::todamp::corners::fail {message} {
    return -code error -errorcode {TODAMP CORNERS} "corners: $message"
}

# The kit and the [[corner]] tables of a limits file or a sign-off configuration, with the
# files that it includes. Only those lines are read, and every line of a corner must be one of
# its keys with a plain string or number. Included paths are taken from the project's root,
# as signoff takes them.
proc ::todamp::corners::read {path {root ""}} {
    if {$root eq ""} {
        set root [expr {$::todamp::corners::root eq "" ? [pwd] : $::todamp::corners::root}]
    }
    set read [gather $path $root {}]
    set corners [dict get $read corners]
    if {![llength $corners]} {
        fail "$path holds no \[\[corner\]\], nor does any file that it includes"
    }
    set names {}
    foreach corner $corners {
        set name [dict get $corner name]
        if {$name in $names} {
            fail "$path: corner $name is given twice among the files that it includes"
        }
        lappend names $name
    }
    if {[dict get $read kit] eq ""} {
        fail "$path names no kit, nor does any file that it includes"
    }
    return $read
}

proc ::todamp::corners::gather {path root chain} {
    variable keys
    set normalized [file normalize $path]
    if {$normalized in $chain} {
        fail "$path includes itself through [join [lmap item $chain {file tail $item}] { and }]"
    }
    lappend chain $normalized
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    set corners {}
    set current {}
    set kit ""
    set includes {}
    set inside 0
    set top 1
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [regsub {^([^"#]*("[^"]*"[^"#]*)*)#.*$} $line {\1}]]
        if {$line eq ""} {
            continue
        }
        if {$top && [regexp {^kit\s*=\s*(.*)$} $line -> value]} {
            if {![regexp {^"([A-Za-z0-9_.-]+)"$} $value -> kit]} {
                fail "$path line $number: kit must be a quoted name, not $value"
            }
            continue
        }
        if {$top && [regexp {^include\s*=\s*(.*)$} $line -> value]} {
            set includes [included $value "$path line $number"]
            continue
        }
        if {[string match {\[*} $line]} {
            set top 0
            if {$inside} {
                lappend corners [finish $current $path]
            }
            set inside [expr {$line eq {[[corner]]}}]
            set current [dict create line $number]
            continue
        }
        if {!$inside} {
            continue
        }
        if {![regexp {^([A-Za-z_]+)\s*=\s*(.+)$} $line -> key value]} {
            fail "$path line $number: cannot read '$line' in a corner"
        }
        if {![dict exists $keys $key]} {
            fail "$path line $number: '$key' is not a key of a corner that this tool reads"
        }
        if {[dict exists $current $key]} {
            fail "$path line $number: $key is given twice in one corner"
        }
        set kind [lindex [dict get $keys $key] 1]
        if {$kind eq "text"} {
            if {![regexp {^"([A-Za-z0-9_]+)"$} $value -> value]} {
                fail "$path line $number: $key must be a quoted name, not $value"
            }
        } elseif {![string is double -strict $value]} {
            fail "$path line $number: $key must be a number, not $value"
        }
        dict set current $key $value
    }
    if {$inside} {
        lappend corners [finish $current $path]
    }

    # INCLUDED FILES
    # Their corners come first, as the included file's rows do.
    set own $corners
    set corners {}
    foreach include $includes {
        set read [gather [file join $root $include] $root $chain]
        lappend corners {*}[dict get $read corners]
        set other [dict get $read kit]
        if {$other ne "" && $kit ne "" && $other ne $kit} {
            fail "$path names kit $kit and its include $include names $other"
        }
        if {$kit eq ""} {
            set kit $other
        }
    }
    return [dict create kit $kit corners [concat $corners $own]]
}

# A top-level include: one quoted path or a list of them on one line
proc ::todamp::corners::included {value where} {
    set path {"([^"$\\]+)"}
    if {[regexp "^$path\$" $value -> one]} {
        return [list $one]
    }
    if {![regexp {^\[(.*)\]$} $value -> inner]} {
        fail "$where: include must be a quoted path or a list of them, not $value"
    }
    set paths {}
    foreach item [split $inner ,] {
        set item [string trim $item]
        if {$item eq ""} {
            continue
        }
        if {![regexp "^$path\$" $item -> one]} {
            fail "$where: include must be a quoted path or a list of them, not $value"
        }
        lappend paths $one
    }
    return $paths
}

proc ::todamp::corners::finish {corner path} {
    variable keys
    variable processes
    variable passives
    set where "$path, the corner from line [dict get $corner line]"
    foreach {key about} $keys {
        if {[lindex $about 0] && ![dict exists $corner $key]} {
            fail "$where has no $key"
        }
    }
    if {[dict get $corner process] ni $processes} {
        fail "$where: process [dict get $corner process] is not one of $processes"
    }
    foreach key {res cap} {
        if {![dict exists $corner $key]} {
            dict set corner $key typ
        }
        if {[dict get $corner $key] ni $passives} {
            fail "$where: $key [dict get $corner $key] is not one of $passives"
        }
    }
    dict unset corner line
    return $corner
}

proc ::todamp::corners::find {corners name} {
    foreach corner $corners {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    fail "no corner '$name' in the specification (it has [join [lmap corner $corners {dict get $corner name}] {, }])"
}

# Sections of the kit's corner libraries that a corner loads
proc ::todamp::corners::sections {corner} {
    return [list cornerMOShv.lib mos_[dict get $corner process] \
        cornerRES.lib res_[dict get $corner res] cornerCAP.lib cap_[dict get $corner cap]]
}
