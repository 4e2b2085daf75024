# ------------------------------------------------------------------------------
# sparam_figures.test   tests of the S-parameter figures
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts lib testing.tcl]
source [file join [file dirname [file normalize [info script]]] .. scripts lib complex.tcl]
source [file join [file dirname [file normalize [info script]]] .. scripts sparam_figures.tcl]

set networks {load load_match port_match stab1 stab2 stab3 stab4 stab5 supply}

# ------------------------------------------------------------------------------
# Synthetic networks
# ------------------------------------------------------------------------------

# Single-ended 4 x 4 matrix of a network with the given differential and
# common-mode two-ports and no mode conversion. With modes d = (p - n) / sqrt(2)
# and c = (p + n) / sqrt(2) on pairs (1, 2) and (3, 4), the inverse of the
# conversion is S_ij = 1/2 (sign_i sign_j Sdd_xy + Scc_xy), where x and y are
# the pairs of ports i and j and the sign is +1 for p and -1 for n.
proc four_port {sdd scc} {
    set pairs {0 0 1 1}
    set signs {1 -1 1 -1}
    set matrix {}
    for {set i 0} {$i < 4} {incr i} {
        set row {}
        for {set j 0} {$j < 4} {incr j} {
            set x [lindex $pairs $i]
            set y [lindex $pairs $j]
            set sign [expr {[lindex $signs $i] * [lindex $signs $j]}]
            lappend row [complex::scale [complex::add [complex::scale [lindex $sdd $x $y] $sign] [lindex $scc $x $y]] 0.5]
        }
        lappend matrix $row
    }
    return $matrix
}

# Writes sparam_NAME.dat as wrdata does. The response is a command that is
# given the frequency in GHz and returns {sdd scc}.
proc write_network {folder name frequencies response} {
    set header [format "%-15s" frequency]
    foreach row {1 2 3 4} {
        foreach column {1 2 3 4} {
            append header [format " %-15s %-15s" S_${row}_$column S_${row}_$column]
        }
    }
    set lines [list $header]
    foreach ghz $frequencies {
        set line [format " %.8e" [expr {$ghz * 1e9}]]
        foreach row [four_port {*}[{*}$response $ghz]] {
            foreach entry $row {
                append line [format "  %.8e  %.8e" {*}$entry]
            }
        }
        lappend lines $line
    }
    testing::write [file join $folder sparam_$name.dat] "[join $lines \n]\n"
}

proc grid {first last step} {
    set frequencies {}
    set count [expr {int(round(($last - $first) / $step))}]
    for {set i 0} {$i <= $count} {incr i} {
        lappend frequencies [expr {$first + $i * $step}]
    }
    return $frequencies
}

# Triangle of the given height over base, reaching out by width at each side
proc bump {ghz base centre height {width 1.0}} {
    return [expr {$base + ($height - $base) * max(0.0, 1.0 - abs($ghz - $centre) / $width)}]
}

# Second-order low pass 1 / (1 - x^2 + j x / Q), x = f / f0
proc second_order {ghz f0 q} {
    set x [expr {$ghz / $f0}]
    set real [expr {1.0 - $x * $x}]
    set imaginary [expr {$x / $q}]
    set norm [expr {$real * $real + $imaginary * $imaginary}]
    return [list [expr {$real / $norm}] [expr {-$imaginary / $norm}]]
}

# Single pole at 30 GHz
proc single_pole {ghz gain} {
    set x [expr {$ghz / 30.0}]
    return [list [expr {$gain / (1 + $x * $x)}] [expr {-$gain * $x / (1 + $x * $x)}]]
}

proc two_port {s11 s12 s21 s22} {
    set entries {}
    foreach value [list $s11 $s12 $s21 $s22] {
        lappend entries [expr {[llength $value] == 2 ? $value : [list $value 0.0]}]
    }
    return [list [lrange $entries 0 1] [lrange $entries 2 3]]
}

proc sparam_figures {folder} {
    lassign [testing::run_script sparam_figures.tcl [list $folder]] status output message
    if {$status != 0} {
        return [list status $status message $message]
    }
    return [dict merge [testing::figures $output] [list worst [lindex [regexp -inline -line {^worst mu: .*$} $output] 0]]]
}

