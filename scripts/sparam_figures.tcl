# ------------------------------------------------------------------------------
# sparam_figures.tcl   gain, bandwidth, return loss and stability
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] lib figures.tcl]
source [file join [file dirname [info script]] lib complex.tcl]

set reference_hz       1e9
set match_band_hz      {0.1e9 14e9}
set stability_band_hz  {0.1e9 100e9}
set match_networks     {load_match port_match}
set stability_networks {stab1 stab2 stab3 stab4 stab5 load supply}

# Grid points may sit a rounding step off a band edge.
set grid_tolerance 1e-6

# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

# Returns a dict with frequencies and S, where S is a list over frequency of
# 4 x 4 matrices (lists of rows) of complex entries. wrdata names each
# complex vector twice, once for its real and once for its imaginary part.
proc read_network {folder name} {
    set path [figures::input_file $folder sparam_$name.dat]
    set table [figures::read_table $path]
    set names [dict get $table names]
    set columns [dict get $table columns]
    if {[lindex $names 0] ne "frequency"} {
        error "$path: the first column is [lindex $names 0], not frequency"
    }
    set frequencies [lindex $columns 0]
    figures::check_increasing $frequencies "frequency in $path"

    foreach row {1 2 3 4} {
        foreach column {1 2 3 4} {
            set vector S_${row}_$column
            set index [lsearch -exact $names $vector]
            if {$index < 0} {
                error "$path has no vector $vector"
            }
            if {[lindex $names $index+1] ne $vector || [lsearch -exact -all $names $vector] ne [list $index [expr {$index + 1}]]} {
                error "$path: $vector is not one pair of real and imaginary columns"
            }
            set parts($row,$column) [list [lindex $columns $index] [lindex $columns $index+1]]
        }
    }

    set matrices {}
    for {set point 0} {$point < [llength $frequencies]} {incr point} {
        set matrix {}
        foreach row {1 2 3 4} {
            set entries {}
            foreach column {1 2 3 4} {
                lassign $parts($row,$column) real imaginary
                lappend entries [list [lindex $real $point] [lindex $imaginary $point]]
            }
            lappend matrix $entries
        }
        lappend matrices $matrix
    }
    return [dict create frequencies $frequencies S $matrices]
}

proc check_band {network name low high} {
    global grid_tolerance
    set frequencies [dict get $network frequencies]
    if {[lindex $frequencies 0] > $low * (1 + $grid_tolerance) || [lindex $frequencies end] < $high * (1 - $grid_tolerance)} {
        error [format "sparam_%s.dat runs from %g to %g Hz and does not cover %g to %g Hz" \
            $name [lindex $frequencies 0] [lindex $frequencies end] $low $high]
    }
}

# The return-loss band is judged on simulated points only, so its grid must
# hold both edges.
proc check_edges {network name low high} {
    global grid_tolerance
    check_band $network $name $low $high
    foreach edge [list $low $high] {
        set found 0
        foreach frequency [dict get $network frequencies] {
            if {abs($frequency - $edge) <= $edge * $grid_tolerance} {
                set found 1
                break
            }
        }
        if {!$found} {
            error [format "sparam_%s.dat has no point at %g GHz" $name [expr {$edge / 1e9}]]
        }
    }
}

# ------------------------------------------------------------------------------
# Mixed-mode conversion
# ------------------------------------------------------------------------------

# Port pairs (1, 2) in and (3, 4) out.
#   Sdd_xy = 1/2 (S_pp - S_pn - S_np + S_nn)
#   Scc_xy = 1/2 (S_pp + S_pn + S_np + S_nn)
proc mixed_mode {matrix mode} {
    set sign [expr {$mode eq "dd" ? -1.0 : 1.0}]
    set pairs {{0 1} {2 3}}
    set result {}
    foreach out $pairs {
        lassign $out p_out n_out
        set row {}
        foreach in $pairs {
            lassign $in p_in n_in
            set pp [lindex $matrix $p_out $p_in]
            set pn [complex::scale [lindex $matrix $p_out $n_in] $sign]
            set np [complex::scale [lindex $matrix $n_out $p_in] $sign]
            set nn [lindex $matrix $n_out $n_in]
            lappend row [complex::scale [complex::add [complex::add $pp $pn] [complex::add $np $nn]] 0.5]
        }
        lappend result $row
    }
    return $result
}

proc mixed_curve {network mode row column} {
    set curve {}
    foreach matrix [dict get $network S] {
        lappend curve [lindex [mixed_mode $matrix $mode] $row-1 $column-1]
    }
    return $curve
}

# ------------------------------------------------------------------------------
# Gain, bandwidth and peaking
# ------------------------------------------------------------------------------

