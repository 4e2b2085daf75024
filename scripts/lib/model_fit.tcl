# ------------------------------------------------------------------------------
# model_fit.tcl   fits of the model parameters to block runs
# ------------------------------------------------------------------------------

package require math::optimize

namespace eval model_fit {
    variable pi 3.141592653589793

    # Residual bounds. The biquad must hold the chain's gain to 0.5 dB up to
    # its bandwidth and the bandwidth itself to 5 %. The tanh may miss the
    # static curve by half the 0.5 dB agreement limit, which leaves the other
    # half to the difference between the static curve and the 1 GHz tone.
    # The law may miss by 1 mV, which is 1 % of a 0.5 Vppd reading (the
    # detector law allowance).
    variable filter_error_db      0.5
    variable bandwidth_error      0.05
    variable band_edge_weight     4.0
    variable compression_reach_db 1.5
    variable compression_error_db 0.25
    variable law_error_v          0.001
}

# ------------------------------------------------------------------------------
# Biquad
# ------------------------------------------------------------------------------

# |H| of gain (1 + s/wz) / (1 + s/(q w0) + s^2/w0^2) at frequency f.
proc model_fit::biquad_magnitude {gain zero_hz pole_hz pole_q f} {
    set x [expr {$f / $pole_hz}]
    set numerator [expr {hypot(1.0, $f / $zero_hz)}]
    set denominator [expr {hypot(1.0 - $x * $x, $x / $pole_q)}]
    return [expr {$gain * $numerator / $denominator}]
}

# Phase of the same, in radians.
proc model_fit::biquad_phase {zero_hz pole_hz pole_q f} {
    set x [expr {$f / $pole_hz}]
    return [expr {atan($f / $zero_hz) - atan2($x / $pole_q, 1.0 - $x * $x)}]
}

# First frequency at which a magnitude falls 3 dB below its value at
# reference_hz, by linear interpolation in log frequency. Frequencies rise.
proc model_fit::bandwidth {frequencies magnitudes reference_hz} {
    set reference [figures::interpolate $frequencies $magnitudes $reference_hz]
    if {$reference <= 0} {
        error "the gain at $reference_hz Hz is $reference, not positive"
    }
    set limit [expr {$reference * pow(10.0, -3.0 / 20.0)}]
    set previous_f ""
    foreach f $frequencies magnitude $magnitudes {
        if {$f > $reference_hz && $magnitude < $limit} {
            if {$previous_f eq ""} {
                return $f
            }
            set low_db  [expr {20.0 * log10($previous_m / $limit)}]
            set high_db [expr {20.0 * log10($magnitude / $limit)}]
            set share [expr {$low_db / ($low_db - $high_db)}]
            return [expr {$previous_f * pow($f / $previous_f, $share)}]
        }
        set previous_f $f
        set previous_m $magnitude
    }
    error "the gain does not fall 3 dB below its value at $reference_hz Hz by [lindex $frequencies end] Hz"
}

