namespace eval ::todamp::json {
    variable space {\A[ \t\r\n]*}
    variable number_pattern {\A-?(?:0|[1-9][0-9]*)(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?}
    variable string_pattern {\A"((?:[^"\\\x00-\x1f]|\\["\\/bfnrt]|\\u[0-9a-fA-F]{4})*)"}
}

proc ::todamp::json::fail {message} {
    return -code error -errorcode {TODAMP JSON} $message
}

# A strict reader of one JSON value. Objects become dicts and arrays lists, as tcllib's
# json2dict gives them, and kinds maps the path of every value (its keys and indices as a
# list) to string, number, true, false, null, object or array. A key given twice in one
# object is refused, where json2dict would keep the last. A leading byte-order mark is
# skipped, as RFC 8259 allows.
proc ::todamp::json::parse {text} {
    variable space
    set index [expr {[string index $text 0] eq "\uFEFF" ? 1 : 0}]
    set kinds {}
    set value [value $text index {} kinds 0]
    regexp -start $index -indices $space $text found
    if {[lindex $found 1] + 1 != [string length $text]} {
        fail "text follows the JSON value at [where $text [expr {[lindex $found 1] + 1}]]"
    }
    return [list $value $kinds]
}

proc ::todamp::json::read {path} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    fconfigure $channel -encoding utf-8
    set text [::read $channel]
    close $channel
    if {[catch {parse $text} result]} {
        fail "$path: $result"
    }
    return [lindex $result 0]
}

proc ::todamp::json::where {text index} {
    set before [string range $text 0 [expr {$index - 1}]]
    return "line [expr {[regexp -all \n $before] + 1}]"
}

# Nesting is bounded, so a file of brackets alone cannot exhaust the stack.
proc ::todamp::json::value {text indexName path kindsName depth} {
    variable space
    variable number_pattern
    variable string_pattern
    upvar 1 $indexName index $kindsName kinds
    if {$depth > 64} {
        fail "JSON nested more than 64 deep at [where $text $index]"
    }
    regexp -start $index -indices $space $text found
    set index [expr {[lindex $found 1] + 1}]
    set first [string index $text $index]
    switch -- $first {
        "\{" {
            dict set kinds $path object
            incr index
            set result {}
            if {[next_is $text index "\}"]} {
                return $result
            }
            while {$index < [string length $text]} {
                regexp -start $index -indices $space $text found
                set index [expr {[lindex $found 1] + 1}]
                if {![regexp -start $index -indices $string_pattern $text whole inner]} {
                    fail "expected a quoted key at [where $text $index]"
                }
                set key [unescape [string range $text {*}$inner]]
                if {[dict exists $result $key]} {
                    fail "key \"$key\" is given twice in one object at [where $text $index]"
                }
                set index [expr {[lindex $whole 1] + 1}]
                if {![next_is $text index :]} {
                    fail "expected ':' after \"$key\" at [where $text $index]"
                }
                dict set result $key [value $text index [concat $path [list $key]] kinds [expr {$depth + 1}]]
                if {[next_is $text index ,]} {
                    continue
                }
                if {[next_is $text index "\}"]} {
                    return $result
                }
                fail "expected ',' or '\}' at [where $text $index]"
            }
            fail "the JSON ends inside an object"
        }
        "\[" {
            dict set kinds $path array
            incr index
            set result {}
            if {[next_is $text index "\]"]} {
                return $result
            }
            while {$index < [string length $text]} {
                lappend result [value $text index [concat $path [list [llength $result]]] kinds \
                    [expr {$depth + 1}]]
                if {[next_is $text index ,]} {
                    continue
                }
                if {[next_is $text index "\]"]} {
                    return $result
                }
                fail "expected ',' or '\]' at [where $text $index]"
            }
            fail "the JSON ends inside an array"
        }
        "\"" {
            if {![regexp -start $index -indices $string_pattern $text whole inner]} {
                fail "a string is not closed or holds a bad escape at [where $text $index]"
            }
            set index [expr {[lindex $whole 1] + 1}]
            dict set kinds $path string
            return [unescape [string range $text {*}$inner]]
        }
        default {
            foreach word {true false null} {
                if {[string equal -length [string length $word] $word [string range $text $index end]]} {
                    incr index [string length $word]
                    dict set kinds $path $word
                    return $word
                }
            }
            if {![regexp -start $index -indices $number_pattern $text whole]} {
                if {$index >= [string length $text]} {
                    fail "the JSON ends where a value was expected"
                }
                if {$first eq "\uFEFF"} {
                    fail "a byte-order mark stands where a value was expected at [where $text $index]"
                }
                fail "expected a value at [where $text $index]"
            }
            set index [expr {[lindex $whole 1] + 1}]
            dict set kinds $path number
            return [string range $text {*}$whole]
        }
    }
}

proc ::todamp::json::next_is {text indexName character} {
    variable space
    upvar 1 $indexName index
    regexp -start $index -indices $space $text found
    set at [expr {[lindex $found 1] + 1}]
    if {[string index $text $at] eq $character} {
        set index [expr {$at + 1}]
        return 1
    }
    return 0
}

proc ::todamp::json::unescape {text} {
    if {[string first \\ $text] < 0} {
        return $text
    }
    set result ""
    set at 0
    foreach {whole code} [regexp -all -inline -indices {\\(["\\/bfnrt]|u[0-9a-fA-F]{4})} $text] {
        append result [string range $text $at [expr {[lindex $whole 0] - 1}]]
        set escape [string range $text {*}$code]
        if {[string length $escape] == 5} {
            append result [format %c [scan [string range $escape 1 end] %x]]
        } else {
            append result [string map {b \b f \f n \n r \r t \t} $escape]
        }
        set at [expr {[lindex $whole 1] + 1}]
    }
    return $result[string range $text $at end]
}
