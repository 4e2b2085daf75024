# ------------------------------------------------------------------------------
# complex.tcl   complex numbers as {re im} lists
# ------------------------------------------------------------------------------

namespace eval complex {}

proc complex::add {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar + $br}] [expr {$ai + $bi}]]
}

proc complex::sub {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar - $br}] [expr {$ai - $bi}]]
}

proc complex::mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc complex::scale {a factor} {
    lassign $a ar ai
    return [list [expr {$ar * $factor}] [expr {$ai * $factor}]]
}

proc complex::conj {a} {
    lassign $a ar ai
    return [list $ar [expr {-$ai}]]
}

proc complex::abs {a} {
    lassign $a ar ai
    return [expr {hypot($ar, $ai)}]
}

# Magnitudes under 1e-15, which only an ideal network gives, read -300 dB
# rather than failing in the logarithm.
proc complex::db {a} {
    return [expr {20.0 * log10(max([abs $a], 1e-15))}]
}
