# ------------------------------------------------------------------------------
# thd_plot.tcl   THD against output swing at 2 GHz
# ------------------------------------------------------------------------------

# The PNG that this script writes is generated: rerun `make plots` rather than
# editing it. The argument FOLDER is a run folder of the thd_sweep bench,
# holding one record thd_SWING.dat for each nominal swing.

source [file join [file dirname [info script]] thd_figures.tcl]

# ------------------------------------------------------------------------------
# Points
# ------------------------------------------------------------------------------

# Rows of measured output swing (Vppd) and THD (%), in order of swing.
proc thd_points {folder} {
    global default_tone_hz top_harmonic
    set records [glob -nocomplain -directory $folder thd_*.dat]
    if {[llength $records] < 2} {
        error "$folder holds [llength $records] records thd_*.dat, fewer than two"
    }
    set rows {}
    foreach record $records {
        set wave [waveform::read_differential $record]
        set figures [distortion_figures [harmonic_amplitudes $wave $default_tone_hz $top_harmonic]]
        lappend rows [list [dict get $figures out_vppd] [dict get $figures thd_pct]]
    }
    return [lsort -real -index 0 $rows]
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

if {[info script] eq $::argv0} {
    figures::main [info script] {
        lassign $argv folder png
        if {$folder eq "" || $png eq ""} {
            error "usage: thd_plot.tcl FOLDER PNG"
        }
        if {[auto_execok gnuplot] eq ""} {
            error "gnuplot is not installed"
        }
        set data [file join $folder swing_thd.dat]
        set channel [open $data w]
        foreach row [thd_points $folder] {
            puts $channel [format "%.5f %.5f" {*}$row]
        }
        close $channel

        set script [string map [list @PNG@ $png @DATA@ $data] {
set terminal pngcairo noenhanced size 640,420 font ",10"
set output "@PNG@"
set xlabel "output swing (Vppd)"
set ylabel "THD, harmonics 2 to 6 (%)"
set logscale y
set yrange [0.01:100]
set xrange [0:2]
set grid
set key left top
set arrow from 1.0,0.01 to 1.0,100 nohead dt 3 lc rgb "gray40"
plot "@DATA@" using 1:2 with linespoints lw 2 pt 7 lc rgb "#1f4e9a" title "2 GHz tone, typ", \
     3 with lines dt 3 lc rgb "gray40" title "3 % limit at 1.0 Vppd"
}]
        if {[catch {exec gnuplot << $script} message]} {
            error "gnuplot failed: $message"
        }
    }
}
