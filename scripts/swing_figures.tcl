# ------------------------------------------------------------------------------
# swing_figures.tcl   test-mode swing code against output amplitude
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] lib figures.tcl]

set swing_base_v  0.35
set swing_span_v  0.95
set top_code      31
set reading_count 3
set target_swings {0.5 1.0 0.5}

# ------------------------------------------------------------------------------
# Readings
# ------------------------------------------------------------------------------

# Lines of index, code and amplitude in Vppd, with indices 1, 2 and 3 in order.
proc read_readings {path} {
    global top_code reading_count
    set readings {}
    foreach row [figures::read_rows $path 3 "index, code and amplitude"] {
        lassign $row index code amplitude
        set due [expr {[llength $readings] + 1}]
        set where "$path reading $due"
        if {$index != $due} {
            error "$where: reading $due was due, found index $index"
        }
        if {$code != round($code) || $code < 0 || $code > $top_code} {
            error "$where: code $code is not a whole number from 0 to $top_code"
        }
        if {$amplitude <= 0} {
            error "$where: amplitude $amplitude Vppd is not positive"
        }
        lappend readings [list [expr {int(round($code))}] $amplitude]
    }
    if {[llength $readings] != $reading_count} {
        error "$path holds [llength $readings] readings, not $reading_count"
    }
    return $readings
}

# ------------------------------------------------------------------------------
# Swing law
# ------------------------------------------------------------------------------

proc code_swing {code} {
    global swing_base_v swing_span_v top_code
    return [expr {$swing_base_v + $code * $swing_span_v / $top_code}]
}

proc reading_error_pct {reading} {
    lassign $reading code amplitude
    return [expr {([code_swing $code] - $amplitude) / $amplitude * 100.0}]
}

# Largest distance of a measured swing from the swing the bench aims at.
proc drive_error_pct {readings} {
    global target_swings
    set worst 0.0
    foreach reading $readings target $target_swings {
        set amplitude [lindex $reading 1]
        set worst [expr {max($worst, abs($amplitude - $target) / $target * 100.0)}]
    }
    return $worst
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

if {[info script] eq $::argv0} {
    figures::main [info script] {
        set folder [figures::run_folder $argv]
        set readings [read_readings [figures::input_file $folder readings.dat]]
        set errors [lmap reading $readings {reading_error_pct $reading}]
        lassign $errors first second third
        figures::print [list \
            error_low_pct  [expr {max(abs($first), abs($third))}] \
            error_high_pct [expr {abs($second)}] \
            code_1         [lindex $readings 0 0] \
            code_2         [lindex $readings 1 0] \
            code_3         [lindex $readings 2 0] \
            drive_error_pct [drive_error_pct $readings]]
        puts [format "reading errors: %+.2f %%, %+.2f %%, %+.2f %%" {*}$errors]
    }
}
