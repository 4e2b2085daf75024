# ------------------------------------------------------------------------------
# thd_figures.test   tests of the harmonic distortion figures
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts lib testing.tcl]

set pi [expr {acos(-1)}]

# ------------------------------------------------------------------------------
# Synthetic records
# ------------------------------------------------------------------------------

# Writes thd.dat from start to end with the given step. The differential
# output is offset + sum of a_k sin(k w t + k), with the common mode carrying
# a large second harmonic that must cancel. Before the settle time a large
# third harmonic is added, which must fall outside the analysed periods.
proc write_record {folder tone amplitudes start end step {settle 0}} {
    global pi
    set lines [list [format "%-15s %-15s %-15s" time v(outp) v(outn)]]
    set count [expr {int(round(($end - $start) / $step))}]
    for {set i 0} {$i <= $count} {incr i} {
        set time [expr {$start + $i * $step}]
        set differential 0.03
        set k 1
        foreach amplitude $amplitudes {
            set differential [expr {$differential + $amplitude * sin(2 * $pi * $k * $tone * $time + $k)}]
            incr k
        }
        if {$time < $settle} {
            set differential [expr {$differential + 0.2 * sin(6 * $pi * $tone * $time)}]
        }
        set common [expr {1.5 + 0.2 * sin(4 * $pi * $tone * $time)}]
        lappend lines [format " %.8e  %.8e  %.8e" $time \
            [expr {$common + $differential / 2}] [expr {$common - $differential / 2}]]
    }
    testing::write [file join $folder thd.dat] "[join $lines \n]\n"
}

proc thd_figures {folder args} {
    lassign [testing::run_script thd_figures.tcl [list $folder {*}$args]] status output message
    if {$status != 0} {
        return "status $status: $message"
    }
    return [testing::figures $output]
}

# Harmonics 2 to 6 at -33.98, -40, -47.96, -53.98 and -60 dBc, and a 7th
# that must not count. THD is 2.2825 %.
set harmonics {0.5 0.01 0.005 0.002 0.001 0.0005 0.05}
set known {
    thd_pct  2.2825  0.005
    out_vppd 1.0     0.0005
    h2_dbc   -33.979 0.02
    h3_dbc   -40.0   0.02
    h4_dbc   -47.959 0.05
    h5_dbc   -53.979 0.1
    h6_dbc   -60.0   0.2
}

# ------------------------------------------------------------------------------
# Known harmonics
# ------------------------------------------------------------------------------

test thd-1.1 {known harmonics, window opening between samples} -body {
    set folder [testing::folder known]
    write_record $folder 2e9 $harmonics 0.0 2.35e-9 0.7e-12 0.34e-9
    testing::misses [thd_figures $folder] $known
} -result ""

test thd-1.2 {known harmonics, whole samples per period} -body {
    set folder [testing::folder whole]
    write_record $folder 2e9 $harmonics 1e-9 3.25e-9 1e-12 1.24e-9
    testing::misses [thd_figures $folder] $known
} -result ""

test thd-1.3 {tone frequency as the second argument} -body {
    set folder [testing::folder tone]
    write_record $folder 1e9 $harmonics 0.0 4.4e-9 1e-12 0.39e-9
    testing::misses [thd_figures $folder 1e9] $known
} -result ""

test thd-1.4 {a 1 GHz record read at the default 2 GHz is not the known answer} -body {
    set folder [testing::folder default]
    write_record $folder 1e9 $harmonics 0.0 4.4e-9 1e-12 0.39e-9
    expr {[testing::misses [thd_figures $folder] $known] ne ""}
} -result 1

test thd-1.5 {record from ngspice} -body {
    set folder [testing::folder ngspice]
    testing::ngspice [testing::case_file thd_tone.sp] $folder
    testing::misses [thd_figures $folder] {
        thd_pct  4.4721  0.005
        out_vppd 1.0     0.001
        h2_dbc   -27.959 0.02
        h3_dbc   -33.979 0.02
    }
} -result ""

test thd-1.6 {only the last four periods count} -body {
    set folder [testing::folder settling]
    write_record $folder 2e9 $harmonics 0.0 5.0e-9 1e-12 2.99e-9
    testing::misses [thd_figures $folder] $known
} -result ""

# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

test thd-2.1 {missing file} -body {
    testing::refusal thd_figures.tcl [list [testing::folder none]] {thd.dat is missing}
} -result refused

test thd-2.2 {fewer than four periods} -body {
    set folder [testing::folder short]
    write_record $folder 2e9 $harmonics 0.0 1.9e-9 1e-12
    testing::refusal thd_figures.tcl [list $folder] {fewer than 4}
} -result refused

test thd-2.3 {grid not uniform} -body {
    set folder [testing::folder uneven]
    write_record $folder 2e9 $harmonics 0.0 2.5e-9 1e-12
    set lines [split [string trim [testing::read [file join $folder thd.dat]]] \n]
    testing::write [file join $folder thd.dat] [join [lreplace $lines 100 100] \n]
    testing::refusal thd_figures.tcl [list $folder] {not uniform}
} -result refused

test thd-2.4 {garbled number} -body {
    set folder [testing::folder garbled]
    write_record $folder 2e9 $harmonics 0.0 2.5e-9 1e-12
    set lines [split [testing::read [file join $folder thd.dat]] \n]
    lset lines 1000 [regsub {^(\s*\S+\s+)\S+} [lindex $lines 1000] {\1 1.52.3}]
    testing::write [file join $folder thd.dat] [join $lines \n]
    testing::refusal thd_figures.tcl [list $folder] {not a number}
} -result refused

test thd-2.5 {truncated last line} -body {
    set folder [testing::folder truncated]
    write_record $folder 2e9 $harmonics 0.0 2.5e-9 1e-12
    set text [string trimright [testing::read [file join $folder thd.dat]]]
    testing::write [file join $folder thd.dat] [string range $text 0 end-20]
    testing::refusal thd_figures.tcl [list $folder] {has 2 fields, not 3}
} -result refused

test thd-2.6 {no v(outn) column} -body {
    set folder [testing::folder column]
    write_record $folder 2e9 $harmonics 0.0 2.5e-9 1e-12
    set text [testing::read [file join $folder thd.dat]]
    testing::write [file join $folder thd.dat] [string map {v(outn) v(out2)} $text]
    testing::refusal thd_figures.tcl [list $folder] {no column v\(outn\)}
} -result refused

test thd-2.7 {no header} -body {
    set folder [testing::folder header]
    write_record $folder 2e9 $harmonics 0.0 2.5e-9 1e-12
    set lines [split [testing::read [file join $folder thd.dat]] \n]
    testing::write [file join $folder thd.dat] [join [lrange $lines 1 end] \n]
    testing::refusal thd_figures.tcl [list $folder] {not a header}
} -result refused

test thd-2.8 {empty file} -body {
    set folder [testing::folder empty]
    testing::write [file join $folder thd.dat] ""
    testing::refusal thd_figures.tcl [list $folder] {thd.dat is empty}
} -result refused

test thd-2.9 {no tone at all} -body {
    set folder [testing::folder silent]
    write_record $folder 2e9 {0 0 0 0 0 0} 0.0 2.5e-9 1e-12
    testing::refusal thd_figures.tcl [list $folder] {no tone}
} -result refused

test thd-2.10 {tone frequency not a number} -body {
    set folder [testing::folder word]
    write_record $folder 2e9 $harmonics 0.0 2.5e-9 1e-12
    testing::refusal thd_figures.tcl [list $folder 2GHz] {not a number}
} -result refused

testing::cleanup
cleanupTests
