# ------------------------------------------------------------------------------
# model_run.test   tests of the model bench's files and refusals
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts lib testing.tcl]
source [file join $testing::root scripts model_run.tcl]

# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

proc parameter_file {} {
    set path [file join [testing::folder parameters] model_params.svh]
    set ladder {}
    for {set code 0} {$code < 32} {incr code} {
        lappend ladder [expr {0.065 + 0.0062 * $code}]
    }
    model_run::write_parameters $path typ {gain 3.0 vsat 1.3 offset -0.002} $ladder {0.03 0.2 0.3}
    return [testing::read $path]
}

test parameters-1.1 {scalars keep their values and signs} -body {
    set text [parameter_file]
    list [regexp -line {^localparam real gain\s+= 3\.000000000e\+00;$} $text] \
        [regexp -line {^localparam real offset\s+= -2\.000000000e-03;$} $text]
} -result {1 1}

test parameters-1.2 {ladder of 32 and tone of 3, in order} -body {
    set text [parameter_file]
    regexp {ladder \[32\] = '\{([^\}]*)\}} $text -> ladder
    regexp {tone_emf \[3\] = '\{([^\}]*)\}} $text -> tone
    set ladder [split [string map {\n "" " " ""} $ladder] ,]
    list [llength $ladder] [format %.4f [lindex $ladder 0]] [format %.4f [lindex $ladder 31]] \
        [lmap value [split [string map {" " ""} [string trim $tone]] ,] {format %.2f $value}]
} -result {32 0.0650 0.2572 {0.03 0.20 0.30}}

# ------------------------------------------------------------------------------
# Block files
# ------------------------------------------------------------------------------

test rows-1.1 {rows after their header} -body {
    set path [file join [testing::folder rows] law.dat]
    testing::write $path "swing law\n0.3 0.06\n0.55 0.11\n"
    model_run::read_rows $path {swing law} 2
} -result {{0.3 0.06} {0.55 0.11}}

test rows-2.1 {another header} -body {
    set path [file join [testing::folder header] law.dat]
    testing::write $path "code drop\n0.3 0.06\n"
    model_run::read_rows $path {swing law} 2
} -returnCodes error -match glob -result {*is not 'swing law'*}

test rows-2.2 {a header and no rows} -body {
    set path [file join [testing::folder empty] law.dat]
    testing::write $path "swing law\n"
    model_run::read_rows $path {swing law} 2
} -returnCodes error -match glob -result {*holds no rows*}

test rows-2.3 {three numbers on a line} -body {
    set path [file join [testing::folder wide] law.dat]
    testing::write $path "swing law\n0.3 0.06 1\n"
    model_run::read_rows $path {swing law} 2
} -returnCodes error -match glob -result {*expected rows of 2 numbers*}

test deck-1.1 {title line first, then the header and netlist} -body {
    set folder [testing::folder deck]
    testing::write [file join $folder source.sp] "* title\n.include spice/x.spice\n.end\n"
    set ::env(SIGNOFF_HEADER) /h.spice
    set ::env(SIGNOFF_NETLIST) /n.spice
    model_run::deck [file join $folder source.sp] [file join $folder run.sp]
    lrange [split [testing::read [file join $folder run.sp]] \n] 0 3
} -result {{* title} {.include "/h.spice"} {.include "/n.spice"} {.include spice/x.spice}}

# ------------------------------------------------------------------------------
# Refusal
# ------------------------------------------------------------------------------

test run-2.1 {outside a sign-off run} -body {
    testing::refusal model_run.tcl {} {SIGNOFF_HEADER is not set} {SIGNOFF_HEADER ""}
} -result refused

test run-2.2 {run folder missing} -body {
    testing::refusal model_run.tcl {} {does not exist} [list SIGNOFF_HEADER /h.spice SIGNOFF_NETLIST /n.spice \
        SIGNOFF_CORNER typ SIGNOFF_DIR [file join [testing::folder gone] none]]
} -result refused

testing::cleanup
cleanupTests
