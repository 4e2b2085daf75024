# ------------------------------------------------------------------------------
# eye_figures.tcl   PRBS7 eye height and width at 28 Gb/s
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] lib figures.tcl]
source [file join [file dirname [info script]] lib waveform.tcl]
source [file join [file dirname [info script]] lib prbs7.tcl]

set coarse_phases 32
set eye_phases    256

# ------------------------------------------------------------------------------
# Pattern and window
# ------------------------------------------------------------------------------

proc signed_pattern {} {
    set signs {}
    foreach bit [prbs7::pattern] {
        lappend signs [expr {$bit ? 1.0 : -1.0}]
    }
    return $signs
}

# Whole pattern periods after the first, which is left for settling.
proc usable_periods {wave interval} {
    set period [expr {127 * $interval}]
    if {[dict get $wave start] > $period + 1e-15} {
        error "the waveform starts at [dict get $wave start] s, after the first pattern period ends"
    }
    set periods [expr {int(floor([dict get $wave end] / $period * (1 + 1e-9))) - 1}]
    if {$periods < 1} {
        error "the waveform ends at [dict get $wave end] s, before two pattern periods ([expr {2 * $period}] s)"
    }
    return $periods
}

# ------------------------------------------------------------------------------
# Latency
# ------------------------------------------------------------------------------

# Delay at which the output best matches the pattern, for bit n sampled at
# n UI + delay. Samples are taken from the second period on and folded onto
# one period, so every delay sees each bit equally often and a DC offset
# cannot move the peak.
proc channel_delay {wave signs interval periods} {
    global coarse_phases
    set best -Inf
    set peak 0.0
    for {set j 0} {$j < $coarse_phases} {incr j} {
        set phase [expr {$j * $interval / $coarse_phases}]
        set folded [lrepeat 127 0.0]
        for {set k 127} {$k < 127 * ($periods + 1)} {incr k} {
            set q [expr {$k % 127}]
            lset folded $q [expr {[lindex $folded $q] + [waveform::at $wave [expr {$k * $interval + $phase}]]}]
        }
        for {set shift 0} {$shift < 127} {incr shift} {
            set sum 0.0
            for {set q 0} {$q < 127} {incr q} {
                set sum [expr {$sum + [lindex $folded $q] * [lindex $signs [expr {($q - $shift) % 127}]]}]
            }
            if {$sum > $best} {
                set best $sum
                set peak [expr {$shift * $interval + $phase}]
            }
        }
    }
    return $peak
}

# ------------------------------------------------------------------------------
# Eye
# ------------------------------------------------------------------------------

# Least 1 less greatest 0 over every bit after the first period, sampled at
# n UI + delay.
proc eye_height {wave bits interval delay} {
    set period [expr {127 * $interval}]
    set first [expr {int(ceil(($period - $delay) / $interval - 1e-9))}]
    set last [expr {int(floor(([dict get $wave end] - $delay) / $interval + 1e-9))}]
    set lowest_one Inf
    set highest_zero -Inf
    for {set n $first} {$n <= $last} {incr n} {
        set value [waveform::at $wave [expr {$n * $interval + $delay}]]
        if {[lindex $bits [expr {$n % 127}]]} {
            set lowest_one [expr {min($lowest_one, $value)}]
        } else {
            set highest_zero [expr {max($highest_zero, $value)}]
        }
    }
    return [expr {$lowest_one - $highest_zero}]
}

# Heights over two UI about the correlation peak, so the whole eye is seen
# wherever the peak lies in it. Away from the eye each sample meets its
# neighbouring bit, which the pattern leaves uncorrelated, so it stays closed.
proc eye_scan {wave interval peak} {
    global eye_phases
    set bits [prbs7::pattern]
    set step [expr {2.0 * $interval / $eye_phases}]
    set scan {}
    for {set i 0} {$i < $eye_phases} {incr i} {
        set delay [expr {$peak - $interval + ($i + 0.5) * $step}]
        lappend scan $delay [eye_height $wave $bits $interval $delay]
    }
    return $scan
}

proc output_swing {wave interval} {
    set period [expr {127 * $interval}]
    set start [dict get $wave start]
    set step [dict get $wave step]
    set first [expr {int(ceil(($period - $start) / $step - 1e-6))}]
    set values [lrange [dict get $wave values] $first end]
    return [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

if {[info script] eq $::argv0} {
    figures::main [info script] {
        set folder [figures::run_folder $argv]
        set wave [waveform::read_differential [figures::input_file $folder prbs.dat]]
        set interval [expr {1.0 / $prbs7::rate}]
        set periods [usable_periods $wave $interval]
        set peak [channel_delay $wave [signed_pattern] $interval $periods]

        set best -Inf
        set open 0
        foreach {delay height} [eye_scan $wave $interval $peak] {
            if {$height > $best} {
                set best $height
                set best_delay $delay
            }
            if {$height > 0} {
                incr open
            }
        }
        set width_ps [expr {$open * 2.0 * $interval / $eye_phases * 1e12}]
        figures::print [list \
            eye_height_v $best \
            eye_width_ps $width_ps \
            out_vppd     [output_swing $wave $interval]]
        puts [format "best sampling: %.2f ps after the source bit starts, modulo one pattern period" [expr {$best_delay * 1e12}]]
    }
}
