# ------------------------------------------------------------------------------
# waveform.tcl   differential outputs on a uniform time grid
# ------------------------------------------------------------------------------

namespace eval waveform {}

# Reads time, v(outp) and v(outn) from a wrdata table. Returns a dict with
# start, step, end and values (outp - outn). Steps may differ by 1 % because
# wrdata prints nine digits.
proc waveform::read_differential {path} {
    set table [figures::read_table $path]
    set times [figures::column $table time $path]
    set positive [figures::column $table v(outp) $path]
    set negative [figures::column $table v(outn) $path]
    set count [llength $times]
    if {$count < 3} {
        error "$path holds only $count time points"
    }
    set start [lindex $times 0]
    set end [lindex $times end]
    set step [expr {($end - $start) / ($count - 1)}]
    if {$step <= 0.0} {
        error "$path: time does not rise"
    }
    set previous $start
    foreach time [lrange $times 1 end] {
        if {abs($time - $previous - $step) > 0.01 * $step} {
            error "$path: the time grid is not uniform near $time s (linearize the vectors)"
        }
        set previous $time
    }
    set values {}
    foreach p $positive n $negative {
        lappend values [expr {$p - $n}]
    }
    return [dict create start $start step $step end $end values $values]
}

# Linear interpolation on the grid. The time must lie inside it.
proc waveform::at {wave time} {
    set start [dict get $wave start]
    set position [expr {($time - $start) / [dict get $wave step]}]
    set values [dict get $wave values]
    set last [expr {[llength $values] - 1}]
    if {$position < -1e-6 || $position > $last + 1e-6} {
        error "time $time s lies outside the waveform"
    }
    set index [expr {min(max(int(floor($position)), 0), $last - 1)}]
    set fraction [expr {$position - $index}]
    set low [lindex $values $index]
    return [expr {$low + ([lindex $values $index+1] - $low) * $fraction}]
}
