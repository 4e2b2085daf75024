# ------------------------------------------------------------------------------
# transfer_curve.tcl   code edges of the test-mode read chain
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] lib figures.tcl]

namespace eval transfer {
    variable top_code     31
    variable lsb_v        [expr {0.95 / 31}]
    variable config       signoff/dhowdriver.toml
    variable bench        det_transfer
    variable period_ns    250
    variable edge_limit_v 0.002
}

# ------------------------------------------------------------------------------
# Run files
# ------------------------------------------------------------------------------

# Readings {swing code law} and strobes {swing trial margin decision} of one
# run folder, each strobe carrying the swing of its reading.
proc transfer::read_run {folder} {
    variable top_code
    set readings {}
    set expected 1
    foreach row [figures::read_rows [figures::input_file $folder transfer.dat] 4 "reading, code, swing and law"] {
        lassign $row index code swing law
        if {$index != $expected} {
            error "$folder/transfer.dat: reading $expected was due, found $index"
        }
        if {$code != round($code) || $code < 0 || $code > $top_code} {
            error "$folder/transfer.dat: code $code of reading $index is not a whole number from 0 to $top_code"
        }
        if {$swing <= 0} {
            error "$folder/transfer.dat: swing $swing of reading $index is not positive"
        }
        lappend readings [list $swing [expr {int($code)}] $law]
        incr expected
    }
    set strobes {}
    foreach row [figures::read_rows [figures::input_file $folder strobes.dat] 4 "reading, trial, margin and decision"] {
        lassign $row index trial margin decision
        if {$index < 1 || $index > [llength $readings] || $index != round($index)} {
            error "$folder/strobes.dat: reading $index does not exist"
        }
        if {$trial != round($trial) || $trial < 1 || $trial > $top_code} {
            error "$folder/strobes.dat: trial $trial is not a code from 1 to $top_code"
        }
        if {$decision != 0 && $decision != 1} {
            error "$folder/strobes.dat: decision $decision is neither 0 nor 1"
        }
        set swing [lindex $readings [expr {int($index) - 1}] 0]
        lappend strobes [list $swing [expr {int($trial)}] $margin [expr {int($decision)}]]
    }
    if {[llength $strobes] != 5 * [llength $readings]} {
        error "$folder holds [llength $strobes] strobes for [llength $readings] readings, not five each"
    }
    return [list $readings $strobes]
}

# ------------------------------------------------------------------------------
# Comparator threshold and detector slope
# ------------------------------------------------------------------------------

# The decision must follow the margin at the strobe: every 1 lies above every
# 0, or the two overlap by a band that the caller bounds. Returns the
# threshold in the middle and the half-width of the gap or overlap, in volts.
proc transfer::threshold {strobes} {
    set highest_zero -Inf
    set lowest_one Inf
    foreach strobe $strobes {
        lassign $strobe swing trial margin decision
        if {$decision} {
            set lowest_one [expr {min($lowest_one, $margin)}]
        } else {
            set highest_zero [expr {max($highest_zero, $margin)}]
        }
    }
    if {$highest_zero == -Inf || $lowest_one == Inf} {
        error "the strobes hold decisions of one kind only"
    }
    return [list [expr {($highest_zero + $lowest_one) / 2}] [expr {abs($lowest_one - $highest_zero) / 2}] \
        $highest_zero $lowest_one]
}

# Least-squares slope of det_pk - det_ref against swing.
proc transfer::law_slope {readings} {
    set count [llength $readings]
    if {$count < 2} {
        error "a slope needs at least two readings"
    }
    set sum_x 0.0
    set sum_y 0.0
    foreach reading $readings {
        lassign $reading swing code law
        set sum_x [expr {$sum_x + $swing}]
        set sum_y [expr {$sum_y + $law}]
    }
    set mean_x [expr {$sum_x / $count}]
    set mean_y [expr {$sum_y / $count}]
    set sxx 0.0
    set sxy 0.0
    foreach reading $readings {
        lassign $reading swing code law
        set sxx [expr {$sxx + ($swing - $mean_x) ** 2}]
        set sxy [expr {$sxy + ($swing - $mean_x) * ($law - $mean_y)}]
    }
    if {$sxx == 0} {
        error "every reading has the same swing"
    }
    set slope [expr {$sxy / $sxx}]
    if {$slope <= 0} {
        error "the detector output does not rise with swing (slope $slope)"
    }
    return $slope
}

# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

# Edge n is the swing at which the strobe of trial n meets the threshold. It is
# taken from the strobe of that trial nearest the threshold, moved along the
# detector slope. Returns a dict of n to {swing distance}, with distance the
# extrapolation in volts of swing; untested trials are left out.
proc transfer::edges {strobes theta slope} {
    set nearest [dict create]
    foreach strobe $strobes {
        lassign $strobe swing trial margin decision
        set distance [expr {abs($margin - $theta) / $slope}]
        if {![dict exists $nearest $trial] || $distance < [lindex [dict get $nearest $trial] 1]} {
            dict set nearest $trial [list [expr {$swing + ($theta - $margin) / $slope}] $distance]
        }
    }
    return $nearest
}

# Codes 1 to 30 with their widths in LSB; a code whose upper edge does not
# lie above its lower edge is missing. Untested edges give no width.
proc transfer::widths {edges} {
    variable top_code
    variable lsb_v
    set widths [dict create]
    for {set code 1} {$code < $top_code} {incr code} {
        set upper [expr {$code + 1}]
        if {[dict exists $edges $code] && [dict exists $edges $upper]} {
            set width [expr {([lindex [dict get $edges $upper] 0] - [lindex [dict get $edges $code] 0]) / $lsb_v}]
            dict set widths $code $width
        }
    }
    return $widths
}

# Swings for the next round: 1 mV above the edge for odd n and 1 mV below for
# even n, so that both sides of the threshold are met; an untested edge is
# probed where the code law puts it.
proc transfer::probes {edges} {
    variable top_code
    variable lsb_v
    set swings {}
    for {set code 1} {$code <= $top_code} {incr code} {
        if {[dict exists $edges $code]} {
            set side [expr {$code % 2 ? 0.001 : -0.001}]
            lappend swings [expr {[lindex [dict get $edges $code] 0] + $side}]
        } else {
            lappend swings [expr {0.35 + ($code - 0.5) * $lsb_v}]
        }
    }
    return $swings
}

# ------------------------------------------------------------------------------
# Analysis of run folders
# ------------------------------------------------------------------------------

# Writes the edge table and returns its figures.
proc transfer::analyse {folders output} {
    variable top_code
    variable lsb_v
    variable edge_limit_v
    set readings {}
    set strobes {}
    foreach folder $folders {
        lassign [read_run $folder] run_readings run_strobes
        lappend readings {*}$run_readings
        lappend strobes {*}$run_strobes
    }
    lassign [threshold $strobes] theta half_width highest_zero lowest_one
    set slope [law_slope $readings]
    if {$half_width / $slope > $edge_limit_v} {
        error [format "decisions do not follow the strobe margin within %.1f mV of swing: a 0 at %.3f mV, a 1 at %.3f mV" \
            [expr {$edge_limit_v * 1e3}] [expr {$highest_zero * 1e3}] [expr {$lowest_one * 1e3}]]
    }
    set edges [edges $strobes $theta $slope]
    set widths [widths $edges]

    set codes_read [lsort -integer -unique [lmap reading $readings {lindex $reading 1}]]
    set missing {}
    set narrowest Inf
    set widest -Inf
    dict for {code width} $widths {
        if {$width <= 0} {
            lappend missing $code
        }
        set narrowest [expr {min($narrowest, $width)}]
        set widest [expr {max($widest, $width)}]
    }
    set farthest 0.0
    dict for {code edge} $edges {
        set farthest [expr {max($farthest, [lindex $edge 1])}]
    }

    set channel [open $output w]
    puts $channel "# edge  swing_vppd  extrapolated_mv  width_lsb"
    for {set code 1} {$code <= $top_code} {incr code} {
        if {![dict exists $edges $code]} {
            puts $channel [format "%6d  %10s  %15s  %9s" $code untested - -]
            continue
        }
        lassign [dict get $edges $code] swing distance
        set width [expr {[dict exists $widths $code] ? [format %.3f [dict get $widths $code]] : "-"}]
        puts $channel [format "%6d  %10.5f  %15.2f  %9s" $code $swing [expr {$distance * 1e3}] $width]
    }
    close $channel

    return [dict create \
        edges_found     [dict size $edges] \
        missing_codes   [llength $missing] \
        narrowest_lsb   $narrowest \
        widest_lsb      $widest \
        threshold_mv    [expr {$theta * 1e3}] \
        threshold_band_mv [expr {$half_width * 1e3}] \
        edge_band_mv    [expr {$half_width / $slope * 1e3}] \
        farthest_mv     [expr {$farthest * 1e3}] \
        law_slope       $slope \
        codes_read      [llength $codes_read] \
        missing_list    $missing \
        probes          [probes $edges]]
}

