namespace eval ::todamp::numeric {}

# BISECTION
# Where a falling function of x crosses 1, on a log scale between low and high, which must
# bracket the crossing. The function is a command prefix that takes x last.
proc ::todamp::numeric::bisect {function low high what} {
    if {!([{*}$function $low] > 1 && [{*}$function $high] <= 1)} {
        return -code error -errorcode {TODAMP NUMERIC} [format "%s lies outside %g to %g" $what $low $high]
    }
    # 40 halvings of ten decades leave the crossing within 2e-11 of its value.
    for {set step 0} {$step < 40} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[{*}$function $middle] > 1} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {sqrt($low * $high)}]
}
