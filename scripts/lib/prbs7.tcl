# ------------------------------------------------------------------------------
# prbs7.tcl   PRBS7 pattern, x^7 + x^6 + 1
# ------------------------------------------------------------------------------

namespace eval prbs7 {
    variable rate 28e9
}

# One period of 127 bits from the all-ones state, b(n) = b(n-7) xor b(n-6),
# which is the Fibonacci register with taps 7 and 6.
proc prbs7::pattern {} {
    set bits {1 1 1 1 1 1 1}
    while {[llength $bits] < 127} {
        lappend bits [expr {[lindex $bits end-6] ^ [lindex $bits end-5]}]
    }
    return $bits
}
