# ------------------------------------------------------------------------------
# testmode_run.tcl   test-mode readings with the drive levelled first
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] lib figures.tcl]

namespace eval testmode {
    variable target_low  0.5
    variable target_high 1.0
    variable settle_ns   60
}

# ------------------------------------------------------------------------------
# Levels
# ------------------------------------------------------------------------------

# gain.dat holds the EMF and the measured output swing at the low and the
# high level, in Vppd. Returns the 250 MHz gains {low high}.
proc testmode::read_gains {path} {
    set words [regexp -all -inline {\S+} [figures::read_text [figures::input_file [file dirname $path] [file tail $path]]]]
    if {[llength $words] != 4} {
        error "$path: expected the low and high EMF and swing, found '[join $words]'"
    }
    lassign [lmap word $words {figures::number $word $path}] emf_low swing_low emf_high swing_high
    foreach value [list $emf_low $swing_low $emf_high $swing_high] {
        if {$value <= 0} {
            error "$path: $value is not positive"
        }
    }
    set gain_low [expr {$swing_low / $emf_low}]
    set gain_high [expr {$swing_high / $emf_high}]
    foreach gain [list $gain_low $gain_high] {
        if {$gain < 1 || $gain > 20} {
            error "$path: gain $gain lies outside 1 to 20, so the core is not amplifying"
        }
    }
    return [list $gain_low $gain_high]
}

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

# The bench deck with the kit header and netlist included, absolute paths for
# the project's files, the given gains, and optionally another tone and
# control block.
proc testmode::deck {text root gains {tone ""} {control ""}} {
    lassign $gains gain_low gain_high
    set lines [split $text \n]
    set output [list [lindex $lines 0]]
    lappend output ".include \"$::env(SIGNOFF_HEADER)\"" ".include \"$::env(SIGNOFF_NETLIST)\""
    set skipping 0
    set found_gain 0
    foreach line [lrange $lines 1 end] {
        if {$skipping} {
            if {[string match .endc* $line]} {
                set skipping 0
                lappend output {*}[split $control \n]
            }
            continue
        }
        if {$control ne "" && [string match .control* $line]} {
            set skipping 1
            continue
        }
        if {[regexp {^\.param\s+gain_low\s} $line]} {
            lappend output ".param gain_low  = $gain_low"
            incr found_gain
            continue
        }
        if {[regexp {^\.param\s+gain_high\s} $line]} {
            lappend output ".param gain_high = $gain_high"
            incr found_gain
            continue
        }
        if {$tone ne "" && [regexp {^vamp\s} $line]} {
            lappend output $tone
            continue
        }
        regsub -all {\$ROOT} $line $root line
        regsub {^\.include\s+(spice|benches)/} $line ".include $root/\\1/" line
        lappend output $line
    }
    if {$found_gain != 2} {
        error "the bench deck has no .param gain_low and gain_high lines"
    }
    return [join $output \n]
}

proc testmode::ngspice {deck_path log_path} {
    if {[catch {exec ngspice -b $deck_path >& $log_path}]} {
        error "ngspice failed on $deck_path, see $log_path"
    }
    set channel [open $log_path r]
    set log [read $channel]
    close $channel
    if {[regexp -line {^\s*(Error|ERROR)\b.*$} $log message]} {
        error "ngspice reported '$message' on $deck_path"
    }
}

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

proc testmode::run {bench_deck} {
    if {$bench_deck eq "" || ![file isfile $bench_deck]} {
        error "usage: testmode_run.tcl DECK, from the project root"
    }
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set, so this is not a sign-off run"
        }
    }
    set root [pwd]
    set folder $::env(SIGNOFF_DIR)
    set text [figures::read_text $bench_deck]

    # Levelling run: the bench's own gains, low then high, no reading used.
    if {![regexp -line {^\.param\s+gain_low\s*=\s*(.*)$} $text -> low_expression]
        || ![regexp -line {^\.param\s+gain_high\s*=\s*(.*)$} $text -> high_expression]} {
        error "$bench_deck has no .param gain_low and gain_high lines"
    }
    set control [string map [list @DIR@ $folder] {.control
set num_threads=1
save v(outp) v(outn)
tran 100p 120n
let swing = v(outp) - v(outn)
meas tran low_max  max swing from=30n to=58n
meas tran low_min  min swing from=30n to=58n
meas tran high_max max swing from=90n to=118n
meas tran high_min min swing from=90n to=118n
let emf_low_v  = emf_low_set
let emf_high_v = emf_high_set
let swing_low  = low_max - low_min
let swing_high = high_max - high_min
echo $&emf_low_v $&swing_low $&emf_high_v $&swing_high > @DIR@/gain.dat
.endc}]
    set tone "vamp    amp 0 pwl 0 {emf_low} 60n {emf_low} 62n {emf_high}\n.csparam emf_low_set = {emf_low}\n.csparam emf_high_set = {emf_high}"
    set level_deck [file join $folder level.sp]
    set channel [open $level_deck w]
    puts $channel [testmode::deck $text $root [list $low_expression $high_expression] $tone $control]
    close $channel
    testmode::ngspice $level_deck [file join $folder level.log]
    set gains [testmode::read_gains [figures::input_file $folder gain.dat]]

    # Readings with the measured gains
    set read_deck [file join $folder read.sp]
    set channel [open $read_deck w]
    puts $channel [string map [list "shell rm -f readings.dat" "shell rm -f $folder/readings.dat" \
        ">> readings.dat" ">> $folder/readings.dat"] [testmode::deck $text $root $gains]]
    close $channel
    testmode::ngspice $read_deck [file join $folder read.log]

    lassign $gains gain_low gain_high
    figures::print [list level_gain_low $gain_low level_gain_high $gain_high]
    set status [catch {exec [info nameofexecutable] [file join $root scripts swing_figures.tcl] $folder} output]
    puts $output
    if {$status} {
        error "swing_figures.tcl failed"
    }
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

# testmode_run.tcl gains FILE        gains from a gain.dat
# testmode_run.tcl DECK              levelling run, then the readings
if {[info script] eq $::argv0} {
    figures::main [info script] {
        if {[lindex $argv 0] eq "gains"} {
            lassign [testmode::read_gains [lindex $argv 1]] gain_low gain_high
            figures::print [list gain_low $gain_low gain_high $gain_high]
        } else {
            testmode::run [lindex $argv 0]
        }
    }
}
