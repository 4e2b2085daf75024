# ------------------------------------------------------------------------------
# model_run.tcl   block runs, model fit, model runs and figures
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] lib figures.tcl]
source [file join [file dirname [info script]] lib complex.tcl]
source [file join [file dirname [info script]] lib model_fit.tcl]
source [file join [file dirname [info script]] lib model_figures.tcl]

namespace eval model_run {
    variable tone_hz      1e9
    variable tone_step_s  1e-9

    # the small-signal tone step must give the .ac gain to this fraction
    variable tone_gain_tolerance 0.01

    variable bench_sources {rtl/dhowdriver_model.sv benches/model/model_tb.sv}
}

# ------------------------------------------------------------------------------
# Simulations
# ------------------------------------------------------------------------------

# The bench deck with the kit header and the netlist after its title line.
proc model_run::deck {source target} {
    set lines [split [figures::read_text $source] \n]
    set output [list [lindex $lines 0] \
        ".include \"$::env(SIGNOFF_HEADER)\"" ".include \"$::env(SIGNOFF_NETLIST)\""]
    lappend output {*}[lrange $lines 1 end]
    set channel [open $target w]
    puts $channel [join $output \n]
    close $channel
}

# Runs ngspice in the run folder. A failed measure leaves its old value, so
# any error line voids the run.
proc model_run::ngspice {deck log} {
    if {[catch {exec ngspice -b $deck >& $log}]} {
        error "ngspice failed on $deck, see $log"
    }
    set text [figures::read_text $log]
    if {[regexp -line {^.*(Error|ERROR|error:).*$} $text message]} {
        error "ngspice reported '[string trim $message]' on $deck, see $log"
    }
    return $text
}

proc model_run::spice {root folder name} {
    set deck [file join $folder $name.sp]
    deck [file join $root benches model $name.sp] $deck
    return [ngspice $deck [file join $folder $name.log]]
}

# Verilator builds the bench single-threaded with its default optimisation.
proc model_run::verilate {root folder} {
    variable bench_sources
    set sources [lmap path $bench_sources {file join $root $path}]
    set log [file join $folder verilator.log]
    if {[catch {exec verilator --binary -j 1 -Wno-fatal --top-module model_tb -I$folder \
            --Mdir [file join $folder obj_dir] -o model_tb {*}$sources >& $log}]} {
        error "verilator failed, see $log"
    }
    set binary [file join $folder obj_dir model_tb]
    if {![file executable $binary]} {
        error "verilator wrote no $binary, see $log"
    }
    set log [file join $folder model.log]
    if {[catch {exec $binary >& $log}]} {
        error "the model run failed, see $log"
    }
    if {![regexp -line {^model samples = (\d+)$} [figures::read_text $log] -> samples] || $samples == 0} {
        error "the model run ended without its sample count, see $log"
    }
    return $samples
}

# ------------------------------------------------------------------------------
# Block results
# ------------------------------------------------------------------------------

# ac.dat: frequency, real and imaginary gain from the differential EMF
proc model_run::read_response {path} {
    set table [figures::read_table $path]
    set frequencies [figures::column $table frequency $path]
    set responses {}
    foreach re [figures::column $table gain_re $path] im [figures::column $table gain_im $path] {
        lappend responses [list $re $im]
    }
    return [list $frequencies $responses]
}

# dc.dat: swept EMF and output
proc model_run::read_sweep {path} {
    set table [figures::read_table $path]
    set names [dict get $table names]
    if {[llength $names] != 2} {
        error "$path: expected the swept EMF and the output, found '$names'"
    }
    return [dict get $table columns]
}

# A header line, then rows of width numbers.
proc model_run::read_rows {path header width} {
    set lines [split [string trim [figures::read_text $path]] \n]
    if {[regexp -all -inline {\S+} [lindex $lines 0]] ne $header} {
        error "$path: the first line is not '$header'"
    }
    set body [file join [file dirname $path] [file tail $path].rows]
    set channel [open $body w]
    puts $channel [join [lrange $lines 1 end] \n]
    close $channel
    return [figures::read_rows $body $width "rows of $width numbers after '$header'"]
}

# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

proc model_run::format_real {value} {
    return [format %.9e $value]
}

