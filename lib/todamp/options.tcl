namespace eval ::todamp::options {}

# OPTION PAIRS
# Options of a tool given as name and value, each name one of the defaults and no value empty.
# Returns the defaults with the given values in place, or raises an error for a misuse.
proc ::todamp::options::pairs {arguments defaults} {
    if {[llength $arguments] % 2} {
        return -code error -errorcode {TODAMP OPTIONS} "options come in pairs"
    }
    set options $defaults
    foreach {option value} $arguments {
        if {![dict exists $defaults $option] || $value eq ""} {
            return -code error -errorcode {TODAMP OPTIONS} "unknown option or empty value: '$option'"
        }
        dict set options $option $value
    }
    return $options
}
