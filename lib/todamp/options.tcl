namespace eval ::todamp::options {}

proc ::todamp::options::fail {message} {
    return -code error -errorcode {TODAMP OPTIONS} $message
}

# OPTION PAIRS
# Options of a tool given as name and value, each name one of the defaults, given once and
# with a value that is not empty. Returns the defaults with the given values in place, or
# raises an error that names the misused option.
proc ::todamp::options::pairs {arguments defaults} {
    set options $defaults
    set given {}
    for {set index 0} {$index < [llength $arguments]} {incr index 2} {
        set option [lindex $arguments $index]
        if {![dict exists $defaults $option]} {
            fail "unknown option '$option'"
        }
        if {$index + 1 >= [llength $arguments]} {
            fail "$option needs a value"
        }
        set value [lindex $arguments $index+1]
        if {$value eq ""} {
            fail "an empty value is given for $option"
        }
        if {$option in $given} {
            fail "$option is given twice"
        }
        lappend given $option
        dict set options $option $value
    }
    return $options
}

# COUNTS
# A leading zero is refused, because a count such as 010 reads as octal elsewhere.
proc ::todamp::options::whole {name text} {
    if {![regexp {^[1-9][0-9]{0,3}$} $text]} {
        fail "$name must be a whole number from 1 to 9999, not '$text'"
    }
    return $text
}