set coarse [list 0.05 0.1 {*}[grid 0.5 100.0 0.5]]

# ------------------------------------------------------------------------------
# Conversion and mu
# ------------------------------------------------------------------------------

# Outputs crossed (1 to 4, 2 to 3) invert Sdd21 and leave Scc21.
test sparam-1.1 {mixed-mode signs of crossed outputs} -body {
    set zero {0.0 0.0}
    set gain {3.0 0.0}
    set matrix [list [list $zero $zero $zero $zero] [list $zero $zero $zero $zero] \
                     [list $zero $gain $zero $zero] [list $gain $zero $zero $zero]]
    lmap value [list [lindex [mixed_mode $matrix dd] 1 0] [lindex [mixed_mode $matrix cc] 1 0]] {
        format "%.3f %.3f" {*}$value
    }
} -result {{-3.000 0.000} {3.000 0.000}}

test sparam-1.2 {mixed-mode of straight outputs, reverse and reflection} -body {
    set zero {0.0 0.0}
    set matrix [list [list {0.5 0.0} {0.1 0.0} {0.2 0.0} $zero] [list {0.1 0.0} {0.5 0.0} $zero {0.2 0.0}] \
                     [list {2.0 0.0} $zero $zero $zero] [list $zero {2.0 0.0} $zero $zero]]
    list [mixed_mode $matrix dd] [mixed_mode $matrix cc]
} -result {{{{0.4 0.0} {0.2 0.0}} {{2.0 0.0} {0.0 0.0}}} {{{0.6 0.0} {0.2 0.0}} {{2.0 0.0} {0.0 0.0}}}}

test sparam-1.3 {mixed-mode undoes the synthetic four-port} -body {
    set sdd [two_port {0.1 0.2} {0.01 -0.03} {3.0 -1.0} {0.25 0.0}]
    set scc [two_port {0.3 0.0} {0.05 0.0} {0.5 0.5} {-0.2 0.1}]
    set matrix [four_port $sdd $scc]
    set misses {}
    foreach mode {dd cc} expected [list $sdd $scc] {
        foreach row {0 1} {
            foreach column {0 1} {
                set difference [complex::sub [lindex [mixed_mode $matrix $mode] $row $column] [lindex $expected $row $column]]
                if {[complex::abs $difference] > 1e-12} {
                    lappend misses "$mode $row $column"
                }
            }
        }
    }
    set misses
} -result {}

# mu = 1 / |S22| when S12 is 0, and 2.0 for S11 0.6, S12 0.1, S21 2, S22 0,
# where the ports taken the other way round would give 1.667 and 1.25.
test sparam-1.4 {Rollett mu of known two-ports} -body {
    list [format %.6f [rollett_mu [two_port 0.6 0.0 3.0 0.5]]] \
         [format %.6f [rollett_mu [two_port 0.6 0.1 2.0 0.0]]] \
         [format %.6f [rollett_mu [two_port 0.0 0.5 4.0 0.0]]]
} -result {2.000000 2.000000 0.500000}

# ------------------------------------------------------------------------------
# Gain, bandwidth and peaking
# ------------------------------------------------------------------------------

# Sdd21 is 4 (12.04 dB) times a second-order response with f0 25 GHz and Q 1,
# which peaks by 1.2494 dB at 17.68 GHz. Scc21 is an attenuator of 0.25 and
# Sdd12 is 0.01, so neither can stand in for Sdd21.
proc amplifier {ghz} {
    list [two_port 0.1 0.01 [complex::scale [second_order $ghz 25.0 1.0] 4.0] 0.2] \
         [two_port 0.3 0.25 0.25 0.3]
}

proc amplifier_db {ghz} {
    return [complex::db [complex::scale [second_order $ghz 25.0 1.0] 4.0]]
}

