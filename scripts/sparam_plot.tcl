# ------------------------------------------------------------------------------
# sparam_plot.tcl   Sdd21, Sdd11 and Sdd22 plot over corners
# ------------------------------------------------------------------------------

# The PNG that this script writes is generated: rerun `make plots` rather than
# editing it. Each argument after the PNG is LABEL=FOLDER, a run folder of the
# sparam bench holding sparam_load.dat.

source [file join [file dirname [info script]] sparam_figures.tcl]

# ------------------------------------------------------------------------------
# Curves
# ------------------------------------------------------------------------------

# Rows of frequency in GHz, Sdd21, Sdd11 and Sdd22 in dB. The gain is taken
# into the modulator (network load), the return losses between 50 ohm ports
# (network port), as the sparam bench judges them.
proc sparam_curves {folder} {
    set load [read_network $folder load]
    set port [read_network $folder port]
    if {[dict get $load frequencies] ne [dict get $port frequencies]} {
        error "$folder: the load and port networks have different frequency grids"
    }
    set gain   [lmap value [mixed_curve $load dd 2 1] {complex::db $value}]
    set input  [lmap value [mixed_curve $port dd 1 1] {complex::db $value}]
    set output [lmap value [mixed_curve $port dd 2 2] {complex::db $value}]
    set rows {}
    foreach frequency [dict get $load frequencies] a $gain b $input c $output {
        lappend rows [list [expr {$frequency / 1e9}] $a $b $c]
    }
    return $rows
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

if {[info script] eq $::argv0} {
    figures::main [info script] {
        if {[llength $argv] < 2} {
            error "usage: sparam_plot.tcl PNG LABEL=FOLDER ..."
        }
        if {[auto_execok gnuplot] eq ""} {
            error "gnuplot is not installed"
        }
        set png [lindex $argv 0]
        set data_folder [file dirname [file normalize [lindex [split [lindex $argv 1] =] 1]]]

        set gain_plots {}
        set match_plots {}
        set index 0
        foreach argument [lrange $argv 1 end] {
            if {![regexp {^([^=]+)=(.+)$} $argument -> label folder]} {
                error "'$argument' is not LABEL=FOLDER"
            }
            incr index
            set data [file join $data_folder sparam_plot_$index.dat]
            set channel [open $data w]
            foreach row [sparam_curves $folder] {
                puts $channel [join $row " "]
            }
            close $channel
            lappend gain_plots "\"$data\" using 1:2 with lines lw 2 lc $index title \"$label\""
            lappend match_plots "\"$data\" using 1:3 with lines lw 2 lc $index title \"Sdd11 $label\"" \
                "\"$data\" using 1:4 with lines lw 2 dt 2 lc $index title \"Sdd22 $label\""
        }

        set script [string map [list @PNG@ $png @GAIN@ [join $gain_plots ", "] @MATCH@ [join $match_plots ", "]] {
set terminal pngcairo noenhanced size 720,640 font ",10"
set output "@PNG@"
set multiplot layout 2,1
set grid
set logscale x
set xrange [0.1:100]
set xlabel "frequency (GHz)"
set ylabel "Sdd21 (dB)"
set yrange [-10:20]
set key left bottom
plot @GAIN@, 12 with lines dt 3 lc rgb "gray40" title "12 dB limit"
set ylabel "return loss (dB)"
set yrange [-40:0]
set key left top
plot @MATCH@, (x <= 14 ? -10 : 1/0) with lines dt 3 lc rgb "gray40" title "-10 dB limit to 14 GHz"
unset multiplot
}]
        if {[catch {exec gnuplot << $script} message]} {
            error "gnuplot failed: $message"
        }
    }
}
