# ------------------------------------------------------------------------------
# model_figures.test   tests of the compression and eye figures
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts lib testing.tcl]
source [file join $testing::root scripts model_run.tcl]

set pi [expr {acos(-1)}]

proc near {value expected tolerance} {
    if {abs($value - $expected) > $tolerance} {
        return "$value, expected $expected +- $tolerance"
    }
    return ok
}

# ------------------------------------------------------------------------------
# Tone records
# ------------------------------------------------------------------------------

# A 1 GHz tone through vsat tanh(gain x / vsat), amplitude stepped every
# 1 ns, 500 samples a period, written as the chain's tone.dat. The steps are
# the output swings that the small-signal gain would give, as in the chain
# bench.
proc tone_record {folder gain vsat {targets {0.2 0.6 0.9 1.1 1.3 1.5 1.7 1.9 2.1 2.3 2.6 3.0}}} {
    global pi
    set sample 2e-12
    set per_step 500
    set lines [list "time emf out"]
    set n 0
    foreach target $targets {
        set amplitude [expr {$target / 2.0 / $gain}]
        for {set j 0} {$j < $per_step} {incr j} {
            set time [expr {$n * $sample}]
            set emf [expr {$amplitude * sin(2 * $pi * 1e9 * $time)}]
            set out [expr {$vsat * tanh($gain * $emf / $vsat)}]
            lappend lines [format "%.9e %.9e %.9e" $time $emf $out]
            incr n
        }
    }
    lappend lines [format "%.9e 0 0" [expr {$n * $sample}]]
    set path [file join $folder tone.dat]
    testing::write $path "[join $lines \n]\n"
    return $path
}

proc record_p1db {path} {
    set steps [model_figures::tone_steps [figures::read_table $path] $path 1e9 1e-9]
    return [model_figures::p1db $steps]
}

# ------------------------------------------------------------------------------
# Tone
# ------------------------------------------------------------------------------

test amplitude-1.1 {fundamental among harmonics and offset} -body {
    set values {}
    for {set n 0} {$n < 1000} {incr n} {
        set angle [expr {2 * $pi * $n / 1000.0}]
        lappend values [expr {0.3 + 0.7 * sin($angle + 0.4) + 0.1 * sin(3 * $angle)}]
    }
    near [model_figures::amplitude $values 1e-12 1e9] 0.7 1e-9
} -result ok

# A tanh's fundamental falls 1 dB below that of the first step (0.2 Vppd)
# at an output swing of 1.2774 vsat for vsat = 1.3 V, and 1.2914 vsat for
# vsat = 0.75 V, whose first step is compressed 0.038 dB.
test p1db-1.1 {known tanh, vsat 1.3 V} -body {
    near [record_p1db [tone_record [testing::folder tanh13] 3.0 1.3]] [expr {1.2774 * 1.3}] 0.003
} -result ok

test p1db-1.2 {known tanh, vsat 0.75 V} -body {
    near [record_p1db [tone_record [testing::folder tanh075] 3.0 0.75]] [expr {1.2914 * 0.75}] 0.002
} -result ok

test p1db-1.3 {gain does not move the compression swing} -body {
    near [record_p1db [tone_record [testing::folder gain6] 6.0 1.3]] [expr {1.2774 * 1.3}] 0.003
} -result ok

test p1db-2.1 {linear record never compresses} -body {
    record_p1db [tone_record [testing::folder linear] 3.0 100.0]
} -returnCodes error -match glob -result {*not 1 dB*}

test p1db-2.2 {input amplitude falling} -body {
    model_figures::p1db {{0.1 0.3} {0.05 0.15} {0.2 0.5}}
} -returnCodes error -match glob -result {*does not rise*}

test p1db-2.3 {no signal} -body {
    model_figures::p1db {{0 0} {0.05 0.15} {0.2 0.5}}
} -returnCodes error -match glob -result {*no signal*}

test tone-2.1 {time grid that fits no whole period} -body {
    set path [file join [testing::folder grid] tone.dat]
    set lines [list "time emf out"]
    for {set n 0} {$n <= 3000} {incr n} {
        lappend lines [format "%.9e 0.1 0.3" [expr {$n * 3e-12}]]
    }
    testing::write $path "[join $lines \n]\n"
    record_p1db $path
} -returnCodes error -match glob -result {*divides neither*}

test tone-2.2 {a word in the record} -body {
    set path [tone_record [testing::folder word] 3.0 1.3]
    testing::write $path "[testing::read $path]1.2e-08 nan 0.3\n"
    record_p1db $path
} -returnCodes error -match glob -result {*'nan', which is not a number*}

test tone-2.3 {record without an emf column} -body {
    set path [tone_record [testing::folder column] 3.0 1.3]
    testing::write $path [string map {"time emf out" "time drive out"} [testing::read $path]]
    record_p1db $path
} -returnCodes error -match glob -result {*no column emf*}

# ------------------------------------------------------------------------------
# Eye records
# ------------------------------------------------------------------------------