# ------------------------------------------------------------------------------
# Simulation rounds
# ------------------------------------------------------------------------------

# One source a part, each swing held for one reading.
proc transfer::write_levels {path parts} {
    variable period_ns
    set readings [llength [lindex $parts 0]]
    set channel [open $path w]
    puts $channel "* generated by scripts/transfer_curve.tcl"
    puts $channel ".param readings = $readings"
    set index 0
    foreach swings $parts {
        while {[llength $swings] < $readings} {
            lappend swings [lindex $swings end]
        }
        set points [list 0 [format %.6f [lindex $swings 0]]]
        for {set reading 1} {$reading < $readings} {incr reading} {
            set change [expr {$period_ns * $reading + 46}]
            lappend points ${change}n [format %.6f [lindex $swings [expr {$reading - 1}]]]
            lappend points [expr {$change + 2}]n [format %.6f [lindex $swings $reading]]
        }
        puts $channel "vamp_$index amp_$index 0 pwl $points"
        incr index
    }
    close $channel
}

# Runs one round, split over two parts, and returns the run folders.
proc transfer::run_round {name swings corner} {
    variable config
    variable bench
    set half [expr {([llength $swings] + 1) / 2}]
    set parts [list [lrange $swings 0 [expr {$half - 1}]] [lrange $swings $half end]]
    file mkdir build/transfer
    write_levels build/transfer/levels.spice $parts
    set log build/transfer/$name.log
    if {[catch {exec signoff sim $config $bench --corner $corner --at part=0,1 >& $log}]} {
        error "round $name failed, see $log"
    }
    set folders {}
    foreach part {0 1} {
        set source build/signoff/dhowdriver.sim.$bench/spec/$bench/${corner}_part_$part.0
        set target build/transfer/${name}_$part
        file delete -force $target
        file mkdir $target
        foreach file {transfer.dat strobes.dat} {
            file copy [figures::input_file $source $file] $target
        }
        lappend folders $target
    }
    return $folders
}

proc transfer::print_figures {figures} {
    figures::print [dict filter $figures script {name value} {
        expr {$name ni {missing_list probes}}
    }]
    puts "missing codes: [dict get $figures missing_list]"
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

# transfer_curve.tcl run ?corner?          two rounds of simulation, then edges
# transfer_curve.tcl edges OUTPUT FOLDER.. edges from run folders
if {[info script] eq $::argv0} {
    figures::main [info script] {
        set mode [lindex $argv 0]
        switch -- $mode {
            run {
                set corner [expr {[llength $argv] > 1 ? [lindex $argv 1] : "typ"}]
                set coarse {}
                for {set index 0} {$index < 32} {incr index} {
                    lappend coarse [expr {0.335 + $index * 0.0315}]
                }
                set folders [transfer::run_round coarse $coarse $corner]
                set first [transfer::analyse $folders build/transfer/edges_coarse.dat]
                lappend folders {*}[transfer::run_round fine [dict get $first probes] $corner]
                set figures [transfer::analyse $folders build/transfer/edges.dat]
                transfer::print_figures $figures
            }
            edges {
                if {[llength $argv] < 3} {
                    error "usage: transfer_curve.tcl edges OUTPUT FOLDER..."
                }
                transfer::print_figures [transfer::analyse [lrange $argv 2 end] [lindex $argv 1]]
            }
            default {
                error "usage: transfer_curve.tcl run ?corner? | edges OUTPUT FOLDER..."
            }
        }
    }
}
