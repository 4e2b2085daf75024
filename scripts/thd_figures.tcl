# ------------------------------------------------------------------------------
# thd_figures.tcl   harmonic distortion of the differential output
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] lib figures.tcl]
source [file join [file dirname [info script]] lib waveform.tcl]

set default_tone_hz  2e9
set analysis_periods 4
set top_harmonic     6

# ------------------------------------------------------------------------------
# Fourier analysis
# ------------------------------------------------------------------------------

# Amplitude of harmonic k over the last four periods of the tone,
#   H_k = (2 / T) |integral x(t) exp(-j 2 pi k f t) dt|,
# by the trapezoid rule on the samples. Earlier periods are left out, so a
# record that starts before the output settles still reads right. The window
# opens between two samples, so its first piece starts from an interpolated
# value. With a whole number of samples per period this is the DFT.
proc harmonic_amplitudes {wave tone count} {
    global analysis_periods
    set start [dict get $wave start]
    set step [dict get $wave step]
    set end [dict get $wave end]
    set values [dict get $wave values]

    set periods [expr {int(floor(($end - $start) * $tone * (1 + 1e-9)))}]
    if {$periods < $analysis_periods} {
        error "the file holds $periods whole periods of $tone Hz, fewer than $analysis_periods"
    }
    set window [expr {$analysis_periods / $tone}]
    set open [expr {$end - $window}]
    set first [expr {int(ceil(($open - $start) / $step - 1e-6))}]

    set amplitudes {}
    for {set k 1} {$k <= $count} {incr k} {
        set omega [expr {2.0 * acos(-1) * $k * $tone}]
        set previous_time $open
        set previous_value [waveform::at $wave $open]
        set real 0.0
        set imaginary 0.0
        for {set i $first} {$i < [llength $values]} {incr i} {
            set time [expr {$start + $i * $step}]
            set value [lindex $values $i]
            set width [expr {$time - $previous_time}]
            set real [expr {$real + 0.5 * $width * ($previous_value * cos($omega * $previous_time) + $value * cos($omega * $time))}]
            set imaginary [expr {$imaginary - 0.5 * $width * ($previous_value * sin($omega * $previous_time) + $value * sin($omega * $time))}]
            set previous_time $time
            set previous_value $value
        }
        lappend amplitudes [expr {2.0 / $window * hypot($real, $imaginary)}]
    }
    return $amplitudes
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

# A fundamental under 1 uV is rounding noise, so the ratios would mean
# nothing. A harmonic that comes out as exactly zero is printed at -300 dBc,
# because a logarithm of zero has no value.
proc distortion_figures {amplitudes} {
    set fundamental [lindex $amplitudes 0]
    if {$fundamental < 1e-6} {
        error [format "the output holds no tone at the fundamental (%.3g V)" $fundamental]
    }
    set power 0.0
    set relative {}
    foreach amplitude [lrange $amplitudes 1 end] {
        set power [expr {$power + $amplitude ** 2}]
        set ratio [expr {$amplitude / $fundamental}]
        lappend relative [expr {$ratio > 1e-15 ? 20.0 * log10($ratio) : -300.0}]
    }
    set figures [list \
        thd_pct  [expr {sqrt($power) / $fundamental * 100.0}] \
        out_vppd [expr {2.0 * $fundamental}]]
    set k 2
    foreach level $relative {
        lappend figures h${k}_dbc $level
        incr k
    }
    return $figures
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

if {[info script] eq $::argv0} {
    figures::main [info script] {
        set folder [figures::run_folder $argv]
        set tone $default_tone_hz
        if {[llength $argv] > 1} {
            set tone [figures::number [lindex $argv 1] "tone frequency"]
            if {$tone <= 0} {
                error "tone frequency $tone Hz is not positive"
            }
        }
        set wave [waveform::read_differential [figures::input_file $folder thd.dat]]
        figures::print [distortion_figures [harmonic_amplitudes $wave $tone $top_harmonic]]
    }
}