# First crossing of the 1 GHz level less 3 dB, by bisection on the response
proc amplifier_bandwidth {} {
    set target [expr {[amplifier_db 1.0] - 3.0}]
    set low 17.68
    set high 60.0
    for {set i 0} {$i < 60} {incr i} {
        set middle [expr {($low + $high) / 2}]
        if {[amplifier_db $middle] > $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

test sparam-2.1 {gain, bandwidth and peaking of a known amplifier} -body {
    set folder [testing::folder amplifier]
    write_network $folder load [grid 0.1 100.0 0.1] amplifier
    foreach name [lrange $networks 1 end] {
        write_network $folder $name $coarse amplifier
    }
    set peak [expr {20 * log10(1.0 / sqrt(0.75))}]
    testing::misses [sparam_figures $folder] [list \
        sdd21_1g_db [amplifier_db 1.0] 0.001 \
        bw_3db_ghz  [amplifier_bandwidth] 0.01 \
        peaking_db  [expr {$peak - ([amplifier_db 1.0] - 20 * log10(4.0))}] 0.003 \
        sdd11_max_db [expr {20 * log10(0.1)}] 0.001 \
        sdd22_max_db [expr {20 * log10(0.2)}] 0.001]
} -result ""

# Four-port of resistors, a transconductor and output capacitors, run in
# ngspice. Sdd21 is 7.5 with a pole at 20 GHz, Sdd11 is 0.5, Sdd22 of
# port_match is 0.7 / sqrt(4.49) at 14 GHz, and the least mu is sqrt(148) / 12
# at 100 GHz in stab3, whose output capacitance is 20 % above that of load.
test sparam-2.2 {transconductor stage from ngspice} -body {
    set folder [testing::folder ngspice]
    testing::ngspice [testing::case_file sparam_gm_stage.sp] $folder
    set figures [sparam_figures $folder]
    set misses [testing::misses $figures [list \
        sdd21_1g_db [expr {20 * log10(7.5) - 10 * log10(1 + 0.05 ** 2)}] 0.001 \
        bw_3db_ghz  [expr {20 * sqrt((1 + 0.05 ** 2) * 10 ** 0.3 - 1)}] 0.005 \
        peaking_db  0.0 0.0 \
        sdd11_max_db [expr {20 * log10(0.5)}] 0.001 \
        sdd22_max_db [expr {20 * log10(0.7 / sqrt(4.49))}] 0.001 \
        mu_min [expr {sqrt(148) / 12}] 0.0001 \
        mu_min_freq_ghz 100.0 0.001]]
    if {![string match "worst mu: stab3 ?? at 100 GHz" [dict get $figures worst]]} {
        append misses "\n[dict get $figures worst]"
    }
    string trim $misses
} -result ""

# ------------------------------------------------------------------------------
# Return loss
# ------------------------------------------------------------------------------

# Flat reflections with one 1 GHz wide bump each, and out-of-band peaks at
# 0.05 and 20 GHz that must be ignored.
proc reflecting {sdd11 bump11 sdd22 bump22 ghz} {
    set s11 [bump $ghz $sdd11 {*}$bump11]
    set s11 [bump $ghz $s11 20.0 0.9]
    set s11 [bump $ghz $s11 0.05 0.95 0.04]
    set s22 [bump $ghz $sdd22 {*}$bump22]
    list [two_port $s11 0.01 [single_pole $ghz 4.0] $s22] [two_port 0.3 0.25 0.25 0.3]
}

# Return loss comes from the match networks alone, so the wide load network
# reflects 0.9 in the band and must be ignored.
proc write_reflecting {folder load_match port_match} {
    global coarse
    write_network $folder load $coarse {reflecting 0.9 {7.0 0.9} 0.9 {7.0 0.9}}
    write_network $folder load_match $coarse [list reflecting {*}$load_match]
    write_network $folder port_match $coarse [list reflecting {*}$port_match]
    foreach name {stab1 stab2 stab3 stab4 stab5 supply} {
        write_network $folder $name $coarse {reflecting 0.3 {7.0 0.3} 0.3 {7.0 0.3}}
    }
}

test sparam-3.1 {worse input reflection in port_match} -body {
    set folder [testing::folder port_worse]
    write_reflecting $folder {0.3 {7.0 0.3} 0.6 {7.0 0.6}} {0.2 {7.0 0.4} 0.25 {13.5 0.35}}
    testing::misses [sparam_figures $folder] [list \
        sdd11_max_db [expr {20 * log10(0.4)}] 0.001 \
        sdd22_max_db [expr {20 * log10(0.35)}] 0.001]
} -result ""

test sparam-3.2 {worse input reflection in load_match} -body {
    set folder [testing::folder load_worse]
    write_reflecting $folder {0.2 {7.0 0.4} 0.6 {7.0 0.6}} {0.3 {7.0 0.3} 0.25 {13.5 0.35}}
    testing::misses [sparam_figures $folder] [list \
        sdd11_max_db [expr {20 * log10(0.4)}] 0.001 \
        sdd22_max_db [expr {20 * log10(0.35)}] 0.001]
} -result ""

# Reflections that peak at the band edges, 0.45 at 14 GHz and 0.4 at 0.1 GHz,
# and fall away at 0.5 GHz and 14.5 GHz, the next points of the grid.
test sparam-3.3 {reflections largest at the band edges} -body {
    set folder [testing::folder edges]
    write_reflecting $folder {0.2 {0.1 0.4 0.4} 0.2 {14.0 0.3 0.5}} {0.2 {14.0 0.45 0.5} 0.2 {0.1 0.3 0.4}}
    testing::misses [sparam_figures $folder] [list \
        sdd11_max_db [expr {20 * log10(0.45)}] 0.001 \
        sdd22_max_db [expr {20 * log10(0.3)}] 0.001]
} -result ""

# ------------------------------------------------------------------------------
# Stability
# ------------------------------------------------------------------------------

# S11 = S22 = 0, S12 = 0.05, so mu = 1 / (0.05 |S21|). S21 is 4 (mu 5) with an
# optional bump in either mode: 15 gives mu 1.3333 and 10 gives mu 2. Sdd21
# of load rolls off at 30 GHz, which keeps its mu above 5.
proc unstable {dd_bump cc_bump pole ghz} {
    set dd [expr {[llength $dd_bump] ? [bump $ghz 4.0 {*}$dd_bump] : 4.0}]
    set cc [expr {[llength $cc_bump] ? [bump $ghz 4.0 {*}$cc_bump] : 4.0}]
    set gain [expr {$pole ? [single_pole $ghz $dd] : $dd}]
    list [two_port 0.0 0.05 $gain 0.0] [two_port 0.0 0.05 $cc 0.0]
}

proc write_stability {folder bumps} {
    global coarse networks
    foreach name $networks {
        set dd {}
        set cc {}
        if {[dict exists $bumps $name]} {
            lassign [dict get $bumps $name] dd cc
        }
        write_network $folder $name $coarse [list unstable $dd $cc [expr {$name eq "load"}]]
    }
}

test sparam-4.1 {worst mu in the first network} -body {
    set folder [testing::folder mu_first]
    write_stability $folder {stab1 {{} {71.5 15}} load {{} {30.0 10}} port {{50.0 100} {}} stab2 {{} {0.05 100 0.04}}}
    set figures [sparam_figures $folder]
    list [testing::misses $figures {mu_min 1.33333 0.0001 mu_min_freq_ghz 71.5 0.001}] [dict get $figures worst]
} -result {{} {worst mu: stab1 cc at 71.5 GHz}}

test sparam-4.2 {worst mu in the last network} -body {
    set folder [testing::folder mu_last]
    write_stability $folder {stab1 {{} {71.5 10}} load {{} {42.0 15}}}
    set figures [sparam_figures $folder]
    list [testing::misses $figures {mu_min 1.33333 0.0001 mu_min_freq_ghz 42.0 0.001}] [dict get $figures worst]
} -result {{} {worst mu: load cc at 42 GHz}}

test sparam-4.3 {differential mode worse than common mode} -body {
    set folder [testing::folder mu_mode]
    write_stability $folder {stab3 {{88.0 15} {60.0 10}}}
    set figures [sparam_figures $folder]
    list [testing::misses $figures {mu_min 1.33333 0.0001 mu_min_freq_ghz 88.0 0.001}] [dict get $figures worst]
} -result {{} {worst mu: stab3 dd at 88 GHz}}

# Each network keeps its own least mu and frequency: stab1 has mu 2 at 71.5 GHz
# and stab4 1.3333 at 42 GHz, so the overall least is stab4's, while the flat
# networks give mu 5.
test sparam-4.4 {least mu of each network} -body {
    set folder [testing::folder mu_each]
    write_stability $folder {stab1 {{} {71.5 10}} stab4 {{42.0 15} {}}}
    set figures [sparam_figures $folder]
    testing::misses $figures {mu_min 1.33333 0.0001 mu_min_freq_ghz 42.0 0.001 \
        mu_min_stab1 2.0 0.0001 mu_min_stab1_freq_ghz 71.5 0.001 \
        mu_min_stab4 1.33333 0.0001 mu_min_stab4_freq_ghz 42.0 0.001 \
        mu_min_stab2 5.0 0.0001 mu_min_stab3 5.0 0.0001 mu_min_stab5 5.0 0.0001 \
        mu_min_load 5.0 0.0001 mu_min_supply 5.0 0.0001}
} -result ""

test sparam-4.5 {least mu of each network, bumps the other way round} -body {
    set folder [testing::folder mu_each_swapped]
    write_stability $folder {stab1 {{} {71.5 15}} stab4 {{42.0 10} {}}}
    set figures [sparam_figures $folder]
    testing::misses $figures {mu_min 1.33333 0.0001 mu_min_freq_ghz 71.5 0.001 \
        mu_min_stab1 1.33333 0.0001 mu_min_stab1_freq_ghz 71.5 0.001 \
        mu_min_stab4 2.0 0.0001 mu_min_stab4_freq_ghz 42.0 0.001}
} -result ""

# The supply network counts in mu_min like the others, here with its common
# mode worst at 90 GHz against a milder bump in stab2.
test sparam-4.6 {worst mu in the supply network} -body {
    set folder [testing::folder mu_supply]
    write_stability $folder {supply {{} {90.0 15}} stab2 {{30.0 10} {}}}
    set figures [sparam_figures $folder]
    list [testing::misses $figures {mu_min 1.33333 0.0001 mu_min_freq_ghz 90.0 0.001 \
        mu_min_supply 1.33333 0.0001 mu_min_supply_freq_ghz 90.0 0.001 mu_min_stab2 2.0 0.0001}] \
        [dict get $figures worst]
} -result {{} {worst mu: supply cc at 90 GHz}}

# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

proc plain_folder {name} {
    global networks coarse
    set folder [testing::folder $name]
    foreach network $networks {
        write_network $folder $network $coarse [list unstable {} {} [expr {$network eq "load"}]]
    }
    return $folder
}

proc edit_network {folder name command} {
    set path [file join $folder sparam_$name.dat]
    testing::write $path [{*}$command [testing::read $path]]
}

test sparam-5.1 {plain folder passes} -body {
    set figures [sparam_figures [plain_folder plain]]
    testing::misses $figures {mu_min 5.0 0.0001}
} -result ""

test sparam-5.2 {missing network} -body {
    set folder [plain_folder missing]
    file delete [file join $folder sparam_stab3.dat]
    testing::refusal sparam_figures.tcl [list $folder] {sparam_stab3.dat is missing}
} -result refused

test sparam-5.3 {empty file} -body {
    set folder [plain_folder empty]
    testing::write [file join $folder sparam_port_match.dat] ""
    testing::refusal sparam_figures.tcl [list $folder] {sparam_port_match.dat is empty}
} -result refused

test sparam-5.4 {garbled number} -body {
    set folder [plain_folder garbled]
    edit_network $folder stab5 {apply {{text} {regsub {(\n\s*\S+\s+\S+\s+)\S+} $text {\1 0.3.4}}}}
    testing::refusal sparam_figures.tcl [list $folder] {not a number}
} -result refused

test sparam-5.5 {truncated last line} -body {
    set folder [plain_folder truncated]
    edit_network $folder load {apply {{text} {string range [string trimright $text] 0 end-40}}}
    testing::refusal sparam_figures.tcl [list $folder] {has 31 fields, not 33}
} -result refused

test sparam-5.6 {vector missing from the header} -body {
    set folder [plain_folder vector]
    edit_network $folder stab2 {apply {{text} {regsub -all {S_4_4} $text {S_4_5}}}}
    testing::refusal sparam_figures.tcl [list $folder] {no vector S_4_4}
} -result refused

test sparam-5.7 {grid short of 100 GHz} -body {
    set folder [testing::folder short]
    foreach network $networks {
        set frequencies [expr {$network eq "stab4" ? [lrange $coarse 0 end-20] : $coarse}]
        write_network $folder $network $frequencies [list unstable {} {} [expr {$network eq "load"}]]
    }
    testing::refusal sparam_figures.tcl [list $folder] {sparam_stab4.dat .*does not cover}
} -result refused

test sparam-5.8 {grid starting above 0.1 GHz} -body {
    set folder [testing::folder late]
    foreach network $networks {
        set frequencies [expr {$network eq "port_match" ? [lrange $coarse 2 end] : $coarse}]
        write_network $folder $network $frequencies [list unstable {} {} [expr {$network eq "load"}]]
    }
    testing::refusal sparam_figures.tcl [list $folder] {sparam_port_match.dat .*does not cover}
} -result refused

test sparam-5.9 {Sdd21 that never falls 3 dB} -body {
    set folder [testing::folder flat]
    foreach network $networks {
        write_network $folder $network $coarse {apply {{ghz} {
            list [two_port 0.0 0.05 4.0 0.0] [two_port 0.0 0.05 4.0 0.0]
        }}}
    }
    testing::refusal sparam_figures.tcl [list $folder] {misses the roll-off}
} -result refused

test sparam-5.10 {frequency not rising} -body {
    set folder [plain_folder order]
    edit_network $folder stab1 {apply {{text} {
        set lines [split $text \n]
        join [lreplace $lines 10 11 [lindex $lines 11] [lindex $lines 10]] \n
    }}}
    testing::refusal sparam_figures.tcl [list $folder] {does not rise}
} -result refused

test sparam-5.11 {no run folder given or set} -body {
    testing::refusal sparam_figures.tcl {} {no run folder} {SIGNOFF_DIR ""}
} -result refused

# Forty points a decade from 0.1 GHz end at 13.34 GHz below 14 GHz.
proc decade_grid {first last per_decade} {
    set frequencies {}
    for {set k 0} {$first * 10 ** ($k / double($per_decade)) <= $last} {incr k} {
        lappend frequencies [expr {$first * 10 ** ($k / double($per_decade))}]
    }
    return $frequencies
}

test sparam-5.12 {return-loss sweep that stops short of 14 GHz} -body {
    set folder [plain_folder short_match]
    set frequencies [decade_grid 0.1 14.0 40]
    write_network $folder port_match $frequencies {unstable {} {} 0}
    list [format %.2f [lindex $frequencies end]] \
        [testing::refusal sparam_figures.tcl [list $folder] {sparam_port_match.dat runs from .* to 1\.3335\d*e\+10 Hz and does not cover}]
} -result {13.34 refused}

# Forty points a decade up to 100 GHz step over 14 GHz between 13.34 and
# 14.13 GHz.
test sparam-5.13 {return-loss grid without a point at 14 GHz} -body {
    set folder [plain_folder over_match]
    write_network $folder load_match [decade_grid 0.1 100.0 40] {unstable {} {} 0}
    testing::refusal sparam_figures.tcl [list $folder] {sparam_load_match.dat has no point at 14 GHz}
} -result refused

test sparam-5.14 {return-loss grid without a point at 0.1 GHz} -body {
    set folder [plain_folder low_match]
    write_network $folder port_match [list 0.05 0.12 {*}[grid 0.5 14.0 0.5]] {unstable {} {} 0}
    testing::refusal sparam_figures.tcl [list $folder] {sparam_port_match.dat has no point at 0.1 GHz}
} -result refused

test sparam-5.15 {missing supply network} -body {
    set folder [plain_folder no_supply]
    file delete [file join $folder sparam_supply.dat]
    testing::refusal sparam_figures.tcl [list $folder] {sparam_supply.dat is missing}
} -result refused

testing::cleanup
cleanupTests
