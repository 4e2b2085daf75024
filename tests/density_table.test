# ------------------------------------------------------------------------------
# density_table.test   tests of the resistor current density table
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts lib testing.tcl]
source [file join [file dirname [file normalize [info script]]] .. scripts density_table.tcl]

# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

# (w - 0.14 + 0.18) / 0.34 contacts: 23 at 8 um, 6 at 2 um, 1 at 0.5 um
test density-1.1 {contacts per head} -body {
    lmap width {8.0 2.0 0.5 0.4} {contacts_per_head $width}
} -result {23 6 1 1}

test density-1.2 {limits by width and by contacts} -body {
    lmap {type width} {rppd 4.0 rsil 8.0 rhigh 2.0} {format %.3f [limit_ma $type $width]}
} -result {4.800 6.900 1.800}

test density-1.3 {unknown resistor type} -body {
    limit_ma rnokit 1.0
} -returnCodes error -match glob -result "*no current limit*"

# ------------------------------------------------------------------------------
# Netlist walk
# ------------------------------------------------------------------------------

set two_level {
.subckt stage vcc gnd in out
XRA in mid gnd rppd w=4.000u l=1.0u m=1 b=0
XQ1 out mid gnd gnd npn13G2 Nx=1
XRB out vcc gnd rsil w=8e-6
+ l=5u m=1 b=0
.ends
.subckt core vcc gnd a b
xone vcc gnd a n1 stage
xtwo vcc gnd n1 b stage
.ends core
}

test density-2.1 {resistors below two levels, nets by path} -body {
    set found [resistors_below [read_subcircuits $two_level] core xdut {vcc 0 a b}]
    lmap resistor $found {list [dict get $resistor path] [dict get $resistor type] \
        [dict get $resistor nets] [format %.2f [dict get $resistor width_um]]}
} -result {{xdut.xone.xra rppd {a xdut.xone.mid} 4.00} {xdut.xone.xrb rsil {xdut.n1 vcc} 8.00} {xdut.xtwo.xra rppd {xdut.n1 xdut.xtwo.mid} 4.00} {xdut.xtwo.xrb rsil {b vcc} 8.00}}

test density-2.2 {multiplied resistor is refused} -body {
    resistors_below [read_subcircuits [string map {m=1 m=2} $two_level]] core xdut {vcc 0 a b}
} -returnCodes error -match glob -result "*m = 2*"

test density-2.3 {port count mismatch} -body {
    resistors_below [read_subcircuits $two_level] core xdut {vcc 0 a}
} -returnCodes error -match glob -result "*has 4 ports*"

test density-2.4 {unclosed subcircuit} -body {
    read_subcircuits ".subckt stage a b\nXRA a b gnd rppd w=1u m=1\n"
} -returnCodes error -match glob -result "*not closed*"

# ------------------------------------------------------------------------------
# Currents and rows
# ------------------------------------------------------------------------------

proc show_text {pairs} {
    set text "No. of Data Rows : 1\n"
    foreach {path current} $pairs {
        append text "density_probe $path\n r3_cmc: A simulator independent device loaded with OSDI\n"
        append text "     device n.[string range $path 0 15]\n      ibody           $current\n\n"
    }
    return $text
}

set found [resistors_below [read_subcircuits $two_level] core xdut {vcc 0 a b}]

# 4.2 mA in 4 um of rppd is 88 % of 4.8 mA; -6.0 mA in 23 rsil contacts is
# 87 % of 6.9 mA, so the rppd comes first either way round.
test density-3.1 {worst share first} -body {
    set rows [density_rows $found [read_currents [show_text {
        xdut.xone.xra 4.2e-03 xdut.xone.xrb -6.0e-03 xdut.xtwo.xra 1e-03 xdut.xtwo.xrb 1e-05}]]]
    lmap row $rows {format "%s %.2f %.3f" [lindex $row 0] [lindex $row 3] [lindex $row 7]}
} -result {{xdut.xone.xra 4.20 0.875} {xdut.xone.xrb 6.00 0.870} {xdut.xtwo.xra 1.00 0.208} {xdut.xtwo.xrb 0.01 0.001}}

test density-3.2 {worst share first, values the other way round} -body {
    set rows [density_rows $found [read_currents [show_text {
        xdut.xone.xra 1e-03 xdut.xone.xrb 1e-05 xdut.xtwo.xra 4.2e-03 xdut.xtwo.xrb -6.0e-03}]]]
    lmap row $rows {lindex $row 0}
} -result {xdut.xtwo.xra xdut.xtwo.xrb xdut.xone.xra xdut.xone.xrb}

test density-3.3 {a resistor with no current} -body {
    density_rows $found [read_currents [show_text {xdut.xone.xra 1e-03 xdut.xone.xrb 1e-03 xdut.xtwo.xra 1e-03}]]
} -returnCodes error -match glob -result "*no current for xdut.xtwo.xrb*"

test density-3.4 {probe with no printed current} -body {
    read_currents "density_probe xdut.xone.xra\nError: no such device\ndensity_probe xdut.xone.xrb\n      ibody 1e-3\n"
} -returnCodes error -match glob -result "*no body current printed for xdut.xone.xra*"

test density-3.5 {garbled current} -body {
    read_currents "density_probe xdut.xone.xra\n      ibody 1.0e-3x\n"
} -returnCodes error -match glob -result "*current of xdut.xone.xra*"

test density-3.6 {not run by the sign-off} -body {
    lassign [testing::run_script density_table.tcl {} {SIGNOFF_HEADER "" SIGNOFF_NETLIST "" SIGNOFF_DIR ""}] status output message
    list $status $message
} -match glob -result "1 *SIGNOFF_HEADER is not set*"

testing::cleanup
cleanupTests