# Fits the biquad to a measured complex response {f re im ...}. The
# magnitude is fitted in dB from the lowest frequency to 1.1 times the
# measured bandwidth, then a pure delay to the phase left over. At fast_hot
# the chain holds a shelf near -2.5 dB out to about 60 GHz and falls steeply
# past it, which one zero cannot follow on both sides, so the fit stops
# just past the bandwidth. On such a shelf a small error moves the -3 dB
# point far, so the points from half the bandwidth up count four times.
proc model_fit::filter {frequencies responses} {
    variable pi
    variable filter_error_db
    variable bandwidth_error
    variable band_edge_weight
    if {[llength $frequencies] < 10 || [llength $frequencies] != [llength $responses]} {
        error "the response holds [llength $frequencies] frequencies and [llength $responses] values"
    }
    figures::check_increasing $frequencies "frequency"
    set magnitudes [lmap value $responses {complex::abs $value}]
    set measured_bw [bandwidth $frequencies $magnitudes 1e9]

    set fit_f {}
    set fit_db {}
    set fit_weight {}
    foreach f $frequencies magnitude $magnitudes {
        if {$f <= 1.1 * $measured_bw} {
            lappend fit_f $f
            lappend fit_db [expr {20.0 * log10($magnitude)}]
            lappend fit_weight [expr {$f >= 0.5 * $measured_bw ? $band_edge_weight : 1.0}]
        }
    }

    set objective [list apply {{fit_f fit_db fit_weight log_gain log_zero log_pole log_q} {
        set sum 0.0
        foreach f $fit_f db $fit_db weight $fit_weight {
            set value [model_fit::biquad_magnitude [expr {exp($log_gain)}] [expr {exp($log_zero)}] \
                [expr {exp($log_pole)}] [expr {exp($log_q)}] $f]
            set sum [expr {$sum + $weight * (20.0 * log10($value) - $db) ** 2}]
        }
        return $sum
    }} $fit_f $fit_db $fit_weight]
    # Two starts, zero above the poles and zero below them, as a response
    # rolls off plainly or holds a shelf; the smaller residual is kept.
    set best ""
    foreach {zero_ratio pole_ratio q} {3.0 1.2 0.6 0.15 0.4 0.3} {
        set start [list [expr {log([lindex $magnitudes 0])}] [expr {log($zero_ratio * $measured_bw)}] \
            [expr {log($pole_ratio * $measured_bw)}] [expr {log($q)}]]
        foreach round {1 2 3} {
            set result [math::optimize::nelderMead $objective $start -scale {0.05 0.5 0.3 0.3} \
                -ftol 1e-10 -maxiter 4000]
            set start [dict get $result x]
        }
        if {$best eq "" || [dict get $result y] < [dict get $best y]} {
            set best $result
        }
    }
    lassign [lmap value [dict get $best x] {expr {exp($value)}}] gain zero_hz pole_hz pole_q

    # residual magnitude error up to the measured bandwidth
    set worst_db 0.0
    foreach f $fit_f db $fit_db {
        if {$f <= $measured_bw} {
            set error_db [expr {20.0 * log10([biquad_magnitude $gain $zero_hz $pole_hz $pole_q $f]) - $db}]
            set worst_db [expr {max($worst_db, abs($error_db))}]
        }
    }
    set fitted_bw [bandwidth $frequencies \
        [lmap f $frequencies {biquad_magnitude $gain $zero_hz $pole_hz $pole_q $f}] 1e9]
    if {$worst_db > $filter_error_db} {
        error [format "the biquad misses the measured gain by %.3f dB below %.1f GHz (at most %.2f dB)" \
            $worst_db [expr {$measured_bw / 1e9}] $filter_error_db]
    }
    if {abs($fitted_bw / $measured_bw - 1.0) > $bandwidth_error} {
        error [format "the biquad's bandwidth %.2f GHz misses the measured %.2f GHz by more than %.0f %%" \
            [expr {$fitted_bw / 1e9}] [expr {$measured_bw / 1e9}] [expr {100 * $bandwidth_error}]]
    }

    # delay: least squares of the phase left over against frequency
    set numerator 0.0
    set denominator 0.0
    set previous 0.0
    set turns 0.0
    foreach f $fit_f value [lrange $responses 0 [expr {[llength $fit_f] - 1}]] {
        lassign $value re im
        set left [expr {atan2($im, $re) - [biquad_phase $zero_hz $pole_hz $pole_q $f]}]
        set left [expr {$left - 2.0 * $pi * round(($left - $previous) / (2.0 * $pi))}]
        set previous $left
        set omega [expr {2.0 * $pi * $f}]
        set numerator [expr {$numerator - $omega * $left}]
        set denominator [expr {$denominator + $omega * $omega}]
    }
    set delay_s [expr {$numerator / $denominator}]

    return [dict create gain $gain zero_hz $zero_hz pole_hz $pole_hz pole_q $pole_q delay_s $delay_s \
        measured_bw_hz $measured_bw fitted_bw_hz $fitted_bw filter_error_db $worst_db]
}

# ------------------------------------------------------------------------------
# Compression
# ------------------------------------------------------------------------------

# Fits out = offset + vsat tanh(g x / vsat) to a DC sweep {x out} that holds
# both signs of x. The odd part is fitted, from the least |x| up to the first
# sweep point compressed by compression_reach_db, and offset is the output at
# x = 0.
proc model_fit::compression {sweep_x sweep_y} {
    variable compression_reach_db
    variable compression_error_db
    figures::check_increasing $sweep_x "the swept EMF"
    if {[lindex $sweep_x 0] >= 0 || [lindex $sweep_x end] <= 0} {
        error "the sweep does not cross zero"
    }
    set offset [figures::interpolate $sweep_x $sweep_y 0.0]

    # odd part at the positive points
    set points {}
    foreach x $sweep_x {
        if {$x > 1e-9 && -$x >= [lindex $sweep_x 0]} {
            set odd [expr {([figures::interpolate $sweep_x $sweep_y $x] \
                - [figures::interpolate $sweep_x $sweep_y [expr {-$x}]]) / 2.0}]
            lappend points $x $odd
        }
    }
    if {[llength $points] < 12} {
        error "the sweep holds too few points on both sides of zero"
    }
    lassign $points x_first y_first
    set slope [expr {$y_first / $x_first}]
    if {$slope <= 0} {
        error "the output falls as the EMF rises (slope $slope)"
    }

    set fit_x {}
    set fit_y {}
    set reached 0
    foreach {x y} $points {
        set compression_db [expr {20.0 * log10(max($y, 1e-12) / ($slope * $x))}]
        lappend fit_x $x
        lappend fit_y $y
        if {$compression_db <= -$compression_reach_db} {
            set reached 1
            break
        }
    }
    if {!$reached} {
        error [format "the sweep ends at %.3f V of EMF before %.1f dB of compression" \
            [lindex $fit_x end] $compression_reach_db]
    }

    set objective [list apply {{fit_x fit_y log_gain log_vsat} {
        set gain [expr {exp($log_gain)}]
        set vsat [expr {exp($log_vsat)}]
        set sum 0.0
        foreach x $fit_x y $fit_y {
            set sum [expr {$sum + (log($vsat * tanh($gain * $x / $vsat) / $y)) ** 2}]
        }
        return $sum
    }} $fit_x $fit_y]
    set start [list [expr {log($slope)}] [expr {log(1.5 * [lindex $fit_y end])}]]
    foreach round {1 2 3} {
        set result [math::optimize::nelderMead $objective $start -scale {0.05 0.2} -ftol 1e-12 -maxiter 4000]
        set start [dict get $result x]
    }
    lassign [lmap value [dict get $result x] {expr {exp($value)}}] gain vsat

    set worst_db 0.0
    foreach x $fit_x y $fit_y {
        set error_db [expr {20.0 * log10($vsat * tanh($gain * $x / $vsat) / $y)}]
        set worst_db [expr {max($worst_db, abs($error_db))}]
    }
    if {$worst_db > $compression_error_db} {
        error [format "the tanh misses the sweep by %.3f dB up to %.1f dB of compression (at most %.2f dB)" \
            $worst_db $compression_reach_db $compression_error_db]
    }
    return [dict create dc_gain $gain vsat $vsat offset $offset fit_to_emf [lindex $fit_x end] \
        compression_error_db $worst_db]
}