proc gain_figures {network} {
    global reference_hz
    set frequencies [dict get $network frequencies]
    set gains [lmap value [mixed_curve $network dd 2 1] {complex::db $value}]
    if {$reference_hz < [lindex $frequencies 0] || $reference_hz >= [lindex $frequencies end]} {
        error "sparam_load.dat does not reach past [expr {$reference_hz / 1e9}] GHz"
    }
    set reference_db [figures::interpolate $frequencies $gains $reference_hz]

    # First fall below the reference less 3 dB, interpolated in dB
    set target [expr {$reference_db - 3.0}]
    set previous_hz $reference_hz
    set previous_db $reference_db
    set peak_db $reference_db
    set bandwidth_hz {}
    foreach frequency $frequencies gain $gains {
        if {$frequency <= $reference_hz} {
            continue
        }
        set peak_db [expr {max($peak_db, $gain)}]
        if {$bandwidth_hz eq {} && $gain < $target} {
            set bandwidth_hz [expr {$previous_hz + ($target - $previous_db) * ($frequency - $previous_hz) / ($gain - $previous_db)}]
        }
        set previous_hz $frequency
        set previous_db $gain
    }
    if {$bandwidth_hz eq {}} {
        error [format "|Sdd21| of load stays within 3 dB of its 1 GHz value up to %g GHz, so the grid misses the roll-off" \
            [expr {[lindex $frequencies end] / 1e9}]]
    }
    return [list \
        sdd21_1g_db $reference_db \
        bw_3db_ghz  [expr {$bandwidth_hz / 1e9}] \
        peaking_db  [expr {$peak_db - $reference_db}]]
}

# ------------------------------------------------------------------------------
# Return loss
# ------------------------------------------------------------------------------

# Largest |Sdd_ii| in dB over the points of the band, edges included.
proc largest_reflection_db {network index band} {
    global grid_tolerance
    lassign $band low high
    set largest {}
    foreach frequency [dict get $network frequencies] value [mixed_curve $network dd $index $index] {
        if {$frequency < $low * (1 - $grid_tolerance) || $frequency > $high * (1 + $grid_tolerance)} {
            continue
        }
        set level [complex::db $value]
        if {$largest eq {} || $level > $largest} {
            set largest $level
        }
    }
    if {$largest eq {}} {
        error "no point of the grid lies in the band"
    }
    return $largest
}

# ------------------------------------------------------------------------------
# Stability
# ------------------------------------------------------------------------------

# Edwards-Sinsky mu = (1 - |S11|^2) / (|S22 - D conj(S11)| + |S12 S21|),
# D = S11 S22 - S12 S21
proc rollett_mu {matrix} {
    lassign [lindex $matrix 0] s11 s12
    lassign [lindex $matrix 1] s21 s22
    set determinant [complex::sub [complex::mul $s11 $s22] [complex::mul $s12 $s21]]
    set denominator [expr {[complex::abs [complex::sub $s22 [complex::mul $determinant [complex::conj $s11]]]] \
                         + [complex::abs [complex::mul $s12 $s21]]}]
    if {$denominator == 0.0} {
        error "mu is undefined where |S22 - D conj(S11)| + |S12 S21| is zero"
    }
    return [expr {(1.0 - [complex::abs $s11] ** 2) / $denominator}]
}

# Least mu over the band, as {mu network mode frequency}. The first of equal
# values is kept.
proc least_mu {networks names band} {
    global grid_tolerance
    lassign $band low high
    set worst {}
    foreach name $names {
        set network [dict get $networks $name]
        foreach mode {dd cc} {
            foreach frequency [dict get $network frequencies] matrix [dict get $network S] {
                if {$frequency < $low * (1 - $grid_tolerance) || $frequency > $high * (1 + $grid_tolerance)} {
                    continue
                }
                set mu [rollett_mu [mixed_mode $matrix $mode]]
                if {$worst eq {} || $mu < [lindex $worst 0]} {
                    set worst [list $mu $name $mode $frequency]
                }
            }
        }
    }
    return $worst
}

# Least mu of each network and its frequency, as mu_min_NAME and
# mu_min_NAME_freq_ghz.
proc network_mu_figures {networks names band} {
    set figures {}
    foreach name $names {
        lassign [least_mu $networks [list $name] $band] mu network mode frequency
        lappend figures mu_min_$name $mu mu_min_${name}_freq_ghz [expr {$frequency / 1e9}]
    }
    return $figures
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

if {[info script] eq $::argv0} {
    figures::main [info script] {
        set folder [figures::run_folder $argv]
        set networks [dict create]
        foreach name [list {*}$match_networks {*}$stability_networks] {
            dict set networks $name [read_network $folder $name]
        }
        foreach name $match_networks {
            check_edges [dict get $networks $name] $name {*}$match_band_hz
        }
        foreach name $stability_networks {
            check_band [dict get $networks $name] $name {*}$stability_band_hz
        }

        set load [dict get $networks load_match]
        set port [dict get $networks port_match]
        set figures [gain_figures [dict get $networks load]]
        lappend figures sdd11_max_db [expr {max([largest_reflection_db $load 1 $match_band_hz], \
                                                [largest_reflection_db $port 1 $match_band_hz])}]
        lappend figures sdd22_max_db [largest_reflection_db $port 2 $match_band_hz]
        lassign [least_mu $networks $stability_networks $stability_band_hz] mu network mode frequency
        lappend figures mu_min $mu mu_min_freq_ghz [expr {$frequency / 1e9}]
        lappend figures {*}[network_mu_figures $networks $stability_networks $stability_band_hz]
        figures::print $figures
        puts [format "worst mu: %s %s at %.4g GHz" $network $mode [expr {$frequency / 1e9}]]
    }
}
