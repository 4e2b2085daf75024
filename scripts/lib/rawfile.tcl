# ------------------------------------------------------------------------------
# rawfile.tcl   ngspice ASCII raw file reading
# ------------------------------------------------------------------------------

namespace eval rawfile {}

# Reads the one plot whose name starts with plot_name and returns a dict of
# variable name (lower case) to its values, for the scale and the names in
# wanted. ASCII values are read line by line, because a raw file of every
# node of a transient can be large. Binary values are read a point at a time.
proc rawfile::read_plot {path plot_name wanted} {
    set channel [open $path r]
    fconfigure $channel -translation binary
    try {
        return [read_channel $channel $path $plot_name $wanted]
    } finally {
        close $channel
    }
}

proc rawfile::next_line {channel path line_name} {
    upvar 1 $line_name line
    while {[gets $channel text] >= 0} {
        incr line
        if {[string trim $text] ne ""} {
            return $text
        }
    }
    error "$path ends early, after line $line"
}

proc rawfile::read_channel {channel path plot_name wanted} {
    set found {}
    set line 0
    while {[gets $channel text] >= 0} {
        incr line
        if {[string trim $text] eq ""} {
            continue
        }
        if {![regexp {^Title:} $text]} {
            error "$path line $line: expected a plot header, found '$text'"
        }

        # Header
        set header [dict create]
        while {![regexp {^Variables:} $text]} {
            if {[regexp {^([^:]+):\s*(.*)$} $text -> key value]} {
                dict set header $key [string trim $value]
            }
            set text [next_line $channel $path line]
        }
        foreach key {Plotname Flags {No. Variables} {No. Points}} {
            if {![dict exists $header $key]} {
                error "$path: a plot header has no '$key' line"
            }
        }
        set plot [dict get $header Plotname]
        set variables [dict get $header {No. Variables}]
        set points [dict get $header {No. Points}]
        if {![string is integer -strict $variables] || ![string is integer -strict $points] || $variables < 1} {
            error "$path: bad variable or point count in the header of $plot"
        }
        set names {}
        for {set index 0} {$index < $variables} {incr index} {
            set text [next_line $channel $path line]
            if {![regexp {^\s*(\d+)\s+(\S+)\s+\S+} $text -> number name] || $number != $index} {
                error "$path line $line: expected variable $index, found '$text'"
            }
            lappend names [string tolower $name]
        }
        set format [string trim [next_line $channel $path line]]
        if {$format ni {Values: Binary:}} {
            error "$path line $line: expected 'Values:' or 'Binary:'"
        }

        # Values, kept only for the plot asked for
        set take [string match "$plot_name*" $plot]
        set complex [expr {[string first complex [dict get $header Flags]] >= 0}]
        if {$take && $complex} {
            error "$path: plot $plot is complex"
        }
        if {$take && [llength $found] > 0} {
            error "$path holds more than one plot named $plot_name"
        }
        if {$take && $points == 0} {
            error "$path: plot $plot holds no points"
        }
        set keep {}
        foreach name $names {
            lappend keep [expr {$take && ($name in $wanted || $name eq [lindex $names 0])}]
        }
        if {$format eq "Binary:"} {
            set columns [read_binary $channel $path $plot $names $keep $points [expr {$complex ? 2 : 1}]]
            if {$take} {
                set found $columns
            }
            continue
        }
        set columns [dict create]
        for {set point 0} {$point < $points} {incr point} {
            for {set index 0} {$index < $variables} {incr index} {
                if {[catch {next_line $channel $path line} text]} {
                    error "$path: plot $plot ends at point $point of $points"
                }
                if {$index == 0} {
                    if {![regexp {^\s*(\d+)\s+(\S+)\s*$} $text -> number value] || $number != $point} {
                        error "$path line $line: expected point $point, found '$text'"
                    }
                } else {
                    set value [string trim $text]
                }
                if {[lindex $keep $index]} {
                    dict lappend columns [lindex $names $index] [figures::number $value "$path line $line"]
                } elseif {![figures::is_number $value]} {
                    error "$path line $line: '$value' is not a number"
                }
            }
        }
        if {$take} {
            set found $columns
        }
    }
    if {[llength $found] == 0} {
        error "$path holds no plot named $plot_name"
    }
    return $found
}

# Binary values follow their header as native doubles, point by point, each
# point holding every variable (two doubles each in a complex plot).
proc rawfile::read_binary {channel path plot names keep points width} {
    set variables [llength $names]
    set bytes [expr {$variables * $width * 8}]
    set indices [lsearch -all -exact $keep 1]
    set columns [dict create]
    for {set point 0} {$point < $points} {incr point} {
        set data [read $channel $bytes]
        if {[string length $data] < $bytes} {
            error "$path: plot $plot ends at point $point of $points"
        }
        if {[llength $indices] == 0} {
            continue
        }
        binary scan $data d[expr {$variables * $width}] values
        foreach index $indices {
            set value [lindex $values $index]
            if {![figures::is_number $value]} {
                error "$path: point $point of [lindex $names $index] is '$value', not a number"
            }
            dict lappend columns [lindex $names $index] $value
        }
    }
    return $columns
}
