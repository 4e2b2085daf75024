# ------------------------------------------------------------------------------
# testmode_run.test   tests of the test-mode drive levelling
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts lib testing.tcl]

proc gain_file {name text} {
    set path [file join [testing::folder $name] gain.dat]
    testing::write $path $text
    return $path
}

proc gains {path} {
    lassign [testing::run_script testmode_run.tcl [list gains $path]] status output message
    if {$status != 0} {
        return "status $status: $message"
    }
    return [testing::figures $output]
}

# ------------------------------------------------------------------------------
# Known gains
# ------------------------------------------------------------------------------

test level-1.1 {gains of a core at 6.0 and 5.82} -body {
    testing::misses [gains [gain_file known "0.0833333 0.5 0.1666667 0.97\n"]] {
        gain_low  6.0 0.001
        gain_high 5.82 0.001
    }
} -result ""

# Low and high are kept apart, so a gain of 10 at the low level and 5 at the
# high level comes out in that order.
test level-1.2 {low and high kept in order} -body {
    testing::misses [gains [gain_file order "0.1 1.0 0.1 0.5\n"]] {
        gain_low  10.0 0.001
        gain_high 5.0 0.001
    }
} -result ""

test level-1.3 {high gain above low gain} -body {
    testing::misses [gains [gain_file reverse "0.1 0.5 0.1 1.0\n"]] {
        gain_low  5.0 0.001
        gain_high 10.0 0.001
    }
} -result ""

# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

test level-2.1 {missing file} -body {
    testing::refusal testmode_run.tcl [list gains [file join [testing::folder none] gain.dat]] {gain.dat is missing}
} -result refused

test level-2.2 {three values} -body {
    testing::refusal testmode_run.tcl [list gains [gain_file three "0.1 0.5 0.1\n"]] {expected the low and high EMF and swing}
} -result refused

test level-2.3 {a word in place of a swing} -body {
    testing::refusal testmode_run.tcl [list gains [gain_file word "0.1 0.5 0.1 nan\n"]] {not a number}
} -result refused

test level-2.4 {no output swing} -body {
    testing::refusal testmode_run.tcl [list gains [gain_file dead "0.1 0.001 0.1 0.002\n"]] {not amplifying}
} -result refused

test level-2.5 {negative EMF} -body {
    testing::refusal testmode_run.tcl [list gains [gain_file negative "-0.1 0.5 0.1 1.0\n"]] {not positive}
} -result refused

test level-2.6 {outside a sign-off run} -body {
    testing::refusal testmode_run.tcl [list benches/testmode.sp] {SIGNOFF_HEADER is not set} {SIGNOFF_HEADER ""}
} -result refused

testing::cleanup
cleanupTests
