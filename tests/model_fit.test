# ------------------------------------------------------------------------------
# model_fit.test   tests of the model parameter fits
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts lib testing.tcl]
source [file join $testing::root scripts model_run.tcl]

set pi [expr {acos(-1)}]

# ------------------------------------------------------------------------------
# Synthetic responses
# ------------------------------------------------------------------------------

# Complex response of gain (1 + s/wz) / (1 + s/(q w0) + s^2/w0^2) e^(-s delay)
# at 20 points a decade from 0.1 to 100 GHz.
proc biquad_response {gain zero_hz pole_hz pole_q delay_s} {
    global pi
    set frequencies {}
    set responses {}
    for {set i 0} {$i <= 60} {incr i} {
        set f [expr {1e8 * pow(10.0, $i / 20.0)}]
        set magnitude [model_fit::biquad_magnitude $gain $zero_hz $pole_hz $pole_q $f]
        set phase [expr {[model_fit::biquad_phase $zero_hz $pole_hz $pole_q $f] - 2 * $pi * $f * $delay_s}]
        lappend frequencies $f
        lappend responses [list [expr {$magnitude * cos($phase)}] [expr {$magnitude * sin($phase)}]]
    }
    return [list $frequencies $responses]
}

proc near {value expected tolerance} {
    if {abs($value - $expected) > $tolerance} {
        return "$value, expected $expected +- $tolerance"
    }
    return ok
}

# Odd DC sweep of offset + vsat tanh(gain x / vsat), x from -0.6 to 0.6 V.
proc tanh_sweep {gain vsat offset {last 0.6}} {
    set xs {}
    set ys {}
    for {set i -60} {$i <= 60} {incr i} {
        set x [expr {$i * $last / 60.0}]
        lappend xs $x
        lappend ys [expr {$offset + $vsat * tanh($gain * $x / $vsat)}]
    }
    return [list $xs $ys]
}

# ------------------------------------------------------------------------------
# Biquad
# ------------------------------------------------------------------------------

test filter-1.1 {single pole at 25 GHz: bandwidth and gain} -body {
    set frequencies {}
    set responses {}
    for {set i 0} {$i <= 60} {incr i} {
        set f [expr {1e8 * pow(10.0, $i / 20.0)}]
        set denominator [expr {1.0 + ($f / 25e9) ** 2}]
        lappend frequencies $f
        lappend responses [list [expr {3.0 / $denominator}] [expr {-3.0 * $f / 25e9 / $denominator}]]
    }
    set fit [model_fit::filter $frequencies $responses]
    list [near [dict get $fit measured_bw_hz] [expr {sqrt(25e9 ** 2 + 2 * 1e9 ** 2)}] 0.5e9] \
        [near [dict get $fit fitted_bw_hz] [dict get $fit measured_bw_hz] 0.2e9] \
        [near [dict get $fit gain] 3.0 0.01]
} -result {ok ok ok}

test filter-1.2 {a known biquad with 20 ps of delay is recovered} -body {
    lassign [biquad_response 3.0 40e9 30e9 0.7 20e-12] frequencies responses
    set fit [model_fit::filter $frequencies $responses]
    set worst 0.0
    foreach f {1e9 5e9 10e9 20e9 30e9 40e9} {
        set expected [model_fit::biquad_magnitude 3.0 40e9 30e9 0.7 $f]
        set fitted [model_fit::biquad_magnitude [dict get $fit gain] [dict get $fit zero_hz] \
            [dict get $fit pole_hz] [dict get $fit pole_q] $f]
        set worst [expr {max($worst, abs(20 * log10($fitted / $expected)))}]
    }
    list [near $worst 0 0.05] [near [dict get $fit delay_s] 20e-12 1e-12] \
        [near [dict get $fit gain] 3.0 0.02]
} -result {ok ok ok}

test filter-1.3 {a negative delay keeps its sign} -body {
    lassign [biquad_response 3.0 40e9 30e9 0.7 -15e-12] frequencies responses
    near [dict get [model_fit::filter $frequencies $responses] delay_s] -15e-12 1e-12
} -result ok

