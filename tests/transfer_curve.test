# ------------------------------------------------------------------------------
# transfer_curve.test   tests of the read chain's code edges
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts lib testing.tcl]

# ------------------------------------------------------------------------------
# Synthetic read chain
# ------------------------------------------------------------------------------

# A detector of the given slope, a comparator that decides 1 above theta, and
# trial thresholds at the code law unless shifted. Each reading runs the five
# trials of the successive-approximation search as the sequencer does.
proc chain_folder {name swings {slope 0.2} {theta 0.0004} {shifts {}}} {
    set lsb [expr {0.95 / 31}]
    set folder [testing::folder $name]
    set readings ""
    set strobes ""
    set index 0
    foreach swing $swings {
        incr index
        set code 0
        foreach bit {16 8 4 2 1} {
            set trial [expr {$code | $bit}]
            set edge [expr {0.35 + ($trial - 0.5) * $lsb}]
            if {[dict exists $shifts $trial]} {
                set edge [expr {$edge + [dict get $shifts $trial]}]
            }
            set margin [expr {$slope * ($swing - $edge)}]
            set decision [expr {$margin > $theta}]
            append strobes "$index $trial $margin $decision\n"
            if {$decision} {
                set code $trial
            }
        }
        append readings "$index $code $swing [expr {$slope * $swing + 0.01}]\n"
    }
    testing::write [file join $folder transfer.dat] $readings
    testing::write [file join $folder strobes.dat] $strobes
    return $folder
}

proc grid {from step count} {
    set swings {}
    for {set index 0} {$index < $count} {incr index} {
        lappend swings [expr {$from + $index * $step}]
    }
    return $swings
}

proc transfer_curve {folders} {
    set output [file join [testing::folder out-[clock clicks]] edges.dat]
    lassign [testing::run_script transfer_curve.tcl [list edges $output {*}$folders]] status text message
    if {$status != 0} {
        return "status $status: $message"
    }
    return [list [testing::figures $text] $output]
}

proc edge_of {path code} {
    foreach line [split [testing::read $path] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq $code} {
            return [lindex $words 1]
        }
    }
    return missing
}

# ------------------------------------------------------------------------------
# Known edges
# ------------------------------------------------------------------------------

# With theta 0.4 mV and slope 0.2 every edge lies 2 mV of swing above the code
# law, so edge 5 is at 0.35 + 4.5 x 0.95 / 31 + 0.002 = 0.489903 Vppd. A fine
# run near that edge pins the threshold, as the second round does.
test transfer-1.1 {edges of a linear chain} -body {
    set coarse [chain_folder linear [grid 0.335 0.0315 32]]
    set fine [chain_folder linear_fine [grid 0.486 0.0005 16]]
    lassign [transfer_curve [list $coarse $fine]] figures path
    list [testing::misses $figures {
        edges_found 31 0
        missing_codes 0 0
        law_slope 0.2 1e-9
        threshold_mv 0.4 0.1
        narrowest_lsb 1.0 0.01
        widest_lsb 1.0 0.01
    }] [expr {abs([edge_of $path 5] - 0.489903) < 0.0003}]
} -result [list "" 1]

# A detector twice as steep gives the same edges in swing, 1 mV above the law.
test transfer-1.2 {slope of the detector law} -body {
    set coarse [chain_folder steep [grid 0.335 0.0315 32] 0.4]
    set fine [chain_folder steep_fine [grid 0.486 0.0005 16] 0.4]
    lassign [transfer_curve [list $coarse $fine]] figures path
    list [testing::misses $figures {law_slope 0.4 1e-9}] [expr {abs([edge_of $path 5] - 0.488903) < 0.0003}]
} -result [list "" 1]

# Edge 6 moved 40 mV down lies below edge 5, so code 5 is missing.
test transfer-1.3 {a missing code} -body {
    lassign [transfer_curve [list [chain_folder missing [grid 0.335 0.0105 96] 0.2 0.0004 {6 -0.040}]]] figures path
    testing::misses $figures {missing_codes 1 0}
} -result ""

