# ------------------------------------------------------------------------------
# eye_figures.test   tests of the PRBS7 eye figures
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts lib testing.tcl]
source [file join [file dirname [file normalize [info script]]] .. scripts lib prbs7.tcl]

set interval [expr {1.0 / 28e9}]
set period   [expr {127 * $interval}]
set edge     15e-12

# ------------------------------------------------------------------------------
# Synthetic records
# ------------------------------------------------------------------------------

# The pattern as +-1 with linear 15 ps edges that start at each bit boundary.
proc nrz {time} {
    global interval edge pattern
    set n [expr {int(floor($time / $interval))}]
    set into [expr {$time - $n * $interval}]
    set level [expr {[lindex $pattern [expr {$n % 127}]] ? 1.0 : -1.0}]
    if {$into >= $edge} {
        return $level
    }
    set before [expr {[lindex $pattern [expr {($n - 1) % 127}]] ? 1.0 : -1.0}]
    return [expr {$before + ($level - $before) * $into / $edge}]
}

# Writes prbs.dat with outp - outn = main nrz(t - delay) + post nrz(t - delay
# - UI) + 0.05 V. The first pattern period carries a 2 V burst, which must be
# left out as settling.
proc write_record {folder main post delay periods {swap 0}} {
    global interval period
    set step 0.5e-12
    set lines [list [format "%-15s %-15s %-15s" time v(outp) v(outn)]]
    set count [expr {int(round($periods * $period / $step))}]
    for {set i 0} {$i <= $count} {incr i} {
        set time [expr {$i * $step}]
        set differential [expr {0.05 + $main * [nrz [expr {$time - $delay}]] + $post * [nrz [expr {$time - $delay - $interval}]]}]
        if {$time < $period - 2 * $interval} {
            set differential [expr {$differential + 2.0 * sin($time / 7e-11)}]
        }
        if {$swap} {
            set differential [expr {-$differential}]
        }
        lappend lines [format " %.8e  %.8e  %.8e" $time [expr {1.2 + $differential / 2}] [expr {1.2 - $differential / 2}]]
    }
    testing::write [file join $folder prbs.dat] "[join $lines \n]\n"
}

proc eye_figures {folder} {
    lassign [testing::run_script eye_figures.tcl [list $folder]] status output message
    if {$status != 0} {
        return "status $status: $message"
    }
    return [testing::figures $output]
}

set pattern [prbs7::pattern]

# ------------------------------------------------------------------------------
# Known eyes
# ------------------------------------------------------------------------------

# With a post-cursor c on a main cursor a, the eye is 2 (a - c) high and
# UI - 15 ps c / (2 a) wide, and the output swings 2 (a + c).
test eye-1.1 {post-cursor of a quarter, latency over one UI} -body {
    set folder [testing::folder quarter]
    write_record $folder 0.5 0.25 [expr {1.37 * $interval + 3e-12}] 4
    testing::misses [eye_figures $folder] {
        eye_height_v 0.5    0.002
        eye_width_ps 31.964 0.6
        out_vppd     1.5    0.002
    }
} -result ""

test eye-1.2 {post-cursor of 0.4, latency of many UI} -body {
    set folder [testing::folder strong]
    write_record $folder 0.5 0.4 [expr {40.8 * $interval}] 3
    testing::misses [eye_figures $folder] {
        eye_height_v 0.2    0.002
        eye_width_ps 29.714 0.6
        out_vppd     1.8    0.002
    }
} -result ""

test eye-1.3 {swapped outputs close the eye} -body {
    set folder [testing::folder swapped]
    write_record $folder 0.5 0.25 [expr {1.37 * $interval + 3e-12}] 3 1
    set figures [eye_figures $folder]
    list [expr {[dict get $figures eye_height_v] < -0.4}] [dict get $figures eye_width_ps]
} -result {1 0}

test eye-1.4 {generated source through ngspice} -body {
    set folder [testing::folder ngspice]
    file copy [file join [file dirname [testing::case_file x]] .. .. benches lib prbs7_28g.spice] $folder
    testing::ngspice [testing::case_file prbs_divider.sp] $folder
    testing::misses [eye_figures $folder] {
        eye_height_v 0.125  0.0005
        eye_width_ps 35.714 0.6
        out_vppd     0.125  0.0005
    }
} -result ""

# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

test eye-2.1 {missing file} -body {
    testing::refusal eye_figures.tcl [list [testing::folder none]] {prbs.dat is missing}
} -result refused

test eye-2.2 {shorter than two pattern periods} -body {
    set folder [testing::folder short]
    write_record $folder 0.5 0.25 10e-12 1.9
    testing::refusal eye_figures.tcl [list $folder] {before two pattern periods}
} -result refused

test eye-2.3 {garbled number} -body {
    set folder [testing::folder garbled]
    write_record $folder 0.5 0.25 10e-12 2.1
    set lines [split [testing::read [file join $folder prbs.dat]] \n]
    lset lines 15000 [regsub {\S+\s*$} [lindex $lines 15000] {--1.0}]
    testing::write [file join $folder prbs.dat] [join $lines \n]
    testing::refusal eye_figures.tcl [list $folder] {not a number}
} -result refused

test eye-2.4 {grid not uniform} -body {
    set folder [testing::folder uneven]
    write_record $folder 0.5 0.25 10e-12 2.1
    set lines [split [testing::read [file join $folder prbs.dat]] \n]
    testing::write [file join $folder prbs.dat] [join [lreplace $lines 5000 5001] \n]
    testing::refusal eye_figures.tcl [list $folder] {not uniform}
} -result refused

test eye-2.5 {truncated last line} -body {
    set folder [testing::folder truncated]
    write_record $folder 0.5 0.25 10e-12 2.1
    set text [string trimright [testing::read [file join $folder prbs.dat]]]
    testing::write [file join $folder prbs.dat] [string range $text 0 end-16]
    testing::refusal eye_figures.tcl [list $folder] {has 2 fields, not 3}
} -result refused

test eye-2.6 {no v(outp) column} -body {
    set folder [testing::folder column]
    write_record $folder 0.5 0.25 10e-12 2.1
    set text [testing::read [file join $folder prbs.dat]]
    testing::write [file join $folder prbs.dat] [string map {v(outp) v(out)} $text]
    testing::refusal eye_figures.tcl [list $folder] {no column v\(outp\)}
} -result refused

test eye-2.7 {record starting after the first pattern period} -body {
    set folder [testing::folder late]
    write_record $folder 0.5 0.25 10e-12 3.1
    set lines [split [testing::read [file join $folder prbs.dat]] \n]
    testing::write [file join $folder prbs.dat] [join [lreplace $lines 1 10000] \n]
    testing::refusal eye_figures.tcl [list $folder] {after the first pattern period}
} -result refused

testing::cleanup
cleanupTests
