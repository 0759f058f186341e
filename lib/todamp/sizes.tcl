namespace eval ::todamp::sizes {
    variable count_max 1000          ;# fingers, units, series devices and segments
    variable devices {
        M1 pmos  M2 pmos  M3 nmos  M4 nmos
        M5 pmos  M6 nmos  M7 pmos  M8 pmos
    }
    variable keys {
        {} {written_by ibias_ua devices cc rz figures met held reference clamp}
        reference {devices rb rv rd cy ce}
        reference_device {type w_um l_um fingers units series}
        resistor {w_um l_um segments}
        device {type w_um l_um fingers id_ua vov_v}
        cc {w_um l_um}
        rz {w_um l_um segments}
    }
}

proc ::todamp::sizes::fail {message} {
    return -code error -errorcode {TODAMP SIZES} "sizes: $message"
}

# The JSON kind of the value at path, from the reader's table of kinds
proc ::todamp::sizes::kind {kinds path} {
    if {![dict exists $kinds $path]} {
        return ""
    }
    return [dict get $kinds $path]
}

# A part given as anything but an object is named with its JSON kind, because a list in its
# place would otherwise read as a missing key.
proc ::todamp::sizes::object {kinds path} {
    set kind [kind $kinds $path]
    if {$kind ni {"" object}} {
        set shown [dict get {string "a string" number "a number" array "an array"
            true true false false null null} $kind]
        fail "[join $path .] must be an object, not $shown"
    }
}

proc ::todamp::sizes::number {sizes kinds path kind} {
    set key [join $path .]
    if {![dict exists $sizes {*}$path]} {
        fail "$key is missing"
    }
    set token [dict get $sizes {*}$path]
    if {[kind $kinds $path] ne "number"} {
        fail "$key is not a number: '$token'"
    }
    if {[catch {expr {double($token)}} value] || $value > 1e12} {
        fail "$key is out of range: $token"
    }
    if {$value <= 0} {
        fail "$key must be positive: $token"
    }
    if {$kind eq "count" && ![regexp {^[1-9][0-9]*$} $token]} {
        fail "$key must be a whole number: $token"
    }
    if {$kind eq "count" && $value > $::todamp::sizes::count_max} {
        fail "$key of $token is more than $::todamp::sizes::count_max"
    }
    return $value
}

# SIZES ON THE 10 NM GRID
proc ::todamp::sizes::grid {value_um} {
    return [expr {round($value_um * 100) / 100.0}]
}

proc ::todamp::sizes::grid_floor {value_um} {
    return [expr {floor($value_um * 100 + 1e-6) / 100.0}]
}

# Finger widths off the 10 nm grid make the kit's PCells drop their contacts.
proc ::todamp::sizes::on_grid {key value} {
    set steps [expr {$value / 0.01}]
    if {round($steps) < 1 || abs($steps - round($steps)) > 1e-6} {
        fail "$key is not on the 10 nm grid: $value"
    }
}

proc ::todamp::sizes::known_keys {dict allowed where} {
    foreach key [dict keys $dict] {
        if {$key ni $allowed} {
            fail "$where$key is not a key of the sizes file"
        }
    }
}

# Every device that the netlist step would write is held to the kit's ranges too.
proc ::todamp::sizes::read {path} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    fconfigure $channel -encoding utf-8
    set text [::read $channel]
    close $channel
    if {[catch {::todamp::json::parse $text} parsed]} {
        fail "$path is not one valid JSON object: $parsed"
    }
    lassign $parsed sizes kinds
    if {[kind $kinds {}] ne "object"} {
        fail "$path does not hold a JSON object"
    }
    if {[catch {
        validate $sizes $kinds
        foreach record [::todamp::netlist::records $sizes] {
            foreach device [dict get $record devices] {
                dict with device {}
                ::todamp::kit::check_device $name $model $w_nm $l_nm \
                    [expr {[dict exists $device fingers] ? $fingers : 1}]
            }
        }
    } message options]} {
        if {[lrange [dict get $options -errorcode] 0 1] ni {{TODAMP SIZES} {TODAMP KIT}}} {
            return -options $options $message
        }
        fail "$path: [regsub {^(sizes|kit): } $message {}]"
    }
    return $sizes
}

