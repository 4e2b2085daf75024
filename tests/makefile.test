# ------------------------------------------------------------------------------
# makefile.test   default goal of the Makefile
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# make's data base, read without running a recipe
proc make_data_base {makefile} {
    global root
    catch {exec make -C $root -f $makefile -pq 2>/dev/null} output
    return $output
}

proc default_goal {makefile} {
    if {![regexp -line {^\.DEFAULT_GOAL := (\S+)$} [make_data_base $makefile] -> goal]} {
        error "make printed no default goal for $makefile"
    }
    return $goal
}

# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

test default_goal_is_all {a plain make builds every view and prints the table} -body {
    default_goal Makefile
} -result all

test all_prints_the_table {all depends on the typical table} -body {
    regexp -line {^all: table$} [make_data_base Makefile]
} -result 1

# A Makefile whose fragment comes first, as the flow's once did, must be seen
# for what it is.
test fragment_first_is_caught {a first target of an included fragment is reported} -setup {
    set folder [file join [tcltest::temporaryDirectory] makefile_case]
    file mkdir [file join $folder mk]
    set out [open [file join $folder mk first.mk] w]
    puts $out "flow:\n\t@true"
    close $out
    set out [open [file join $folder Makefile] w]
    puts $out "-include mk/*.mk\n\nall:\n\t@true"
    close $out
} -body {
    catch {exec make -C $folder -pq 2>/dev/null} output
    regexp -line {^\.DEFAULT_GOAL := (\S+)$} $output -> goal
    set goal
} -cleanup {
    file delete -force $folder
} -result flow

test missing_makefile_fails {a missing Makefile is an error, not a default} -body {
    default_goal no_such.mk
} -returnCodes error -match glob -result {make printed no default goal*}

cleanupTests
