package require json

namespace eval ::todamp::sizes {
    variable devices {
        M1 pmos  M2 pmos  M3 nmos  M4 nmos
        M5 pmos  M6 nmos  M7 pmos  M8 pmos
    }
    variable keys {
        {} {written_by ibias_ua devices cc rz figures met reference clamp}
        reference {devices rb rv rd cy ce}
        reference_device {type w_um l_um fingers units}
        resistor {w_um l_um segments}
        device {type w_um l_um fingers id_ua vov_v}
        cc {w_um l_um}
        rz {w_um l_um segments}
    }
}

proc ::todamp::sizes::fail {message} {
    return -code error -errorcode {TODAMP SIZES} "sizes: $message"
}

# The text of the value at path, as written in the file. json2dict drops the JSON types,
# so a quoted "010" would otherwise reach expr and be read as octal 8. Object names
# (M1 to M8, cc, rz) are unique in a sizes file, so the innermost one is searched alone.
proc ::todamp::sizes::token {text path} {
    set scope $text
    if {[llength $path] > 1} {
        set parent [lindex $path end-1]
        if {![regexp "\"$parent\"\\s*:\\s*\\{(\[^{}\]*)\\}" $text -> scope]} {
            return ""
        }
    }
    set pattern "\"[lindex $path end]\"\\s*:\\s*(\"\[^\"\]*\"|\[^,\\s\}\]*)"
    if {![regexp $pattern $scope -> token]} {
        return ""
    }
    return $token
}

proc ::todamp::sizes::number {sizes text path kind} {
    set key [join $path .]
    if {![dict exists $sizes {*}$path]} {
        fail "$key is missing"
    }
    set token [token $text $path]
    if {![regexp {^-?(0|[1-9][0-9]*)(\.[0-9]+)?([eE][-+]?[0-9]+)?$} $token]} {
        fail "$key is not a number: '[dict get $sizes {*}$path]'"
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

proc ::todamp::sizes::read {path} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    if {[catch {::json::many-json2dict $text} values] || [llength $values] != 1} {
        fail "$path is not one valid JSON object"
    }
    set sizes [lindex $values 0]
    if {![string match "\{*" [string trim $text]] || [catch {dict size $sizes}]} {
        fail "$path does not hold a JSON object"
    }
    if {[catch {validate $sizes $text} message options]} {
        if {[dict get $options -errorcode] ne {TODAMP SIZES}} {
            return -options $options $message
        }
        fail "$path: [string range $message [string length "sizes: "] end]"
    }
    return $sizes
}

proc ::todamp::sizes::validate {sizes text} {
    variable devices
    variable keys
    known_keys $sizes [dict get $keys {}] ""
    number $sizes $text ibias_ua value
    if {![dict exists $sizes devices]} {
        fail "devices is missing"
    }
    foreach {name type} $devices {
        if {![dict exists $sizes devices $name]} {
            fail "devices.$name is missing"
        }
        known_keys [dict get $sizes devices $name] [dict get $keys device] devices.$name.
        if {![dict exists $sizes devices $name type]} {
            fail "devices.$name.type is missing"
        }
        set given [dict get $sizes devices $name type]
        if {$given ne $type} {
            fail "devices.$name.type must be $type, not '$given'"
        }
        set width [number $sizes $text [list devices $name w_um] value]
        set length [number $sizes $text [list devices $name l_um] value]
        set fingers [number $sizes $text [list devices $name fingers] count]
        on_grid devices.$name.l_um $length
        on_grid "devices.$name finger width (w_um/fingers)" [expr {$width / $fingers}]
        foreach key {id_ua vov_v} {
            if {[dict exists $sizes devices $name $key]} {
                number $sizes $text [list devices $name $key] value
            }
        }
    }
    foreach name [dict keys [dict get $sizes devices]] {
        if {![dict exists $devices $name]} {
            fail "devices.$name is not a device of opamp_core"
        }
    }
    foreach part {cc rz} {
        foreach key {w_um l_um} {
            on_grid $part.$key [number $sizes $text [list $part $key] value]
        }
        known_keys [dict get $sizes $part] [dict get $keys $part] $part.
    }
    number $sizes $text {rz segments} count

    # REFERENCE AND CLAMP
    foreach part {reference clamp} {
        if {![dict exists $sizes $part]} {
            fail "$part is missing"
        }
    }
    set reference [dict get $sizes reference]
    known_keys $reference [dict get $keys reference] reference.
    if {![dict exists $reference devices]} {
        fail "reference.devices is missing"
    }
    dict for {name entry} $::todamp::netlist::reference_nets {
        set path [list reference devices $name]
        if {![dict exists $sizes {*}$path]} {
            fail "reference.devices.$name is missing"
        }
        known_keys [dict get $sizes {*}$path] [dict get $keys reference_device] reference.devices.$name.
        set type [lindex $entry 4]
        if {![dict exists $sizes {*}$path type] || [dict get $sizes {*}$path type] ne $type} {
            fail "reference.devices.$name.type must be $type"
        }
        set width [number $sizes $text [concat $path w_um] value]
        set length [number $sizes $text [concat $path l_um] value]
        set fingers [number $sizes $text [concat $path fingers] count]
        on_grid reference.devices.$name.l_um $length
        on_grid "reference.devices.$name finger width (w_um/fingers)" [expr {$width / $fingers}]
        if {[dict exists $sizes {*}$path units]} {
            number $sizes $text [concat $path units] count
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
        known_keys [dict get $reference $part] [dict get $keys resistor] reference.$part.
        foreach key {w_um l_um} {
            on_grid reference.$part.$key [number $sizes $text [list reference $part $key] value]
        }
        number $sizes $text [list reference $part segments] count
    }
    foreach part {cy ce} {
        foreach key {w_um l_um} {
            on_grid reference.$part.$key [number $sizes $text [list reference $part $key] value]
        }
    }
    known_keys [dict get $sizes clamp] {w_um l_um fingers} clamp.
    set width [number $sizes $text {clamp w_um} value]
    on_grid clamp.l_um [number $sizes $text {clamp l_um} value]
    on_grid "clamp finger width (w_um/fingers)" [expr {$width / [number $sizes $text {clamp fingers} count]}]

    # Figures and verdicts that the sizer writes beside the sizes
    foreach part {figures met} {
        if {[dict exists $sizes $part] && ![string match "\{*" [token $text $part]]} {
            fail "$part must be an object"
        }
    }
    if {[dict exists $sizes figures]} {
        foreach key [dict keys [dict get $sizes figures]] {
            number $sizes $text [list figures $key] value
        }
    }
    if {[dict exists $sizes met]} {
        foreach key [dict keys [dict get $sizes met]] {
            if {[token $text [list met $key]] ni {true false}} {
                fail "met.$key must be true or false"
            }
        }
    }
    return
}
