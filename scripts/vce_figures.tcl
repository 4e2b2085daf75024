# ------------------------------------------------------------------------------
# vce_figures.tcl   largest collector-emitter voltage of any HBT
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] lib figures.tcl]
source [file join [file dirname [info script]] lib netlist.tcl]
source [file join [file dirname [info script]] lib rawfile.tcl]

# Kit model names in lower case, as ngspice reads them
set hbt_models {npn13g2 npn13g2_5t}

# An HBT whose Vbe lies within 0.1 V of zero counts as off with its base held
# at its emitter. An open base would float up towards conduction instead.
set held_vbe_v 0.1

# A pattern levelled on its settled bits overshoots at its edges, so the
# pads' peak-to-peak swing may run a few percent above the level set.
set pads_below 0.01
set pads_above 0.05

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

# Every HBT of the deck as {path collector base emitter}, nodes flattened.
proc hbt_devices {deck root} {
    global hbt_models
    set design [netlist::parse [netlist::cards $deck $root]]
    set devices {}
    foreach instance [netlist::instances_of $design $hbt_models] {
        lassign $instance path nodes
        if {[llength $nodes] < 3} {
            error "HBT $path has fewer than three nodes"
        }
        lappend devices [list $path {*}[lrange $nodes 0 2]]
    }
    if {[llength $devices] == 0} {
        error "$deck instantiates no [join $hbt_models { or }]"
    }
    return $devices
}

proc node_vector {node} {
    return "v($node)"
}

proc node_trace {plot node raw what} {
    if {$node eq "0"} {
        return [lrepeat [llength [dict get $plot time]] 0.0]
    }
    if {![dict exists $plot [node_vector $node]]} {
        error "$raw has no voltage of node $node, $what"
    }
    return [dict get $plot [node_vector $node]]
}

# ------------------------------------------------------------------------------
# Power-down
# ------------------------------------------------------------------------------

# One flag per time point, 1 where the enable node is below half its
# highest value in the run.
proc powerdown_flags {plot node raw} {
    set trace [node_trace $plot $node $raw "the enable"]
    set half [expr {[tcl::mathfunc::max {*}$trace] / 2.0}]
    return [lmap value $trace {expr {$value < $half}}]
}

# ------------------------------------------------------------------------------
# Collector-emitter voltage
# ------------------------------------------------------------------------------

# Largest v(c) - v(e) over time, as {device volts seconds}. With power-down
# flags, points where an HBT is off with its base held at its emitter are
# left out and judged by their collector-base voltage instead, returned
# second as {device volts seconds}, or {} where there are none. The first
# of equal values is kept.
proc largest_vce {devices plot raw {powerdown {}}} {
    global held_vbe_v
    set times [dict get $plot time]
    if {$powerdown eq {}} {
        set powerdown [lrepeat [llength $times] 0]
    }
    set worst {}
    set worst_off {}
    foreach device $devices {
        lassign $device path collector base emitter
        foreach role {collector base emitter} node [list $collector $base $emitter] {
            set trace($role) [node_trace $plot $node $raw "the $role of HBT $path"]
        }
        foreach time $times vc $trace(collector) vb $trace(base) ve $trace(emitter) down $powerdown {
            if {$down && abs($vb - $ve) <= $held_vbe_v} {
                set vcb [expr {$vc - $vb}]
                if {$worst_off eq {} || $vcb > [lindex $worst_off 1]} {
                    set worst_off [list $path $vcb $time]
                }
                continue
            }
            set vce [expr {$vc - $ve}]
            if {$worst eq {} || $vce > [lindex $worst 1]} {
                set worst [list $path $vce $time]
            }
        }
    }
    if {$worst eq {}} {
        error "every HBT is off in power-down throughout $raw, so no Vce is judged"
    }
    return [list $worst $worst_off]
}

# ------------------------------------------------------------------------------
# Drive
# ------------------------------------------------------------------------------