# Levels spaced 1 V apart about zero, or as given, eight samples a symbol.
# Phases 3 to 5 of the symbol that lags symbols later carry the level plus
# isi times the sign of the next symbol. The other phases carry a fifth of
# the level and 0.6 V of that ISI, so their eye is closed by 1 V.
proc eye_record {folder levels count lag isi {values {}}} {
    if {$values eq {}} {
        set values [lmap level [lsearch -all [lrepeat $levels x] x] {expr {$level - ($levels - 1) / 2.0}}]
    }
    expr {srand(7)}
    set symbols {}
    for {set n 0} {$n < $count} {incr n} {
        lappend symbols [expr {$n < $levels ? $n : int(rand() * $levels)}]
    }
    set lines {}
    for {set n 0} {$n < $count} {incr n} {
        set source [expr {$n - $lag}]
        set samples [lrepeat 8 0.0]
        if {$source >= 0} {
            set next [expr {($source + 1 < $count) ? [lindex $symbols [expr {$source + 1}]] : 0}]
            set sign [expr {$next >= $levels / 2.0 ? 1.0 : -1.0}]
            set level [lindex $values [lindex $symbols $source]]
            for {set phase 0} {$phase < 8} {incr phase} {
                if {$phase >= 3 && $phase <= 5} {
                    lset samples $phase [expr {$level + $isi * $sign}]
                } else {
                    lset samples $phase [expr {0.2 * $level + 0.6 * $sign}]
                }
            }
        }
        lappend lines "[lindex $symbols $n] [join $samples { }]"
    }
    set path [file join $folder eye.dat]
    testing::write $path "[join $lines \n]\n"
    return $path
}

proc eye_figures {path levels} {
    lassign [model_figures::read_eye $path $levels] symbols columns
    return [model_figures::eye $symbols $columns $levels]
}

# ------------------------------------------------------------------------------
# Eyes
# ------------------------------------------------------------------------------

test eye-1.1 {NRZ of 1 V less twice 0.1 V of ISI, one symbol late} -body {
    set eye [eye_figures [eye_record [testing::folder nrz] 2 600 1 0.1] 2]
    list [near [dict get $eye least_opening] 0.8 1e-9] [dict get $eye delay] \
        [near [dict get $eye swing] 1.0 0.05]
} -result {ok 11 ok}

test eye-1.2 {PAM-4, equal eyes of 0.8 V over a swing of 3 V} -body {
    set eye [eye_figures [eye_record [testing::folder pam4] 4 2000 2 0.1] 4]
    list [near [dict get $eye least_opening] 0.8 1e-9] [dict get $eye delay] \
        [near [dict get $eye swing] 3.0 0.05]
} -result {ok 19 ok}

# The least eye is picked whether the top or the bottom one is smaller.
test eye-1.3 {PAM-4 with the top level compressed} -body {
    set eye [eye_figures [eye_record [testing::folder top] 4 2000 0 0.05 {-1.5 -0.5 0.5 1.1}] 4]
    lmap opening [dict get $eye openings] {format %.3f $opening}
} -result {0.900 0.900 0.500}

test eye-1.4 {PAM-4 with the bottom level compressed} -body {
    set eye [eye_figures [eye_record [testing::folder bottom] 4 2000 0 0.05 {-1.1 -0.5 0.5 1.5}] 4]
    list [format %.3f [dict get $eye least_opening]] [lmap opening [dict get $eye openings] {format %.3f $opening}]
} -result {0.500 {0.500 0.900 0.900}}

test eye-1.5 {closed eye is negative} -body {
    set eye [eye_figures [eye_record [testing::folder closed] 2 600 0 0.6] 2]
    near [dict get $eye least_opening] -0.2 1e-9
} -result ok

test eye-2.1 {a level outside the alphabet} -body {
    set path [eye_record [testing::folder alphabet] 2 600 0 0.1]
    testing::write $path "[testing::read $path]2 0 0 0 0 0 0 0 0\n"
    eye_figures $path 2
} -returnCodes error -match glob -result {*level '2' is not one of 0 to 1*}

test eye-2.2 {a short line} -body {
    set path [eye_record [testing::folder short] 2 600 0 0.1]
    testing::write $path "[testing::read $path]1 0 0 0\n"
    eye_figures $path 2
} -returnCodes error -match glob -result {*4 fields, not 9*}

test eye-2.3 {a level never sent} -body {
    set path [file join [testing::folder one] eye.dat]
    testing::write $path [string repeat "1 0 0 0 0.5 0.5 0.5 0 0\n" 100]
    eye_figures $path 2
} -returnCodes error -match glob -result {*never sends level 0*}

test eye-2.4 {missing file} -body {
    eye_figures [file join [testing::folder none] eye.dat] 2
} -returnCodes error -match glob -result {*no such file*}

test eye-2.5 {a word among the samples} -body {
    set path [eye_record [testing::folder word] 2 600 0 0.1]
    testing::write $path "[testing::read $path]1 0 0 0 x 0 0 0 0\n"
    eye_figures $path 2
} -returnCodes error -match glob -result {*'x' is not a number*}

testing::cleanup
cleanupTests
