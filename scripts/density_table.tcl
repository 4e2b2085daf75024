# ------------------------------------------------------------------------------
# density_table.tcl   resistor current against the process limits
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] lib figures.tcl]

# Process specification limits
set rppd_ma_per_um     1.2
set contact_ma         0.3

# Contact rows of the kit's resistor PCells (Cnt_a, Cnt_b, Cnt_d)
set contact_size_um    0.16
set contact_space_um   0.18
set contact_enclose_um 0.07

set resistor_cells {rppd rsil rhigh}

# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

# Square contacts in one head, as the PCell places them across the width
proc contacts_per_head {width_um} {
    global contact_size_um contact_space_um contact_enclose_um
    set pitch [expr {$contact_size_um + $contact_space_um}]
    set count [expr {int(floor(($width_um - 2 * $contact_enclose_um + $contact_space_um) / $pitch + 1e-6))}]
    return [expr {max($count, 1)}]
}

proc limit_ma {type width_um} {
    global rppd_ma_per_um contact_ma
    switch -- $type {
        rppd          { return [expr {$rppd_ma_per_um * $width_um}] }
        rsil - rhigh  { return [expr {$contact_ma * [contacts_per_head $width_um]}] }
        default       { error "no current limit for resistor type $type" }
    }
}

# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

# Joins continuation lines and drops comments and blank lines.
proc logical_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {$lines eq {}} {
                error "continuation line with nothing before it: $line"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Returns a dict from subcircuit name to {ports instances}, each instance being
# {name nodes cell parameters}.
proc read_subcircuits {text} {
    set subcircuits [dict create]
    set current {}
    foreach line [logical_lines $text] {
        set words [regexp -all -inline {\S+} [string map {= " = "} $line]]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {$current ne {}} {
                error "subcircuit $current is not closed before [lindex $words 1]"
            }
            set current [lindex $words 1]
            lassign [split_parameters [lrange $words 2 end]] ports
            dict set subcircuits $current [list $ports {}]
        } elseif {$first eq ".ends"} {
            if {$current eq {}} {
                error ".ends with no open subcircuit"
            }
            set current {}
        } elseif {$current ne {} && [string match x* $first]} {
            lassign [split_parameters [lrange $words 1 end]] positional parameters
            lassign [dict get $subcircuits $current] ports instances
            lappend instances [list [lindex $words 0] [lrange $positional 0 end-1] [lindex $positional end] $parameters]
            dict set subcircuits $current [list $ports $instances]
        }
    }
    if {$current ne {}} {
        error "subcircuit $current is not closed"
    }
    return $subcircuits
}

# Splits words into the positional ones and a dict of name = value pairs.
proc split_parameters {words} {
    set positional {}
    set parameters [dict create]
    for {set i 0} {$i < [llength $words]} {incr i} {
        if {[lindex $words $i+1] eq "="} {
            dict set parameters [string tolower [lindex $words $i]] [lindex $words $i+2]
            incr i 2
        } else {
            lappend positional [lindex $words $i]
        }
    }
    return [list $positional $parameters]
}

# Every kit resistor below the instance, as dicts with path, type, nets and
# width. Nets are named by their path from the top instance. Other kit devices
# have no subcircuit in the netlist and are passed over.
proc resistors_below {subcircuits cell path nets} {
    global resistor_cells
    if {![dict exists $subcircuits $cell]} {
        error "subcircuit $cell is not defined"
    }
    lassign [dict get $subcircuits $cell] ports instances
    if {[llength $ports] != [llength $nets]} {
        error "$path connects [llength $nets] nets to $cell, which has [llength $ports] ports"
    }
    set map [dict create]
    foreach port $ports net $nets {
        dict set map [string tolower $port] $net
    }
    set found {}
    foreach instance $instances {
        lassign $instance name nodes child parameters
        set inner [lmap node $nodes {
            set key [string tolower $node]
            expr {[dict exists $map $key] ? [dict get $map $key] : "$path.$key"}
        }]
        set child [string tolower $child]
        set here "$path.[string tolower $name]"
        if {$child in $resistor_cells} {
            foreach key {w m} {
                if {![dict exists $parameters $key]} {
                    error "$here has no $key"
                }
            }
            if {[figures::number [dict get $parameters m] "m of $here"] != 1} {
                error "$here has m = [dict get $parameters m], and only single devices are judged"
            }
            lappend found [dict create path $here type $child nets [lrange $inner 0 1] \
                width_um [expr {[si_value [dict get $parameters w]] * 1e6}]]
        } elseif {[dict exists $subcircuits $child]} {
            lappend found {*}[resistors_below $subcircuits $child $here $inner]
        }
    }
    return $found
}

proc si_value {word} {
    if {![regexp -nocase {^([-+0-9.eE]+)(meg|[fpnumk])?$} $word -> mantissa suffix]} {
        error "cannot read the value $word"
    }
    set scale [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6} [string tolower $suffix]]
    return [expr {[figures::number $mantissa "value $word"] * $scale}]
}

# ------------------------------------------------------------------------------
# Operating point
# ------------------------------------------------------------------------------

# Each probe is a marker line and ngspice's show of the device's body current,
# because show also reads instance names that hold brackets (bus instances).
proc probe_lines {path} {
    return [list "echo density_probe $path" "show n.$path.nr1 : ibody"]
}

