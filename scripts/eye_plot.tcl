# ------------------------------------------------------------------------------
# eye_plot.tcl   transistor PRBS7 eye diagram
# ------------------------------------------------------------------------------

# The PNG that this script writes is generated: rerun `make plots` rather than
# editing it. The argument FOLDER is a run folder of the prbs bench.

source [file join [file dirname [info script]] eye_figures.tcl]

# ------------------------------------------------------------------------------
# Folding
# ------------------------------------------------------------------------------

# Traces two UI wide, centred on the best sampling instant, each trace a block
# of time in ps and differential voltage, blank lines between traces.
proc eye_traces {wave interval centre} {
    set period [expr {127 * $interval}]
    set start [dict get $wave start]
    set step [dict get $wave step]
    set width [expr {2.0 * $interval}]
    set lines {}
    set previous_slot ""
    set index 0
    foreach value [dict get $wave values] {
        set time [expr {$start + $index * $step}]
        incr index
        if {$time < $period} {
            continue
        }
        set offset [expr {$time - $centre + $interval}]
        set slot [expr {int(floor($offset / $width))}]
        if {$previous_slot ne "" && $slot != $previous_slot} {
            lappend lines ""
        }
        set previous_slot $slot
        set position [expr {($offset - $slot * $width - $interval) * 1e12}]
        lappend lines [format "%.3f %.5f" $position $value]
    }
    return $lines
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

if {[info script] eq $::argv0} {
    figures::main [info script] {
        lassign $argv folder png
        if {$folder eq "" || $png eq ""} {
            error "usage: eye_plot.tcl FOLDER PNG"
        }
        if {[auto_execok gnuplot] eq ""} {
            error "gnuplot is not installed"
        }
        set wave [waveform::read_differential [figures::input_file $folder prbs.dat]]
        set interval [expr {1.0 / $prbs7::rate}]
        set periods [usable_periods $wave $interval]
        set peak [channel_delay $wave [signed_pattern] $interval $periods]
        # The height is flat across the open eye, so the plot is centred on
        # the middle of the open part rather than on its highest sample.
        set scan [eye_scan $wave $interval $peak]
        set best -Inf
        foreach {delay height} $scan {
            set best [expr {max($best, $height)}]
        }
        if {$best <= 0} {
            error "the eye is closed"
        }
        set open {}
        foreach {delay height} $scan {
            if {$height > 0.5 * $best} {
                lappend open $delay
            }
        }
        set centre [expr {([tcl::mathfunc::min {*}$open] + [tcl::mathfunc::max {*}$open]) / 2.0}]

        set data [file join $folder eye_plot.dat]
        set channel [open $data w]
        puts $channel [join [eye_traces $wave $interval $centre] \n]
        close $channel

        set half [expr {$interval * 1e12}]
        set title [format "PRBS7, 28 Gb/s, eye height %.2f V" $best]
        set script [string map [list @PNG@ $png @DATA@ $data @HALF@ $half @TITLE@ $title] {
set terminal pngcairo noenhanced size 640,420 font ",10"
set output "@PNG@"
set title "@TITLE@"
set xlabel "time from the sampling instant (ps)"
set ylabel "differential output (V)"
set xrange [-@HALF@:@HALF@]
set grid
unset key
plot "@DATA@" using 1:2 with lines lw 0.6 lc rgb "#1f4e9a"
}]
        if {[catch {exec gnuplot << $script} message]} {
            error "gnuplot failed: $message"
        }
    }
}
