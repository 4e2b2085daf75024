# ------------------------------------------------------------------------------
# swing_seq.test   Icarus run of the swing sequencer testbench
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root  [file normalize [file join [file dirname [info script]] ..]]
set build [file join $root build tests]
file mkdir $build

# A missing tool or a compile error raises, so the test fails rather than skips.
test swing_seq-1 {schedule, restart, test_en and reset checks all pass} -body {
    set image [file join $build swing_seq_tb.vvp]
    exec iverilog -g2012 -o $image \
        [file join $root rtl swing_seq.sv] [file join $root tests swing_seq_tb.sv]
    set log [exec vvp -n $image]
    list [regexp -line {^failures = 0$} $log] \
         [regexp -line {^unknown_outputs = 0$} $log] \
         [regexp -line {^PASS swing_seq$} $log] \
         [regexp -line {^FAIL} $log]
} -result {1 1 1 0}

cleanupTests