proc ::todamp::sizes::validate {sizes kinds} {
    variable devices
    variable keys
    known_keys $sizes [dict get $keys {}] ""
    number $sizes $kinds ibias_ua value
    if {![dict exists $sizes devices]} {
        fail "devices is missing"
    }
    object $kinds devices
    foreach {name type} $devices {
        if {![dict exists $sizes devices $name]} {
            fail "devices.$name is missing"
        }
        object $kinds [list devices $name]
        known_keys [dict get $sizes devices $name] [dict get $keys device] devices.$name.
        if {![dict exists $sizes devices $name type]} {
            fail "devices.$name.type is missing"
        }
        set given [dict get $sizes devices $name type]
        if {$given ne $type} {
            fail "devices.$name.type must be $type, not '$given'"
        }
        set width [number $sizes $kinds [list devices $name w_um] value]
        set length [number $sizes $kinds [list devices $name l_um] value]
        set fingers [number $sizes $kinds [list devices $name fingers] count]
        on_grid devices.$name.l_um $length
        on_grid "devices.$name finger width (w_um/fingers)" [expr {$width / $fingers}]
        foreach key {id_ua vov_v} {
            if {[dict exists $sizes devices $name $key]} {
                number $sizes $kinds [list devices $name $key] value
            }
        }
    }
    foreach name [dict keys [dict get $sizes devices]] {
        if {![dict exists $devices $name]} {
            fail "devices.$name is not a device of opamp_core"
        }
    }
    foreach part {cc rz} {
        object $kinds $part
        foreach key {w_um l_um} {
            on_grid $part.$key [number $sizes $kinds [list $part $key] value]
        }
        known_keys [dict get $sizes $part] [dict get $keys $part] $part.
    }
    number $sizes $kinds {rz segments} count

    # REFERENCE AND CLAMP
    # A sizes file of the amplifier alone has neither, and the netlist step then writes opamp_core only.
    if {![dict exists $sizes reference] && ![dict exists $sizes clamp]} {
        validate_figures $sizes $kinds
        return
    }
    foreach part {reference clamp} {
        if {![dict exists $sizes $part]} {
            fail "$part is missing"
        }
    }
    object $kinds reference
    object $kinds clamp
    set reference [dict get $sizes reference]
    known_keys $reference [dict get $keys reference] reference.
    if {![dict exists $reference devices]} {
        fail "reference.devices is missing"
    }
    object $kinds {reference devices}
    dict for {name entry} $::todamp::netlist::reference_nets {
        set path [list reference devices $name]
        if {![dict exists $sizes {*}$path]} {
            fail "reference.devices.$name is missing"
        }
        object $kinds $path
        known_keys [dict get $sizes {*}$path] [dict get $keys reference_device] reference.devices.$name.
        set type [lindex $entry 4]
        if {![dict exists $sizes {*}$path type] || [dict get $sizes {*}$path type] ne $type} {
            fail "reference.devices.$name.type must be $type"
        }
        set width [number $sizes $kinds [concat $path w_um] value]
        set length [number $sizes $kinds [concat $path l_um] value]
        set fingers [number $sizes $kinds [concat $path fingers] count]
        on_grid reference.devices.$name.l_um $length
        on_grid "reference.devices.$name finger width (w_um/fingers)" [expr {$width / $fingers}]
        foreach key {units series} {
            if {[dict exists $sizes {*}$path $key]} {
                number $sizes $kinds [concat $path $key] count
            }
        }
        if {[dict exists $sizes {*}$path units] && [dict exists $sizes {*}$path series]} {
            fail "reference.devices.$name has both units and series"
        }
    }
    foreach name [dict keys [dict get $reference devices]] {
        if {![dict exists $::todamp::netlist::reference_nets $name]} {
            fail "reference.devices.$name is not a device of opamp_bias"
        }
    }
    foreach part {rb rv rd} {
        if {![dict exists $reference $part]} {
            fail "reference.$part is missing"
        }
        object $kinds [list reference $part]
        known_keys [dict get $reference $part] [dict get $keys resistor] reference.$part.
        foreach key {w_um l_um} {
            on_grid reference.$part.$key [number $sizes $kinds [list reference $part $key] value]
        }
        number $sizes $kinds [list reference $part segments] count
    }
    foreach part {cy ce} {
        object $kinds [list reference $part]
        foreach key {w_um l_um} {
            on_grid reference.$part.$key [number $sizes $kinds [list reference $part $key] value]
        }
    }
    known_keys [dict get $sizes clamp] {w_um l_um fingers} clamp.
    set width [number $sizes $kinds {clamp w_um} value]
    on_grid clamp.l_um [number $sizes $kinds {clamp l_um} value]
    on_grid "clamp finger width (w_um/fingers)" [expr {$width / [number $sizes $kinds {clamp fingers} count]}]

    validate_figures $sizes $kinds
}

# Figures and verdicts that the sizer writes beside the sizes
proc ::todamp::sizes::validate_figures {sizes kinds} {
    foreach part {figures met held} {
        if {[dict exists $sizes $part] && [kind $kinds $part] ne "object"} {
            fail "$part must be an object"
        }
    }
    if {[dict exists $sizes figures]} {
        foreach key [dict keys [dict get $sizes figures]] {
            number $sizes $kinds [list figures $key] value
        }
    }
    foreach part {met held} {
        if {[dict exists $sizes $part]} {
            foreach key [dict keys [dict get $sizes $part]] {
                if {[kind $kinds [list $part $key]] ni {true false}} {
                    fail "$part.$key must be true or false"
                }
            }
        }
    }
}
