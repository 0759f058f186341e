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
}

proc ::todamp::corners::fail {message} {
    return -code error -errorcode {TODAMP CORNERS} "corners: $message"
}

# The kit and the [[corner]] tables of a limits file. Only those lines are read, and every
# line of a corner must be one of its keys with a plain string or number.
proc ::todamp::corners::read {path} {
    variable keys
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    set corners {}
    set current {}
    set kit ""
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
    if {![llength $corners]} {
        fail "$path holds no \[\[corner\]\]"
    }
    if {$kit eq ""} {
        fail "$path names no kit"
    }
    return [dict create kit $kit corners $corners]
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
