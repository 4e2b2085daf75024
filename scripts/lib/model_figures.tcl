# ------------------------------------------------------------------------------
# model_figures.tcl   compression and eye figures of the chain and the model
# ------------------------------------------------------------------------------

namespace eval model_figures {
    variable pi 3.141592653589793
}

# ------------------------------------------------------------------------------
# Tone steps
# ------------------------------------------------------------------------------

# Amplitude of the tone at frequency in values sampled every step seconds,
# from one whole number of periods.
proc model_figures::amplitude {values step frequency} {
    variable pi
    set count [llength $values]
    if {$count < 8} {
        error "a window of $count samples is too short for a DFT"
    }
    set sine 0.0
    set cosine 0.0
    set n 0
    foreach value $values {
        set angle [expr {2.0 * $pi * $frequency * $n * $step}]
        set sine [expr {$sine + $value * sin($angle)}]
        set cosine [expr {$cosine + $value * cos($angle)}]
        incr n
    }
    return [expr {2.0 * hypot($sine, $cosine) / $count}]
}

# Splits a record {time emf out} into amplitude steps of step_s each and
# returns {input_amplitude output_amplitude} for each step, from the last
# period of the step (the whole step when it is one period long). The time
# grid must be uniform.
proc model_figures::tone_steps {table path frequency step_s} {
    set times   [figures::column $table time $path]
    set inputs  [figures::column $table emf $path]
    set outputs [figures::column $table out $path]
    set count [llength $times]
    set start [lindex $times 0]
    set sample [expr {([lindex $times end] - $start) / ($count - 1)}]
    if {$sample <= 0} {
        error "$path: time does not rise"
    }
    set per_period [expr {1.0 / $frequency / $sample}]
    set per_step [expr {$step_s / $sample}]
    if {abs($per_period - round($per_period)) > 1e-3 || abs($per_step - round($per_step)) > 1e-3} {
        error "$path: a sample of $sample s divides neither the period nor the step evenly"
    }
    set per_period [expr {int(round($per_period))}]
    set per_step [expr {int(round($per_step))}]
    set steps [expr {($count - 1) / $per_step}]
    if {$steps < 3} {
        error "$path holds $steps amplitude steps, fewer than 3"
    }
    set result {}
    for {set k 0} {$k < $steps} {incr k} {
        set first [expr {($k + 1) * $per_step - $per_period}]
        set last [expr {$first + $per_period - 1}]
        lappend result [list \
            [amplitude [lrange $inputs $first $last] $sample $frequency] \
            [amplitude [lrange $outputs $first $last] $sample $frequency]]
    }
    return $result
}

# Output swing (2 x fundamental amplitude, Vppd) at which the gain falls
# 1 dB below that of the first step. The output in dB is interpolated
# against the compression in dB through the two steps about 1 dB and the
# step before them (a parabola), which holds a tanh to 0.1 %. Input
# amplitudes must rise.
proc model_figures::p1db {steps} {
    if {[llength $steps] < 3} {
        error "[llength $steps] tone steps are too few for a compression point"
    }
    lassign [lindex $steps 0] input output
    if {$input <= 0 || $output <= 0} {
        error "the first tone step has no signal (input $input, output $output)"
    }
    set reference [expr {$output / $input}]
    set compressions {}
    set outputs {}
    set previous_input 0.0
    set index 0
    foreach step $steps {
        lassign $step input output
        if {$input <= $previous_input} {
            error "the tone's input amplitude does not rise at step $index"
        }
        if {$output <= 0} {
            error "tone step $index has no output"
        }
        lappend compressions [expr {20.0 * log10($output / $input / $reference)}]
        lappend outputs [expr {20.0 * log10($output)}]
        set previous_input $input
        incr index
    }

    set crossing -1
    for {set index 1} {$index < [llength $steps]} {incr index} {
        if {[lindex $compressions $index] <= -1.0} {
            set crossing $index
            break
        }
    }
    if {$crossing < 0} {
        error [format "the gain falls only %.2f dB over the tone steps, not 1 dB" [lindex $compressions end]]
    }
    set first [expr {max(0, $crossing - 2)}]
    set xs [lrange $compressions $first [expr {$first + 2}]]
    set ys [lrange $outputs $first [expr {$first + 2}]]
    if {[llength $xs] < 3} {
        error "too few tone steps about 1 dB of compression"
    }
    set output_db 0.0
    for {set i 0} {$i < 3} {incr i} {
        set term [lindex $ys $i]
        for {set j 0} {$j < 3} {incr j} {
            if {$j != $i} {
                set term [expr {$term * (-1.0 - [lindex $xs $j]) / ([lindex $xs $i] - [lindex $xs $j])}]
            }
        }
        set output_db [expr {$output_db + $term}]
    }
    return [expr {2.0 * pow(10.0, $output_db / 20.0)}]
}

