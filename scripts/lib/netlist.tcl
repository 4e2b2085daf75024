# ------------------------------------------------------------------------------
# netlist.tcl   SPICE deck reading and hierarchy expansion
# ------------------------------------------------------------------------------

namespace eval netlist {}

# ------------------------------------------------------------------------------
# Cards
# ------------------------------------------------------------------------------

# Splits a card into words. Braces and quotes hold their spaces, and
# "name = value" becomes one word, as ngspice reads it.
proc netlist::words {card} {
    set card [regsub -all {\s*=\s*} $card =]
    set words {}
    set word ""
    set depth 0
    set quote ""
    foreach character [split $card ""] {
        if {$quote ne ""} {
            append word $character
            if {$character eq $quote} {
                set quote ""
            }
        } elseif {$character in {' \"}} {
            append word $character
            set quote $character
        } elseif {$character eq "\{"} {
            append word $character
            incr depth
        } elseif {$character eq "\}"} {
            append word $character
            incr depth -1
        } elseif {[string is space $character] && $depth == 0} {
            if {$word ne ""} {
                lappend words $word
                set word ""
            }
        } else {
            append word $character
        }
    }
    if {$word ne ""} {
        lappend words $word
    }
    return $words
}

# Words up to the first parameter, which is where nodes and the model end.
proc netlist::leading_words {card} {
    set leading {}
    foreach word [words $card] {
        if {[string first = $word] >= 0 || $word eq "params:"} {
            break
        }
        lappend leading $word
    }
    return $leading
}

proc netlist::resolve {name from root} {
    set name [string trim $name {"'}]
    foreach candidate [list [file join [file dirname $from] $name] [file join $root $name]] {
        if {[file isfile $candidate]} {
            return $candidate
        }
    }
    error "$from includes $name, which is not found"
}

# Logical cards of a file in lower case, with continuations joined, comments
# and control blocks dropped, and .include files read in place (their paths
# keep their case). The first
# line of the top deck is its title. Kit model libraries (.lib) are left out,
# so their subcircuits count as primitive devices.
proc netlist::cards {path root {top 1} {parents {}}} {
    if {$path in $parents} {
        error "$path includes itself"
    }
    set lines [split [figures::read_text $path] \n]
    if {$top} {
        set lines [lrange $lines 1 end]
    }
    set joined {}
    foreach line $lines {
        set line [regsub {(;|\$\s|//).*$} $line ""]
        if {[string trim $line] eq "" || [string index [string trimleft $line] 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $joined] == 0} {
                error "$path starts with a continuation line"
            }
            lset joined end "[lindex $joined end] [string range $line 1 end]"
        } else {
            lappend joined [string trim $line]
        }
    }

    set cards {}
    set skipping ""
    foreach card $joined {
        set first [string tolower [lindex [words $card] 0]]
        if {$skipping ne ""} {
            if {$first eq $skipping} {
                set skipping ""
            }
            continue
        }
        switch -glob -- $first {
            .control {
                set skipping .endc
            }
            .lib {
                if {[llength [words $card]] == 2} {
                    set skipping .endl
                }
            }
            .inc* {
                set included [resolve [lindex [words $card] 1] $path $root]
                lappend cards {*}[cards $included $root 0 [list {*}$parents $path]]
            }
            .end {
                if {$top} {
                    break
                }
            }
            default {
                lappend cards [string tolower $card]
            }
        }
    }
    return $cards
}

# ------------------------------------------------------------------------------
# Hierarchy
# ------------------------------------------------------------------------------

# Returns a dict with top (cards outside any subcircuit), subcircuits (name to
# a dict of ports and cards; the first definition counts, as in ngspice) and
# globals.
proc netlist::parse {cards} {
    set top {}
    set subcircuits [dict create]
    set globals {}
    set current ""
    foreach card $cards {
        set leading [leading_words $card]
        switch -- [lindex $leading 0] {
            .subckt {
                if {$current ne ""} {
                    error "subcircuit [lindex $leading 1] is defined inside $current"
                }
                set current [lindex $leading 1]
                set ports [lrange $leading 2 end]
                set body {}
            }
            .ends {
                if {$current eq ""} {
                    error ".ends outside a subcircuit"
                }
                if {![dict exists $subcircuits $current]} {
                    dict set subcircuits $current [dict create ports $ports cards $body]
                }
                set current ""
            }
            .global {
                lappend globals {*}[lrange $leading 1 end]
            }
            default {
                if {$current eq ""} {
                    lappend top $card
                } else {
                    lappend body $card
                }
            }
        }
    }
    if {$current ne ""} {
        error "subcircuit $current has no .ends"
    }
    return [dict create top $top subcircuits $subcircuits globals $globals]
}

# Every instance of the given models below the top level, as a list of
# {path nodes} with nodes as ngspice names them in the flattened circuit:
# path.node inside an instance, the parent's net for a port, 0 for ground.
proc netlist::instances_of {design models} {
    set found {}
    expand $design $models [dict get $design top] "" [dict create] found 0
    return $found
}

proc netlist::flat_node {design node prefix ports} {
    if {$node in {0 gnd}} {
        return 0
    }
    if {[dict exists $ports $node]} {
        return [dict get $ports $node]
    }
    if {$prefix eq "" || $node in [dict get $design globals]} {
        return $node
    }
    return $prefix.$node
}

proc netlist::expand {design models cards prefix ports found_name depth} {
    upvar 1 $found_name found
    if {$depth > 50} {
        error "the hierarchy is deeper than 50 levels at $prefix"
    }
    foreach card $cards {
        if {[string index $card 0] ne "x"} {
            continue
        }
        set leading [leading_words $card]
        if {[llength $leading] < 3} {
            error "instance card '$card' names no nodes or no subcircuit"
        }
        set instance [lindex $leading 0]
        set model [lindex $leading end]
        set nodes {}
        foreach node [lrange $leading 1 end-1] {
            lappend nodes [flat_node $design $node $prefix $ports]
        }
        set path [expr {$prefix eq "" ? $instance : "$prefix.$instance"}]

        if {$model in $models} {
            lappend found [list $path $nodes]
            continue
        }
        if {![dict exists $design subcircuits $model]} {
            continue
        }
        set definition [dict get $design subcircuits $model]
        set formal [dict get $definition ports]
        if {[llength $formal] != [llength $nodes]} {
            error "$path connects [llength $nodes] nodes to $model, which has [llength $formal] ports"
        }
        set inner [dict create]
        foreach port $formal node $nodes {
            dict set inner $port $node
        }
        expand $design $models [dict get $definition cards] $path $inner found [expr {$depth + 1}]
    }
}
