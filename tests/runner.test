# ------------------------------------------------------------------------------
# runner.test   tests of the test runner
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts lib testing.tcl]

set header "package require tcltest\nnamespace import ::tcltest::*\n"

# Runs all.tcl on a folder of the given test files and returns its exit
# status and output.
proc run_runner {name files} {
    set folder [file join [testing::folder $name] tests]
    file mkdir $folder
    foreach {file text} $files {
        testing::write [file join $folder $file] $text
    }
    set status [catch {exec [info nameofexecutable] [file join $testing::root tests all.tcl] $folder 2>@1} output options]
    if {$status} {
        set status [lindex [dict get $options -errorcode] end]
        regsub {\nchild process exited abnormally$} $output "" output
    }
    return [list $status $output]
}

set passing "$header
test one {} {expr 1} 1
test two {} {expr 2} 2
cleanupTests
"
set failing "$header
test good {} {expr 1} 1
test bad.1 {a miss} {expr 1} 2
cleanupTests
"

test runner-1.1 {all passing} -body {
    lassign [run_runner passing [list a.test $passing]] status output
    list $status [lindex [split $output \n] end]
} -result {0 {2 passed, 0 failed}}

test runner-1.2 {a failing test is named and counted} -body {
    lassign [run_runner failing [list a.test $passing b.test $failing]] status output
    list $status [regexp -line {^\s+failed: bad\.1$} $output] [lindex [split $output \n] end]
} -result {1 1 {3 passed, 1 failed}}

test runner-1.3 {a crashing file counts as a failure} -body {
    lassign [run_runner crash [list a.test $passing c.test "$header\nerror boom\n"]] status output
    list $status [lindex [split $output \n] end]
} -result {1 {2 passed, 1 failed}}

test runner-1.4 {a file without counts counts as a failure} -body {
    lassign [run_runner silent [list a.test $passing d.test "puts hello\n"]] status output
    list $status [lindex [split $output \n] end]
} -result {1 {2 passed, 1 failed}}

test runner-1.5 {a skipped test counts as a failure} -body {
    lassign [run_runner skipped [list e.test "$header\ntest s {} -constraints never -body {expr 1} -result 1\ncleanupTests\n"]] status output
    list $status [lindex [split $output \n] end]
} -result {1 {0 passed, 1 failed}}

test runner-1.6 {an empty folder fails} -body {
    lassign [run_runner empty {}] status output
    list $status [lindex [split $output \n] end]
} -result {1 {0 passed, 1 failed}}

test runner-1.7 {a file that exits non-zero after its counts} -body {
    lassign [run_runner exit [list f.test "$passing\nexit 3\n"]] status output
    list $status [lindex [split $output \n] end]
} -result {1 {2 passed, 1 failed}}

testing::cleanup
cleanupTests
