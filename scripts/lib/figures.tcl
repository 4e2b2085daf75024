# ------------------------------------------------------------------------------
# figures.tcl   run folder, table reading and figure output
# ------------------------------------------------------------------------------

namespace eval figures {}

# ------------------------------------------------------------------------------
# Arguments and files
# ------------------------------------------------------------------------------

proc figures::run_folder {arguments} {
    if {[llength $arguments] > 0} {
        set folder [lindex $arguments 0]
    } elseif {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set folder $::env(SIGNOFF_DIR)
    } else {
        error "no run folder: give one or set SIGNOFF_DIR"
    }
    if {![file isdirectory $folder]} {
        error "run folder $folder does not exist"
    }
    return $folder
}

proc figures::input_file {folder name} {
    set path [file join $folder $name]
    if {![file isfile $path]} {
        error "$path is missing"
    }
    if {[file size $path] == 0} {
        error "$path is empty"
    }
    return $path
}

proc figures::read_text {path} {
    set channel [open $path r]
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

# ------------------------------------------------------------------------------
# Numbers
# ------------------------------------------------------------------------------

# Tcl takes nan, inf and hex as doubles, so a plain decimal is matched first.
proc figures::is_number {word} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $word]} {
        return 0
    }
    return [expr {abs(double($word)) < Inf}]
}

proc figures::number {word what} {
    if {![is_number $word]} {
        error "$what: '$word' is not a number"
    }
    return [expr {double($word)}]
}

# Lines of fixed word count, every word a number.
proc figures::read_rows {path width what} {
    set rows {}
    set line_number 0
    foreach line [split [read_text $path] \n] {
        incr line_number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        if {[llength $words] != $width} {
            error "$path line $line_number: expected $what, found '[string trim $line]'"
        }
        lappend rows [lmap word $words {number $word "$path line $line_number"}]
    }
    if {[llength $rows] == 0} {
        error "$path holds no $what"
    }
    return $rows
}

# ------------------------------------------------------------------------------
# Column tables (wrdata with wr_singlescale and wr_vecnames)
# ------------------------------------------------------------------------------

# Returns a dict with names (the header) and columns (one list per header word).
proc figures::read_table {path} {
    set lines [split [string trimright [read_text $path]] \n]
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] < 2 || [is_number [lindex $names 0]]} {
        error "$path: the first line is not a header of vector names"
    }
    set width [llength $names]
    set columns [lrepeat $width {}]
    set row 0
    foreach line [lrange $lines 1 end] {
        incr row
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != $width} {
            error "$path: line [expr {$row + 1}] has [llength $words] fields, not $width"
        }
        for {set index 0} {$index < $width} {incr index} {
            set word [lindex $words $index]
            if {![is_number $word]} {
                error "$path: line [expr {$row + 1}] holds '$word', which is not a number"
            }
            lset columns $index end+1 [expr {double($word)}]
        }
    }
    if {$row == 0} {
        error "$path holds a header and no data"
    }
    return [dict create names $names columns $columns]
}

proc figures::column {table name path} {
    set index [lsearch -exact [dict get $table names] $name]
    if {$index < 0} {
        error "$path has no column $name"
    }
    return [lindex [dict get $table columns] $index]
}

proc figures::check_increasing {values what} {
    set previous -Inf
    foreach value $values {
        if {$value <= $previous} {
            error "$what does not rise steadily (at $value)"
        }
        set previous $value
    }
}

# ------------------------------------------------------------------------------
# Interpolation
# ------------------------------------------------------------------------------

# Linear in y over a rising x grid, which must hold the point.
proc figures::interpolate {xs ys x} {
    set last [expr {[llength $xs] - 1}]
    if {$x < [lindex $xs 0] || $x > [lindex $xs $last]} {
        error "$x lies outside the grid [lindex $xs 0] to [lindex $xs $last]"
    }
    for {set index 1} {$index <= $last} {incr index} {
        if {[lindex $xs $index] >= $x} {
            break
        }
    }
    if {$index > $last} {
        return [lindex $ys $last]
    }
    set x0 [lindex $xs [expr {$index - 1}]]
    set x1 [lindex $xs $index]
    set y0 [lindex $ys [expr {$index - 1}]]
    set y1 [lindex $ys $index]
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

proc figures::print {pairs} {
    foreach {name value} $pairs {
        if {![is_number [format %.9g $value]]} {
            error "figure $name came out as '$value'"
        }
    }
    foreach {name value} $pairs {
        puts [format "%-16s = %.9g" $name $value]
    }
}

# Runs body in the caller's scope. Any error ends the script with exit code 1
# and the message on stderr, before a single figure is printed.
proc figures::main {script body} {
    if {[catch {uplevel 1 $body} message]} {
        puts stderr "[file tail $script]: $message"
        exit 1
    }
}
