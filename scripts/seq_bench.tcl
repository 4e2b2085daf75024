# ------------------------------------------------------------------------------
# seq_bench.tcl   Icarus run of the sequencer bench
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] lib figures.tcl]

namespace eval seqbench {
    variable root    [file dirname [file dirname [file normalize [info script]]]]
    variable names   {failures unknown_outputs}
    variable sources {rtl/swing_seq.sv benches/seq_bench.sv}
}

# ------------------------------------------------------------------------------
# Log
# ------------------------------------------------------------------------------

# Each figure must stand on exactly one line of its own as a whole number.
proc seqbench::read_figures {path} {
    variable names
    set text [figures::read_text [figures::input_file [file dirname $path] [file tail $path]]]
    set pairs {}
    foreach name $names {
        set lines [regexp -all -inline -line "^\\s*$name\\s*=.*$" $text]
        if {[llength $lines] == 0} {
            error "$path has no $name line"
        }
        if {[llength $lines] > 1} {
            error "$path has [llength $lines] $name lines"
        }
        if {![regexp "^\\s*$name\\s*=\\s*(\[0-9\]+)\\s*$" [lindex $lines 0] -> value]} {
            error "$path: '[string trim [lindex $lines 0]]' is not a count"
        }
        lappend pairs $name [scan $value %d]
    }
    return $pairs
}

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

proc seqbench::run {folder} {
    variable root
    variable sources
    set image [file join $folder seq_bench.vvp]
    set log   [file join $folder seq_bench.log]
    file delete -force $image $log

    set paths [lmap source $sources {file join $root $source}]
    if {[catch {exec iverilog -g2012 -o $image {*}$paths 2>@1} output]} {
        error "iverilog failed: $output"
    }
    if {[catch {exec vvp -n $image >& $log} output]} {
        error "vvp failed: $output"
    }

    set pairs [read_figures $log]
    foreach line [regexp -all -inline -line {^FAIL .*$} [figures::read_text $log]] {
        puts stderr $line
    }
    figures::print $pairs
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

# seq_bench.tcl figures LOG     figures of a finished run
# seq_bench.tcl [FOLDER]        compile and run in FOLDER or SIGNOFF_DIR
if {[info script] eq $::argv0} {
    figures::main [info script] {
        if {[lindex $argv 0] eq "figures"} {
            figures::print [seqbench::read_figures [lindex $argv 1]]
        } else {
            seqbench::run [figures::run_folder $argv]
        }
    }
}
