# ------------------------------------------------------------------------------
# seq_bench.test   tests of the sequencer bench command
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts lib testing.tcl]

proc log_file {name text} {
    set path [file join [testing::folder $name] seq_bench.log]
    testing::write $path $text
    return $path
}

proc figures_of {path} {
    lassign [testing::run_script seq_bench.tcl [list figures $path]] status output message
    if {$status != 0} {
        return "status $status: $message"
    }
    return [testing::figures $output]
}

# ------------------------------------------------------------------------------
# Known logs
# ------------------------------------------------------------------------------

test seq_bench-1.1 {figures of a log with failures} -body {
    testing::misses [figures_of [log_file known \
        "FAIL code 4, middle: done 0 in cycle 23 at 2345.0 ns\nfailures = 3\nunknown_outputs = 0\n"]] {
        failures        3 0
        unknown_outputs 0 0
    }
} -result ""

test seq_bench-1.2 {names kept apart in either order} -body {
    testing::misses [figures_of [log_file order "unknown_outputs = 12\nfailures = 0\n"]] {
        failures        0  0
        unknown_outputs 12 0
    }
} -result ""

# ------------------------------------------------------------------------------
# Bad logs
# ------------------------------------------------------------------------------

test seq_bench-2.1 {missing log} -body {
    testing::refusal seq_bench.tcl [list figures [file join [testing::folder none] seq_bench.log]] {is missing}
} -result refused

test seq_bench-2.2 {unknown_outputs missing} -body {
    testing::refusal seq_bench.tcl [list figures [log_file short "failures = 0\n"]] {no unknown_outputs line}
} -result refused

test seq_bench-2.3 {failures printed twice} -body {
    testing::refusal seq_bench.tcl [list figures [log_file twice "failures = 0\nunknown_outputs = 0\nfailures = 2\n"]] \
        {2 failures lines}
} -result refused

test seq_bench-2.4 {count not a whole number} -body {
    testing::refusal seq_bench.tcl [list figures [log_file garbled "failures = 0.5\nunknown_outputs = 0\n"]] \
        {is not a count}
} -result refused

test seq_bench-2.5 {count unknown} -body {
    testing::refusal seq_bench.tcl [list figures [log_file unknown "failures = 0\nunknown_outputs = x\n"]] \
        {is not a count}
} -result refused

test seq_bench-2.6 {no simulator} -body {
    testing::refusal seq_bench.tcl [list [testing::folder no_tool]] {iverilog failed} \
        [list PATH [testing::folder empty_path]]
} -result refused

# ------------------------------------------------------------------------------
# Real sequencer
# ------------------------------------------------------------------------------

test seq_bench-3.1 {swing_seq passes every case} -body {
    set folder [testing::folder run]
    lassign [testing::run_script seq_bench.tcl [list $folder]] status output message
    list $status [testing::misses [testing::figures $output] {
        failures        0 0
        unknown_outputs 0 0
    }] [file exists [file join $folder seq_bench.vvp]]
} -result {0 {} 1}

testing::cleanup
cleanupTests