# ------------------------------------------------------------------------------
# Eyes
# ------------------------------------------------------------------------------

# Reads an eye record: one line a symbol, its level (0 to levels - 1), then
# its samples. Returns {symbols columns}, columns holding one list per
# sample phase.
proc model_figures::read_eye {path levels} {
    set channel [open $path r]
    set symbols {}
    set columns {}
    set width -1
    set line_number 0
    while {[gets $channel line] >= 0} {
        incr line_number
        set words [regexp -all -inline {\S+} $line]
        if {$width < 0} {
            set width [expr {[llength $words] - 1}]
            if {$width < 4} {
                close $channel
                error "$path line 1: expected a level and at least four samples"
            }
            set columns [lrepeat $width {}]
        }
        if {[llength $words] != $width + 1} {
            close $channel
            error "$path line $line_number: [llength $words] fields, not [expr {$width + 1}]"
        }
        set symbol [lindex $words 0]
        if {![string is integer -strict $symbol] || $symbol < 0 || $symbol >= $levels} {
            close $channel
            error "$path line $line_number: level '$symbol' is not one of 0 to [expr {$levels - 1}]"
        }
        lappend symbols $symbol
        set phase 0
        foreach word [lrange $words 1 end] {
            if {![figures::is_number $word]} {
                close $channel
                error "$path line $line_number: '$word' is not a number"
            }
            lset columns $phase end+1 $word
            incr phase
        }
    }
    close $channel
    if {[llength $symbols] < 64} {
        error "$path holds [llength $symbols] symbols, too few for an eye"
    }
    for {set level 0} {$level < $levels} {incr level} {
        if {[lsearch -exact $symbols $level] < 0} {
            error "$path never sends level $level"
        }
    }
    return [list $symbols $columns]
}

# Eye at one delay, phase + width x lag samples after the start of each
# symbol: {least_opening swing openings}, where each opening is the least
# sample of a level less the greatest of the level below, and swing is the
# mean of the top level less that of the bottom one.
proc model_figures::eye_at {symbols columns levels phase lag} {
    set values [lrange [lindex $columns $phase] $lag end]
    set count [llength $values]
    for {set level 0} {$level < $levels} {incr level} {
        set lowest($level) Inf
        set highest($level) -Inf
        set sum($level) 0.0
        set number($level) 0
    }
    foreach symbol [lrange $symbols 0 [expr {$count - 1}]] value $values {
        if {$value < $lowest($symbol)} {
            set lowest($symbol) $value
        }
        if {$value > $highest($symbol)} {
            set highest($symbol) $value
        }
        set sum($symbol) [expr {$sum($symbol) + $value}]
        incr number($symbol)
    }
    set openings {}
    for {set level 1} {$level < $levels} {incr level} {
        lappend openings [expr {$lowest($level) - $highest([expr {$level - 1}])}]
    }
    set top [expr {$levels - 1}]
    set swing [expr {$sum($top) / $number($top) - $sum(0) / $number(0)}]
    return [list [tcl::mathfunc::min {*}$openings] $swing $openings]
}

# Best delay over lags of 0 to 3 symbols: every fourth phase first, then
# every phase about the best of those. Returns a dict of delay (in samples),
# least_opening, swing and openings.
proc model_figures::eye {symbols columns levels} {
    set width [llength $columns]
    set best_delay -1
    set best -Inf
    set coarse [expr {max(1, $width / 8)}]
    for {set delay 0} {$delay < 4 * $width} {incr delay $coarse} {
        lassign [eye_at $symbols $columns $levels [expr {$delay % $width}] [expr {$delay / $width}]] least
        if {$least > $best} {
            set best $least
            set best_delay $delay
        }
    }
    set centre $best_delay
    for {set delay [expr {max(0, $centre - $coarse)}]} {$delay <= $centre + $coarse} {incr delay} {
        lassign [eye_at $symbols $columns $levels [expr {$delay % $width}] [expr {$delay / $width}]] least
        if {$least > $best} {
            set best $least
            set best_delay $delay
        }
    }
    lassign [eye_at $symbols $columns $levels [expr {$best_delay % $width}] [expr {$best_delay / $width}]] \
        least swing openings
    if {$swing <= 0} {
        error "the eye's top level lies below its bottom level"
    }
    return [dict create delay $best_delay least_opening $least swing $swing openings $openings]
}
