# ------------------------------------------------------------------------------
# transfer_plot.tcl   plot of the read chain's transfer curve
# ------------------------------------------------------------------------------

# The PNG that this script writes is generated: rerun `make transfer` rather
# than editing it.

set edges_file [lindex $argv 0]
set png_file   [lindex $argv 1]
if {$edges_file eq "" || $png_file eq ""} {
    puts stderr "usage: transfer_plot.tcl EDGES PNG"
    exit 1
}
if {[auto_execok gnuplot] eq ""} {
    puts stderr "transfer_plot.tcl: gnuplot is not installed"
    exit 1
}

# staircase: each edge n starts code n
set channel [open $edges_file r]
set lines [split [read $channel] \n]
close $channel
set steps {}
foreach line $lines {
    set words [regexp -all -inline {\S+} $line]
    if {[llength $words] < 2 || [string index [lindex $words 0] 0] eq "#"} {
        continue
    }
    lassign $words code swing
    if {[string is double -strict $swing]} {
        lappend steps [list $swing $code]
    }
}
if {[llength $steps] == 0} {
    puts stderr "transfer_plot.tcl: $edges_file holds no edges"
    exit 1
}
set data [file rootname $png_file].steps
set data [file join [file dirname $edges_file] [file tail $data]]
set channel [open $data w]
puts $channel "0.30 0"
foreach step [lsort -real -index 0 $steps] {
    lassign $step swing code
    puts $channel "$swing [expr {$code - 1}]"
    puts $channel "$swing $code"
}
puts $channel "1.40 31"
close $channel

# code law of the specification
set script [string map [list @DATA@ $data @PNG@ $png_file] {
set terminal pngcairo noenhanced size 640,420 font ",10"
set output "@PNG@"
set xlabel "output swing (Vppd)"
set ylabel "swing code"
set xrange [0.3:1.4]
set yrange [-1:32]
set grid
set key left top
law(x) = x < 0.35 - 0.95 / 62 ? 0 : (x > 1.3 + 0.95 / 62 ? 31 : floor((x - 0.35) * 31 / 0.95 + 0.5))
plot law(x) with lines dashtype 2 lc rgb "gray50" title "code law", \
     "@DATA@" with lines lw 2 lc rgb "navy" title "read chain, schematic"
}]
if {[catch {exec gnuplot << $script} message]} {
    puts stderr "transfer_plot.tcl: gnuplot failed: $message"
    exit 1
}