test transfer-1.4 {a narrow code} -body {
    lassign [transfer_curve [list [chain_folder narrow [grid 0.335 0.0105 96] 0.2 0.0004 {6 -0.015}]]] figures path
    testing::misses $figures {missing_codes 0 0 narrowest_lsb 0.5106 0.01 widest_lsb 1.4894 0.01}
} -result ""

# ------------------------------------------------------------------------------
# Order of the runs
# ------------------------------------------------------------------------------

test transfer-2.1 {two runs in either order give the same threshold} -body {
    set low  [chain_folder low [grid 0.335 0.0315 16]]
    set high [chain_folder high [concat [grid 0.839 0.0315 16] [grid 0.486 0.0005 16]]]
    lassign [transfer_curve [list $low $high]] first
    lassign [transfer_curve [list $high $low]] second
    list [expr {abs([dict get $first threshold_mv] - 0.4) < 0.1}] [dict get $first edges_found] \
        [expr {[dict get $first threshold_mv] == [dict get $second threshold_mv]}]
} -result {1 31 1}

# A 1 turned to 0 just above the threshold overlaps the decisions by less
# than 2 mV of swing, which is accepted as a band.
test transfer-2.2 {small overlap of decisions accepted} -body {
    set coarse [chain_folder band [grid 0.335 0.0315 32]]
    set fine [chain_folder band_fine [grid 0.486 0.0005 16]]
    set path [file join $fine strobes.dat]
    set lines {}
    set flipped 0
    foreach line [split [string trim [testing::read $path]] \n] {
        lassign $line reading trial margin decision
        if {!$flipped && $decision == 1 && $margin < 0.0006} {
            set line "$reading $trial $margin 0"
            set flipped 1
        }
        lappend lines $line
    }
    testing::write $path "[join $lines \n]\n"
    lassign [transfer_curve [list $coarse $fine]] figures
    list $flipped [testing::misses $figures {edges_found 31 0 missing_codes 0 0}]
} -result {1 {}}

# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

test transfer-3.1 {missing strobes} -body {
    set folder [chain_folder nostrobes [grid 0.335 0.0315 4]]
    file delete [file join $folder strobes.dat]
    testing::refusal transfer_curve.tcl [list edges [file join $folder out.dat] $folder] {strobes.dat is missing}
} -result refused

test transfer-3.2 {decision against its margin} -body {
    set folder [chain_folder swapped [grid 0.335 0.0315 4]]
    set path [file join $folder strobes.dat]
    set text [testing::read $path]
    regsub {^(\S+ \S+ \S+) 0} $text {\1 1} text
    testing::write $path $text
    testing::refusal transfer_curve.tcl [list edges [file join $folder out.dat] $folder] {do not follow the strobe margin}
} -result refused

test transfer-3.3 {garbled strobe line} -body {
    set folder [chain_folder garbled [grid 0.335 0.0315 4]]
    set path [file join $folder strobes.dat]
    testing::write $path "[testing::read $path]3 4 0.01\n"
    testing::refusal transfer_curve.tcl [list edges [file join $folder out.dat] $folder] {expected reading, trial, margin and decision}
} -result refused

test transfer-3.4 {a strobe missing} -body {
    set folder [chain_folder short [grid 0.335 0.0315 4]]
    set path [file join $folder strobes.dat]
    set lines [split [string trim [testing::read $path]] \n]
    testing::write $path "[join [lrange $lines 0 end-1] \n]\n"
    testing::refusal transfer_curve.tcl [list edges [file join $folder out.dat] $folder] {not five each}
} -result refused

test transfer-3.5 {a code above 31} -body {
    set folder [chain_folder high_code [grid 0.335 0.0315 4]]
    testing::write [file join $folder transfer.dat] "1 32 0.4 0.09\n2 1 0.4 0.09\n3 1 0.4 0.09\n4 1 0.4 0.09\n"
    testing::refusal transfer_curve.tcl [list edges [file join $folder out.dat] $folder] {code 32.0 of reading 1}
} -result refused

test transfer-3.6 {no run folder} -body {
    testing::refusal transfer_curve.tcl [list edges [file join [testing::folder none] out.dat]] {usage}
} -result refused

testing::cleanup
cleanupTests