test filter-1.4 {peaking is kept: Q of 1.2} -body {
    lassign [biquad_response 2.0 1e13 25e9 1.2 0] frequencies responses
    set fit [model_fit::filter $frequencies $responses]
    near [dict get $fit pole_q] 1.2 0.05
} -result ok

# A zero below the poles holds a shelf about 2.6 dB down, as the chain does
# at fast_hot; the start with the zero above the poles does not find it.
test filter-1.5 {a shelf: zero below the poles is recovered} -body {
    lassign [biquad_response 2.8 12e9 34e9 0.26 15e-12] frequencies responses
    set fit [model_fit::filter $frequencies $responses]
    list [near [dict get $fit zero_hz] 12e9 0.5e9] [near [dict get $fit pole_hz] 34e9 1e9] \
        [near [dict get $fit pole_q] 0.26 0.02]
} -result {ok ok ok}

# A shelf whose fall past it is steeper than two poles, as the chain's is:
# fitted evenly, the biquad's -3 dB point lands more than 5 % away.
test filter-1.6 {a shelf with a fourth-order fall: bandwidth held to 5 %} -body {
    set frequencies {}
    set responses {}
    for {set i 0} {$i <= 60} {incr i} {
        set f [expr {1e8 * pow(10.0, $i / 20.0)}]
        set magnitude [expr {[model_fit::biquad_magnitude 2.4 8e9 34e9 0.28 $f] / sqrt(1.0 + ($f / 55e9) ** 4)}]
        set phase [model_fit::biquad_phase 8e9 34e9 0.28 $f]
        lappend frequencies $f
        lappend responses [list [expr {$magnitude * cos($phase)}] [expr {$magnitude * sin($phase)}]]
    }
    set fit [model_fit::filter $frequencies $responses]
    near [expr {[dict get $fit fitted_bw_hz] / [dict get $fit measured_bw_hz]}] 1.0 0.05
} -result ok

test filter-2.1 {response that never falls 3 dB} -body {
    lassign [biquad_response 3.0 1e15 1e13 0.7 0] frequencies responses
    model_fit::filter $frequencies $responses
} -returnCodes error -match glob -result {*does not fall 3 dB*}

test filter-2.2 {frequencies out of order} -body {
    lassign [biquad_response 3.0 40e9 30e9 0.7 0] frequencies responses
    model_fit::filter [lreverse $frequencies] $responses
} -returnCodes error -match glob -result {*does not rise*}

test filter-2.3 {too few points} -body {
    model_fit::filter {1e9 2e9} {{3 0} {3 0}}
} -returnCodes error -match glob -result {*holds 2 frequencies*}

# A resonance that two poles and a zero cannot follow fails the residual
# check rather than giving a poor model.
test filter-2.4 {response a biquad cannot fit} -body {
    set frequencies {}
    set responses {}
    for {set i 0} {$i <= 60} {incr i} {
        set f [expr {1e8 * pow(10.0, $i / 20.0)}]
        set notch [expr {abs($f - 5e9) < 1.5e9 ? 0.4 : 1.0}]
        lappend frequencies $f
        lappend responses [list [expr {3.0 * $notch / (1.0 + ($f / 25e9) ** 4)}] 0.0]
    }
    model_fit::filter $frequencies $responses
} -returnCodes error -match glob -result {*biquad misses*}

# ------------------------------------------------------------------------------
# Compression
# ------------------------------------------------------------------------------

test compression-1.1 {known tanh: gain, vsat and offset} -body {
    lassign [tanh_sweep 3.4 1.3 0.02] xs ys
    set fit [model_fit::compression $xs $ys]
    list [near [dict get $fit dc_gain] 3.4 0.005] [near [dict get $fit vsat] 1.3 0.005] \
        [near [dict get $fit offset] 0.02 1e-9] [near [dict get $fit compression_error_db] 0 0.001]
} -result {ok ok ok ok}