# ------------------------------------------------------------------------------
# Detector law
# ------------------------------------------------------------------------------

# Least squares of held = slope swing + offset + log ln(swing) over the
# measured steps.
proc model_fit::law {swings helds} {
    variable law_error_v
    if {[llength $swings] < 4 || [llength $swings] != [llength $helds]} {
        error "the law needs at least four steps of swing and held level"
    }
    foreach swing $swings held $helds {
        if {$swing <= 0} {
            error "a swing of $swing Vppd is not positive"
        }
    }
    figures::check_increasing $swings "the detector's swing"
    figures::check_increasing $helds "the detector's held level"

    # normal equations, basis {swing 1 ln(swing)}
    set matrix [lrepeat 3 [lrepeat 3 0.0]]
    set vector [lrepeat 3 0.0]
    foreach swing $swings held $helds {
        set basis [list $swing 1.0 [expr {log($swing)}]]
        for {set i 0} {$i < 3} {incr i} {
            lset vector $i [expr {[lindex $vector $i] + [lindex $basis $i] * $held}]
            for {set j 0} {$j < 3} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] + [lindex $basis $i] * [lindex $basis $j]}]
            }
        }
    }
    lassign [solve3 $matrix $vector] slope offset log_term

    set worst 0.0
    foreach swing $swings held $helds {
        set fitted [expr {$slope * $swing + $offset + $log_term * log($swing)}]
        set worst [expr {max($worst, abs($fitted - $held))}]
    }
    if {$worst > $law_error_v} {
        error [format "the law misses a step by %.2f mV (at most %.1f mV)" [expr {$worst * 1e3}] \
            [expr {$law_error_v * 1e3}]]
    }
    return [dict create law_slope $slope law_offset $offset law_log $log_term law_error_v $worst]
}

# Gaussian elimination with partial pivoting, 3 by 3.
proc model_fit::solve3 {matrix vector} {
    for {set column 0} {$column < 3} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < 3} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-15} {
            error "the law's equations are singular"
        }
        set swap [lindex $matrix $column]
        lset matrix $column [lindex $matrix $pivot]
        lset matrix $pivot $swap
        set swap [lindex $vector $column]
        lset vector $column [lindex $vector $pivot]
        lset vector $pivot $swap
        for {set row [expr {$column + 1}]} {$row < 3} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            for {set k $column} {$k < 3} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $column $k]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $column]}]
        }
    }
    set result [lrepeat 3 0.0]
    for {set row 2} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set k [expr {$row + 1}]} {$k < 3} {incr k} {
            set sum [expr {$sum - [lindex $matrix $row $k] * [lindex $result $k]}]
        }
        lset result $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $result
}

# ------------------------------------------------------------------------------
# Ladder
# ------------------------------------------------------------------------------

# The 32 tap drops, code 0 first, each above the one before.
proc model_fit::ladder {rows} {
    if {[llength $rows] != 32} {
        error "the ladder gives [llength $rows] taps, not 32"
    }
    set drops {}
    set expected 0
    foreach row $rows {
        lassign $row code drop
        if {$code != $expected} {
            error "ladder tap $expected is missing (found $code)"
        }
        lappend drops $drop
        incr expected
    }
    if {[lindex $drops 0] <= 0} {
        error "the ladder's first drop [lindex $drops 0] V is not positive"
    }
    figures::check_increasing $drops "the ladder's drop"
    return $drops
}
