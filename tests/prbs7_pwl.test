# ------------------------------------------------------------------------------
# prbs7_pwl.test   tests of the PRBS7 pattern and its source file
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts lib testing.tcl]
source [file join [file dirname [file normalize [info script]]] .. scripts lib figures.tcl]
source [file join [file dirname [file normalize [info script]]] .. scripts lib prbs7.tcl]

set interval [expr {1.0 / 28e9}]
set source_file [file join $testing::root benches lib prbs7_28g.spice]

# ------------------------------------------------------------------------------
# Pattern
# ------------------------------------------------------------------------------

test prbs7-1.1 {127 bits, 64 of them ones, from the all-ones state} -body {
    set bits [prbs7::pattern]
    list [llength $bits] [tcl::mathop::+ {*}$bits] [lrange $bits 0 7]
} -result {127 64 {1 1 1 1 1 1 1 0}}

# x^7 + x^6 + 1 taken cyclically over the period, wrap included
test prbs7-1.2 {every bit is the xor of the bits 7 and 6 before it} -body {
    set bits [prbs7::pattern]
    set wrong {}
    for {set n 0} {$n < 127} {incr n} {
        if {[lindex $bits $n] != ([lindex $bits [expr {($n - 7) % 127}]] ^ [lindex $bits [expr {($n - 6) % 127}]])} {
            lappend wrong $n
        }
    }
    set wrong
} -result {}

test prbs7-1.3 {no shorter period} -body {
    set bits [prbs7::pattern]
    set repeats {}
    for {set shift 1} {$shift < 127} {incr shift} {
        if {[concat [lrange $bits $shift end] [lrange $bits 0 $shift-1]] eq $bits} {
            lappend repeats $shift
        }
    }
    set repeats
} -result {}

# ------------------------------------------------------------------------------
# Generated file
# ------------------------------------------------------------------------------

test prbs7-2.1 {committed source file matches its generator} -body {
    set folder [testing::folder generated]
    set output [file join $folder prbs7_28g.spice]
    exec [info nameofexecutable] [file join $testing::root scripts prbs7_pwl.tcl] $output
    expr {[testing::read $output] eq [testing::read $source_file]}
} -result 1

test prbs7-2.2 {subcircuit ports p n m} -body {
    regexp -inline -line {^\.subckt .*$} [testing::read $source_file]
} -result {{.subckt prbs7_28g p n m}}

# Value of a column of a uniform record at a time, linearly interpolated.
proc record_at {times values time} {
    set step [expr {([lindex $times end] - [lindex $times 0]) / ([llength $times] - 1)}]
    set position [expr {($time - [lindex $times 0]) / $step}]
    set index [expr {int(floor($position))}]
    set low [lindex $values $index]
    return [expr {$low + ([lindex $values $index+1] - $low) * ($position - $index)}]
}

# Each bit of three periods is sampled 1 ps into its edge, at mid-edge, 1 ps
# after the edge and in the middle. Samples stay 0.5 ps clear of the corners,
# which the linearized record rounds off.
test prbs7-2.3 {levels, edges and repetition in ngspice} -body {
    set folder [testing::folder ngspice]
    file copy $source_file $folder
    testing::ngspice [testing::case_file prbs_source.sp] $folder
    set table [figures::read_table [file join $folder source.dat]]
    set times [figures::column $table time source]
    set p [figures::column $table v(p) source]
    set n [figures::column $table v(n) source]
    set m [figures::column $table v(m) source]
    set bits [prbs7::pattern]
    set misses {}
    for {set k 0} {$k < 3 * 127} {incr k} {
        set level [expr {[lindex $bits [expr {$k % 127}]] ? 0.125 : -0.125}]
        set previous [expr {[lindex $bits [expr {($k - 1) % 127}]] ? 0.125 : -0.125}]
        foreach offset {1e-12 7.5e-12 16e-12 25e-12} {
            set expected [expr {$previous + ($level - $previous) * min($offset / 15e-12, 1.0)}]
            set time [expr {$k * $interval + $offset}]
            set vp [record_at $times $p $time]
            set vn [record_at $times $n $time]
            set vm [record_at $times $m $time]
            set differential [expr {$vp - $vn}]
            if {abs($differential - $expected) > 1e-4 || abs($vp - $vm - $differential / 2) > 1e-4} {
                lappend misses [format "bit %d at +%.1f ps: %.5f V, expected %.5f V" $k [expr {$offset * 1e12}] $differential $expected]
            }
        }
    }
    lrange $misses 0 9
} -result {}

testing::cleanup
cleanupTests
