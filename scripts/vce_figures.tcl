# ------------------------------------------------------------------------------
# vce_figures.tcl   largest collector-emitter voltage of any HBT
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] lib figures.tcl]
source [file join [file dirname [info script]] lib netlist.tcl]
source [file join [file dirname [info script]] lib rawfile.tcl]

# Kit model names in lower case, as ngspice reads them
set hbt_models {npn13g2 npn13g2_5t}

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

# ------------------------------------------------------------------------------
# Collector-emitter voltage
# ------------------------------------------------------------------------------

# Largest v(c) - v(e) over time, as {device volts seconds}. The first of
# equal values is kept.
proc largest_vce {devices plot raw} {
    set times [dict get $plot time]
    set worst {}
    foreach device $devices {
        lassign $device path collector base emitter
        foreach role {collector emitter} node [list $collector $emitter] {
            if {$node eq "0"} {
                set trace($role) [lrepeat [llength $times] 0.0]
            } elseif {[dict exists $plot [node_vector $node]]} {
                set trace($role) [dict get $plot [node_vector $node]]
            } else {
                error "$raw has no voltage of node $node, the $role of HBT $path"
            }
        }
        foreach time $times vc $trace(collector) ve $trace(emitter) {
            set vce [expr {$vc - $ve}]
            if {$worst eq {} || $vce > [lindex $worst 1]} {
                set worst [list $path $vce $time]
            }
        }
    }
    return $worst
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

if {[info script] eq $::argv0} {
    figures::main [info script] {
        set folder [figures::run_folder $argv]
        set deck [figures::input_file $folder run.sp]
        figures::input_file $folder cells.spice
        set raw [figures::input_file $folder fullswing.raw]

        set devices [hbt_devices $deck [pwd]]
        set wanted {}
        foreach device $devices {
            foreach node [lrange $device 1 3] {
                lappend wanted [node_vector $node]
            }
        }
        set plot [rawfile::read_plot $raw "Transient Analysis" $wanted]
        lassign [largest_vce $devices $plot $raw] path vce time

        figures::print [list vce_max_v $vce]
        puts [format "worst HBT: %s at %.4f V, %.4g ns, of %d HBTs" $path $vce [expr {$time * 1e9}] [llength $devices]]
    }
}