# Peak-to-peak of v(inp) - v(inn), which must sit at the target.
proc pads_vppd {plot raw target} {
    global pads_below pads_above
    set swing [lmap p [node_trace $plot inp $raw "the positive pad"] n [node_trace $plot inn $raw "the negative pad"] {
        expr {$p - $n}
    }]
    set vppd [expr {[tcl::mathfunc::max {*}$swing] - [tcl::mathfunc::min {*}$swing]}]
    if {$vppd < $target * (1 - $pads_below) || $vppd > $target * (1 + $pads_above)} {
        error [format "the pads see %.4g Vppd, not the %.4g Vppd of full swing in %s" $vppd $target [file tail $raw]]
    }
    return $vppd
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

# The worse of two {device volts seconds raw} results, the first of equal ones.
proc worse_of {first second} {
    if {$first eq {} || ($second ne {} && [lindex $second 1] > [lindex $first 1])} {
        return $second
    }
    return $first
}

# One raw file judged as {worst worst_off pads}, each result with the file's
# name appended.
proc judge_run {devices raw options} {
    set wanted {}
    foreach device $devices {
        foreach node [lrange $device 1 3] {
            lappend wanted [node_vector $node]
        }
    }
    if {[dict get $options -pads] ne ""} {
        lappend wanted [node_vector inp] [node_vector inn]
    }
    if {[dict get $options -enable] ne ""} {
        lappend wanted [node_vector [dict get $options -enable]]
    }
    set plot [rawfile::read_plot $raw "Transient Analysis" $wanted]

    set pads {}
    if {[dict get $options -pads] ne ""} {
        set pads [pads_vppd $plot $raw [dict get $options -pads]]
    }
    set powerdown {}
    if {[dict get $options -enable] ne ""} {
        set powerdown [powerdown_flags $plot [dict get $options -enable] $raw]
    }
    lassign [largest_vce $devices $plot $raw $powerdown] worst worst_off
    set name [file tail $raw]
    if {$worst_off ne {}} {
        lappend worst_off $name
    }
    return [list [linsert $worst end $name] $worst_off $pads]
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

# vce_figures.tcl [-raw FILE]... [-pads VPPD] [-enable NODE] [FOLDER]
# Every -raw file is judged, and the worst over all of them is taken.
proc parse_options {arguments} {
    set options [dict create -raw {} -pads {} -enable {}]
    while {[string match -* [lindex $arguments 0]]} {
        set arguments [lassign $arguments option value]
        if {![dict exists $options $option]} {
            error "unknown option $option"
        }
        if {$value eq ""} {
            error "$option needs a value"
        }
        if {$option eq "-raw"} {
            if {$value in [dict get $options -raw]} {
                error "$value is given twice"
            }
            dict lappend options -raw $value
        } else {
            dict set options $option $value
        }
    }
    if {[dict get $options -raw] eq {}} {
        dict set options -raw fullswing.raw
    }
    if {[dict get $options -pads] ne ""} {
        dict set options -pads [figures::number [dict get $options -pads] "-pads"]
    }
    return [list $options $arguments]
}

if {[info script] eq $::argv0} {
    figures::main [info script] {
        lassign [parse_options $argv] options arguments
        set folder [figures::run_folder $arguments]
        set deck [figures::input_file $folder run.sp]
        figures::input_file $folder cells.spice
        set raws [lmap name [dict get $options -raw] {figures::input_file $folder $name}]

        set devices [hbt_devices $deck [pwd]]
        set worst {}
        set worst_off {}
        set runs {}
        foreach raw $raws {
            lassign [judge_run $devices $raw $options] run_worst run_off pads
            set worst [worse_of $worst $run_worst]
            set worst_off [worse_of $worst_off $run_off]
            lappend runs $run_worst $pads
        }
        if {[dict get $options -enable] ne "" && $worst_off eq {}} {
            error "no HBT is off with its base at its emitter while [dict get $options -enable] is low"
        }

        set figures {}
        if {[dict get $options -pads] ne ""} {
            set least [tcl::mathfunc::min {*}[lmap {run pads} $runs {set pads}]]
            lappend figures pads_vppd $least
        }
        lappend figures vce_max_v [lindex $worst 1]
        if {[dict get $options -enable] ne ""} {
            lappend figures vcb_off_max_v [lindex $worst_off 1]
        }
        figures::print $figures

        set several [expr {[llength $raws] > 1}]
        lassign $worst path vce time raw
        puts [format "worst HBT: %s at %.4f V, %.4g ns, of %d HBTs%s" $path $vce [expr {$time * 1e9}] \
            [llength $devices] [expr {$several ? " in $raw" : ""}]]
        if {$worst_off ne {}} {
            lassign $worst_off path vcb time raw
            puts [format "worst HBT off in power-down: %s at %.4f V collector to base, %.4g ns%s" $path $vcb \
                [expr {$time * 1e9}] [expr {$several ? " in $raw" : ""}]]
        }
        if {$several} {
            foreach {run pads} $runs {
                lassign $run path vce time raw
                set drive [expr {$pads eq {} ? "" : [format ", pads %.4f Vppd" $pads]}]
                puts [format "run %s: %s at %.4f V, %.4g ns%s" $raw $path $vce [expr {$time * 1e9}] $drive]
            }
        }
    }
}