test compression-1.2 {half the saturation is seen as half} -body {
    lassign [tanh_sweep 3.4 0.65 -0.01] xs ys
    set fit [model_fit::compression $xs $ys]
    list [near [dict get $fit vsat] 0.65 0.003] [near [dict get $fit offset] -0.01 1e-9]
} -result {ok ok}

test compression-2.1 {inverted output} -body {
    lassign [tanh_sweep -3.4 1.3 0] xs ys
    model_fit::compression $xs $ys
} -returnCodes error -match glob -result {*output falls*}

test compression-2.2 {sweep too short to compress 1.5 dB} -body {
    lassign [tanh_sweep 3.4 1.3 0 0.1] xs ys
    model_fit::compression $xs $ys
} -returnCodes error -match glob -result {*before 1.5 dB*}

test compression-2.3 {sweep on one side of zero} -body {
    model_fit::compression {0.1 0.2 0.3} {0.3 0.6 0.8}
} -returnCodes error -match glob -result {*does not cross zero*}

test compression-2.4 {hard clipping is no tanh} -body {
    set xs {}
    set ys {}
    for {set i -60} {$i <= 60} {incr i} {
        set x [expr {$i / 100.0}]
        lappend xs $x
        lappend ys [expr {max(-0.8, min(0.8, 3.4 * $x))}]
    }
    model_fit::compression $xs $ys
} -returnCodes error -match glob -result {*tanh misses*}

# ------------------------------------------------------------------------------
# Detector law and ladder
# ------------------------------------------------------------------------------

test law-1.1 {known law} -body {
    set swings {0.3 0.55 0.8 1.05 1.4}
    set helds [lmap s $swings {expr {0.23 * $s - 0.025 - 0.015 * log($s)}}]
    set fit [model_fit::law $swings $helds]
    list [near [dict get $fit law_slope] 0.23 1e-6] [near [dict get $fit law_offset] -0.025 1e-6] \
        [near [dict get $fit law_log] -0.015 1e-6]
} -result {ok ok ok}

test law-2.1 {swings given high to low} -body {
    model_fit::law {1.4 1.05 0.8 0.55 0.3} {0.29 0.23 0.18 0.12 0.06}
} -returnCodes error -match glob -result {*does not rise*}

test law-2.2 {three steps} -body {
    model_fit::law {0.3 0.8 1.4} {0.06 0.18 0.29}
} -returnCodes error -match glob -result {*at least four steps*}

test law-2.3 {a step off the law by 5 mV} -body {
    set swings {0.3 0.55 0.8 1.05 1.4}
    set helds [lmap s $swings {expr {0.23 * $s - 0.025 - 0.015 * log($s)}}]
    lset helds 2 [expr {[lindex $helds 2] + 0.005}]
    model_fit::law $swings $helds
} -returnCodes error -match glob -result {*law misses*}

test ladder-1.1 {32 rising taps} -body {
    set rows {}
    for {set code 0} {$code < 32} {incr code} {
        lappend rows [list $code [expr {0.065 + 0.0062 * $code}]]
    }
    set drops [model_fit::ladder $rows]
    list [llength $drops] [near [lindex $drops 31] [expr {0.065 + 0.0062 * 31}] 1e-12]
} -result {32 ok}

test ladder-2.1 {a missing tap} -body {
    set rows {}
    for {set code 0} {$code < 32} {incr code} {
        if {$code != 7} {
            lappend rows [list $code [expr {0.065 + 0.0062 * $code}]]
        }
    }
    model_fit::ladder $rows
} -returnCodes error -match glob -result {*31 taps*}

test ladder-2.2 {two taps swapped} -body {
    set rows {}
    for {set code 0} {$code < 32} {incr code} {
        lappend rows [list $code [expr {0.065 + 0.0062 * $code}]]
    }
    set swap [lindex $rows 9 1]
    lset rows 9 1 [lindex $rows 10 1]
    lset rows 10 1 $swap
    model_fit::ladder $rows
} -returnCodes error -match glob -result {*does not rise*}

testing::cleanup
cleanupTests
