# ------------------------------------------------------------------------------
# swing_figures.test   tests of the swing reading figures
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts lib testing.tcl]

proc readings_folder {name text} {
    set folder [testing::folder $name]
    testing::write [file join $folder readings.dat] $text
    return $folder
}

proc swing_figures {folder} {
    lassign [testing::run_script swing_figures.tcl [list $folder]] status output message
    if {$status != 0} {
        return "status $status: $message"
    }
    return [testing::figures $output]
}

# ------------------------------------------------------------------------------
# Known errors
# ------------------------------------------------------------------------------

# Code 10 is 0.65645 V, code 20 is 0.96290 V and code 6 is 0.53387 V.
test swing-1.1 {errors of known codes and amplitudes} -body {
    set figures [swing_figures [readings_folder known "1 10 0.6\n2 20 1.07\n3 6 0.5\n"]]
    testing::misses $figures {
        error_low_pct  9.4086 0.001
        error_high_pct 10.0093 0.001
        code_1 10 0
        code_2 20 0
        code_3 6 0
    }
} -result ""

# A swing below the amplitude gives a negative error, whose magnitude counts.
test swing-1.2 {a reading below the amplitude counts by magnitude} -body {
    set figures [swing_figures [readings_folder below "1 0 0.4\n2 31 1.2\n3 0 0.35\n"]]
    testing::misses $figures {
        error_low_pct  12.5 0.001
        error_high_pct 8.3333 0.001
    }
} -result ""

test swing-1.3 {codes written as floating-point numbers} -body {
    set figures [swing_figures [readings_folder float "1 1.600000e+01 0.84\n2.0 2.4e1 1.0\n3 16 0.84\n"]]
    testing::misses $figures {
        code_1 16 0
        code_2 24 0
        error_high_pct 8.5484 0.001
    }
} -result ""

# ------------------------------------------------------------------------------
# Worse low reading first and last
# ------------------------------------------------------------------------------

test swing-2.1 {worse low reading first} -body {
    set figures [swing_figures [readings_folder first "1 4 0.4\n2 20 0.9629\n3 6 0.53387\n"]]
    testing::misses $figures {error_low_pct 18.1452 0.001}
} -result ""

test swing-2.2 {worse low reading last} -body {
    set figures [swing_figures [readings_folder last "1 6 0.53387\n2 20 0.9629\n3 4 0.4\n"]]
    testing::misses $figures {error_low_pct 18.1452 0.001}
} -result ""

test swing-2.3 {high reading kept apart from the low ones} -body {
    set figures [swing_figures [readings_folder apart "1 6 0.53387\n2 4 0.4\n3 6 0.53387\n"]]
    testing::misses $figures {error_low_pct 0.0 0.001 error_high_pct 18.1452 0.001}
} -result ""

# ------------------------------------------------------------------------------
# Drive level
# ------------------------------------------------------------------------------

# 0.485 is 3 % below 0.5 and 1.02 is 2 % above 1.0.
test swing-4.1 {drive error from the first low reading} -body {
    set figures [swing_figures [readings_folder drive_first "1 4 0.485\n2 20 1.02\n3 4 0.5\n"]]
    testing::misses $figures {drive_error_pct 3.0 0.001}
} -result ""

test swing-4.2 {drive error from the high reading} -body {
    set figures [swing_figures [readings_folder drive_high "1 4 0.5\n2 20 0.94\n3 4 0.51\n"]]
    testing::misses $figures {drive_error_pct 6.0 0.001}
} -result ""

test swing-4.3 {drive error from the last low reading} -body {
    set figures [swing_figures [readings_folder drive_last "1 4 0.5\n2 20 1.0\n3 4 0.52\n"]]
    testing::misses $figures {drive_error_pct 4.0 0.001}
} -result ""

# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

test swing-3.1 {missing file} -body {
    testing::refusal swing_figures.tcl [list [testing::folder none]] {readings.dat is missing}
} -result refused

test swing-3.2 {empty file} -body {
    testing::refusal swing_figures.tcl [list [readings_folder empty ""]] {readings.dat is empty}
} -result refused

test swing-3.3 {missing reading} -body {
    testing::refusal swing_figures.tcl [list [readings_folder two "1 10 0.5\n2 20 1.0\n"]] {holds 2 readings, not 3}
} -result refused

test swing-3.4 {code above 31} -body {
    testing::refusal swing_figures.tcl [list [readings_folder high "1 10 0.5\n2 32 1.0\n3 10 0.5\n"]] {code 32.0 is not a whole number}
} -result refused

test swing-3.5 {negative code} -body {
    testing::refusal swing_figures.tcl [list [readings_folder negative "1 -1 0.5\n2 20 1.0\n3 10 0.5\n"]] {code -1.0 is not a whole number}
} -result refused

test swing-3.6 {fractional code} -body {
    testing::refusal swing_figures.tcl [list [readings_folder fraction "1 10.5 0.5\n2 20 1.0\n3 10 0.5\n"]] {code 10.5 is not a whole number}
} -result refused

test swing-3.7 {amplitude not a number} -body {
    testing::refusal swing_figures.tcl [list [readings_folder word "1 10 0.5\n2 20 nan\n3 10 0.5\n"]] {not a number}
} -result refused

test swing-3.8 {readings out of order} -body {
    testing::refusal swing_figures.tcl [list [readings_folder order "2 10 0.5\n1 20 1.0\n3 10 0.5\n"]] {reading 1 was due}
} -result refused

test swing-3.9 {truncated last line} -body {
    testing::refusal swing_figures.tcl [list [readings_folder cut "1 10 0.5\n2 20 1.0\n3 10\n"]] {expected index, code and amplitude}
} -result refused

test swing-3.10 {extra reading} -body {
    testing::refusal swing_figures.tcl [list [readings_folder extra "1 10 0.5\n2 20 1.0\n3 10 0.5\n4 10 0.5\n"]] {reading 4 was due|holds 4 readings}
} -result refused

test swing-3.11 {zero amplitude} -body {
    testing::refusal swing_figures.tcl [list [readings_folder zero "1 10 0.5\n2 20 0\n3 10 0.5\n"]] {amplitude 0.0 Vppd is not positive}
} -result refused

test swing-3.12 {no run folder given or set} -body {
    testing::refusal swing_figures.tcl {} {no run folder} {SIGNOFF_DIR ""}
} -result refused

test swing-3.13 {run folder from SIGNOFF_DIR} -body {
    set folder [readings_folder environment "1 10 0.6\n2 20 1.07\n3 6 0.5\n"]
    lassign [testing::run_script swing_figures.tcl {} [list SIGNOFF_DIR $folder]] status output
    testing::misses [testing::figures $output] {error_high_pct 10.0093 0.001}
} -result ""

testing::cleanup
cleanupTests