# The parameter file is a SystemVerilog header that the model bench
# includes, one localparam a line.
proc model_run::write_parameters {path corner scalars ladder tone_emf} {
    set lines [list \
        "// [string repeat - 77]" \
        "// [format %-18s model_params.svh] fitted model parameters, corner $corner" \
        "// [string repeat - 77]" \
        ""]
    foreach {name value} $scalars {
        lappend lines [format "localparam real %-12s = %s;" $name [format_real $value]]
    }
    lappend lines "" "localparam real ladder \[32\] = '\{"
    set rows {}
    foreach group [lmap start {0 4 8 12 16 20 24 28} {lrange $ladder $start [expr {$start + 3}]}] {
        lappend rows "    [join [lmap value $group {format_real $value}] {, }]"
    }
    lappend lines [join $rows ",\n"] "\};" ""
    lappend lines "localparam real tone_emf \[[llength $tone_emf]\] = '\{"
    lappend lines "    [join [lmap value $tone_emf {format_real $value}] {, }]" "\};"
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

proc model_run::run {} {
    variable tone_hz
    variable tone_step_s
    variable tone_gain_tolerance
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set, so this is not a sign-off run"
        }
    }
    set root [pwd]
    set folder [file normalize $::env(SIGNOFF_DIR)]
    if {![file isdirectory $folder]} {
        error "run folder $folder does not exist"
    }
    cd $folder
    set times {}

    # chain: .ac, DC sweep and 1 GHz tone
    set start [clock milliseconds]
    set log [spice $root $folder chain]
    if {![regexp -line {^chain_gain_1g = (\S+)\s*$} $log -> chain_gain_1g]} {
        error "the chain run printed no chain_gain_1g"
    }
    set chain_gain_1g [figures::number $chain_gain_1g "chain_gain_1g"]
    lappend times chain [expr {([clock milliseconds] - $start) / 1000.0}]

    # detector law and ladder
    set start [clock milliseconds]
    spice $root $folder detector
    lappend times detector [expr {([clock milliseconds] - $start) / 1000.0}]

    # fits
    lassign [read_response [figures::input_file $folder ac.dat]] frequencies responses
    set filter [model_fit::filter $frequencies $responses]
    lassign [read_sweep [figures::input_file $folder dc.dat]] sweep_x sweep_y
    set compression [model_fit::compression $sweep_x $sweep_y]
    set law_rows [read_rows [figures::input_file $folder law.dat] {swing law} 2]
    set law [model_fit::law [lmap row $law_rows {lindex $row 0}] [lmap row $law_rows {lindex $row 1}]]
    set ladder [model_fit::ladder [read_rows [figures::input_file $folder ladder.dat] {code drop} 2]]

    # chain's tone
    set chain_table [figures::read_table [figures::input_file $folder tone.dat]]
    set chain_steps [model_figures::tone_steps $chain_table tone.dat $tone_hz $tone_step_s]
    lassign [lindex $chain_steps 0] small_input small_output
    if {abs($small_output / $small_input / $chain_gain_1g - 1.0) > $tone_gain_tolerance} {
        error [format "the chain's small tone gives a gain of %.4f against %.4f from the .ac" \
            [expr {$small_output / $small_input}] $chain_gain_1g]
    }
    set p1db_chain [model_figures::p1db $chain_steps]

    # parameter file
    set scalars [list \
        gain       [dict get $filter gain] \
        zero_hz    [dict get $filter zero_hz] \
        pole_hz    [dict get $filter pole_hz] \
        pole_q     [dict get $filter pole_q] \
        vsat       [dict get $compression vsat] \
        offset     [dict get $compression offset] \
        law_slope  [dict get $law law_slope] \
        law_offset [dict get $law law_offset] \
        law_log    [dict get $law law_log]]
    write_parameters [file join $folder model_params.svh] $::env(SIGNOFF_CORNER) $scalars $ladder \
        [lmap step $chain_steps {lindex $step 0}]

    # model
    set start [clock milliseconds]
    verilate $root $folder
    lappend times model [expr {([clock milliseconds] - $start) / 1000.0}]

    set start [clock milliseconds]
    set model_table [figures::read_table [figures::input_file $folder model_tone.dat]]
    set model_steps [model_figures::tone_steps $model_table model_tone.dat $tone_hz $tone_step_s]
    set p1db_model [model_figures::p1db $model_steps]
    set p1db_error [expr {abs(20.0 * log10($p1db_model / $p1db_chain))}]

    lassign [model_figures::read_eye [figures::input_file $folder model_nrz.dat] 2] symbols columns
    set nrz [model_figures::eye $symbols $columns 2]
    lassign [model_figures::read_eye [figures::input_file $folder model_pam4.dat] 4] symbols columns
    set pam4 [model_figures::eye $symbols $columns 4]
    set pam4_ratio [expr {[dict get $pam4 least_opening] / ([dict get $pam4 swing] / 3.0)}]

    set readings [read_rows [figures::input_file $folder model_readings.dat] {target swing held code} 4]
    if {[llength $readings] != 2} {
        error "model_readings.dat holds [llength $readings] readings, not 2"
    }
    lappend times figures [expr {([clock milliseconds] - $start) / 1000.0}]

    # figures
    set gain_1g_db [expr {20.0 * log10(2.0 * [model_fit::biquad_magnitude [dict get $filter gain] \
        [dict get $filter zero_hz] [dict get $filter pole_hz] [dict get $filter pole_q] 1e9])}]
    figures::print [list \
        p1db_model_vppd   $p1db_model \
        p1db_chain_vppd   $p1db_chain \
        p1db_error_db     $p1db_error \
        nrz_eye_height_v  [dict get $nrz least_opening] \
        pam4_eye_ratio    $pam4_ratio \
        pam4_swing_v      [dict get $pam4 swing] \
        gain_1g_db        $gain_1g_db \
        bw_fit_ghz        [expr {[dict get $filter fitted_bw_hz] / 1e9}] \
        bw_chain_ghz      [expr {[dict get $filter measured_bw_hz] / 1e9}] \
        pole_ghz          [expr {[dict get $filter pole_hz] / 1e9}] \
        pole_q            [dict get $filter pole_q] \
        zero_ghz          [expr {[dict get $filter zero_hz] / 1e9}] \
        filter_error_db   [dict get $filter filter_error_db] \
        vsat_v            [dict get $compression vsat] \
        dc_gain           [dict get $compression dc_gain] \
        tanh_error_db     [dict get $compression compression_error_db] \
        offset_v          [dict get $compression offset] \
        law_slope         [dict get $law law_slope] \
        law_offset_v      [dict get $law law_offset] \
        law_log_v         [dict get $law law_log] \
        law_error_mv      [expr {[dict get $law law_error_v] * 1e3}] \
        code_low          [lindex $readings 0 3] \
        code_high         [lindex $readings 1 3]]
    foreach {name seconds} $times {
        puts [format "time %-9s %7.1f s" $name $seconds]
    }
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

if {[info script] eq $::argv0} {
    figures::main [info script] {
        model_run::run
    }
}