proc read_currents {text} {
    set currents [dict create]
    set path {}
    foreach line [split $text \n] {
        if {[regexp {^density_probe (\S+)\s*$} $line -> next]} {
            if {$path ne {}} {
                error "no body current printed for $path"
            }
            set path $next
        } elseif {$path ne {} && [regexp {^\s*ibody\s+(\S+)\s*$} $line -> value]} {
            dict set currents $path [figures::number $value "current of $path"]
            set path {}
        }
    }
    if {$path ne {}} {
        error "no body current printed for $path"
    }
    return $currents
}

# Rows of {path type nets current width density limit ratio}, largest ratio
# first. Currents are in mA.
proc density_rows {resistors currents} {
    set rows {}
    foreach resistor $resistors {
        set path [dict get $resistor path]
        if {![dict exists $currents $path]} {
            error "the operating point holds no current for $path"
        }
        set current_ma [expr {abs([dict get $currents $path]) * 1e3}]
        set width [dict get $resistor width_um]
        set limit [limit_ma [dict get $resistor type] $width]
        lappend rows [list $path [dict get $resistor type] [dict get $resistor nets] \
            $current_ma $width [expr {$current_ma / $width}] $limit [expr {$current_ma / $limit}]]
    }
    if {$rows eq {}} {
        error "no resistor found"
    }
    return [lsort -real -decreasing -index 7 $rows]
}

proc format_table {rows} {
    set lines [list "| Resistor | Type | Nets | Current (mA) | Width (um) | Density (mA/um) | Limit (mA) | Share of limit |" \
                    "|---|---|---|---|---|---|---|---|"]
    foreach row $rows {
        lassign $row path type nets current width density limit ratio
        lappend lines [format "| %s | %s | %s | %.3f | %.2f | %.3f | %.2f | %.0f %% |" \
            [regsub {^xdut\.} $path {}] $type [join [lmap net $nets {regsub {^xdut\.} $net {}}] " to "] \
            $current $width $density $limit [expr {100 * $ratio}]]
    }
    return [join $lines \n]
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

# The whole core at its operating point with the driver and test mode on, so
# that the detector's resistors carry their currents too.
proc core_deck {header netlist resistors} {
    set probes {}
    foreach resistor $resistors {
        lappend probes {*}[probe_lines [dict get $resistor path]]
    }
    return [string cat "* core operating point for resistor current density\n" \
        ".include $header\n.include $netlist\n" \
        ".include spice/dhowdriver.spice\n.include benches/lib/fixture.spice\n" \
        [core_instances] \
        ".control\nset num_threads=1\nop\n" [join $probes \n] "\n.endc\n.end\n"]
}

proc core_instances {} {
    return {
vcc   vcc      0 {vdd}
vcore vdd_core 0 {vdd_core}
xref  vcc iref 0 iref_reference
ven   en      0 {vdd_core}
vtest test_en 0 {vdd_core}
vcode code4 0 0
vc3   code3 0 0
vc2   code2 0 0
vc1   code1 0 0
vc0   code0 0 0
vcclk cmp_clk 0 0
vdrst det_rst 0 0
vsp emfp 0 {vdd}
vsn emfn 0 {vdd}
xsp emfp bp source_side
xsn emfn bn source_side
xbp bp inp 0 bump_pad
xbn bn inn 0 bump_pad
xdut vcc vdd_core 0 inp inn outp outn iref en test_en
+ code4 code3 code2 code1 code0 cmp_clk det_rst cmp dhowdriver_core
xbop mp outp 0 bump_pad
xbon mn outn 0 bump_pad
xmp  mp vcc modulator
xmn  mn vcc modulator
}
}

# Netlist text of every level of the core, the spice folder's files included.
proc core_netlist_text {netlist} {
    set text [figures::read_text $netlist]
    foreach path [lsort [glob -nocomplain spice/*.spice]] {
        append text \n [figures::read_text $path]
    }
    return $text
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

if {[info script] eq $::argv0} {
    figures::main [info script] {
        foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
            if {![info exists ::env($name)]} {
                error "$name is not set, so this is not a sign-off command run"
            }
        }
        set folder $::env(SIGNOFF_DIR)
        set subcircuits [read_subcircuits [core_netlist_text $::env(SIGNOFF_NETLIST)]]
        set core_nets {vcc vdd_core 0 inp inn outp outn iref en test_en code4 code3 code2 code1 code0 cmp_clk det_rst cmp}
        set resistors [resistors_below $subcircuits dhowdriver_core xdut $core_nets]

        set deck [file join $folder density.sp]
        write_text $deck [core_deck $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $resistors]
        if {[catch {exec ngspice -b $deck 2>@1} log]} {
            error "ngspice failed on $deck: [string range $log end-400 end]"
        }
        write_text [file join $folder density.log] $log
        if {[regexp -line {^\s*(Error|ERROR).*$} $log line]} {
            error "ngspice reported: $line"
        }

        set rows [density_rows $resistors [read_currents $log]]
        write_text [file join $folder density.md] "[format_table $rows]\n"
        lassign [lindex $rows 0] worst_path
        figures::print [list resistors [llength $rows] \
            density_worst_pct [expr {100 * [lindex $rows 0 7]}]]
        puts "worst resistor: [regsub {^xdut\.} $worst_path {}]"
    }
}
