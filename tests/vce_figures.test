# ------------------------------------------------------------------------------
# vce_figures.test   tests of the HBT collector-emitter figure
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts lib testing.tcl]
source [file join [file dirname [file normalize [info script]]] .. scripts lib figures.tcl]
source [file join [file dirname [file normalize [info script]]] .. scripts lib netlist.tcl]
source [file join [file dirname [file normalize [info script]]] .. scripts lib rawfile.tcl]

# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------

# A run folder as the fullswing bench leaves it, from the kit-free deck with
# each {old new} edit applied to the deck and cells.
proc run_folder {name {edits {}}} {
    set folder [testing::folder $name]
    set deck [testing::read [testing::case_file vce_two_level.sp]]
    set cells [testing::read [testing::case_file vce_cells.spice]]
    foreach {old new} $edits {
        set deck [string map [list $old $new] $deck]
        set cells [string map [list $old $new] $cells]
    }
    testing::write [file join $folder run.sp] $deck
    testing::write [file join $folder cells.spice] $cells
    testing::ngspice [file join $folder run.sp] $folder
    return $folder
}

proc vce_figures {folder} {
    lassign [testing::run_script vce_figures.tcl [list $folder]] status output message
    if {$status != 0} {
        return [list status $status message $message]
    }
    return [dict merge [testing::figures $output] [list worst [lindex [regexp -inline -line {^worst HBT: .*$} $output] 0]]]
}

proc edit_file {path old new} {
    set text [testing::read $path]
    if {[string first $old $text] < 0} {
        error "$old is not in $path"
    }
    testing::write $path [string map [list $old $new] $text]
}

# ------------------------------------------------------------------------------
# Known voltages
# ------------------------------------------------------------------------------

test vce-1.1 {worst HBT last, at the top level} -body {
    set figures [vce_figures [run_folder last]]
    list [testing::misses $figures {vce_max_v 1.4 1e-6}] [dict get $figures worst]
} -result {{} {worst HBT: xqtop at 1.4000 V, 1 ns, of 3 HBTs}}

test vce-1.2 {worst HBT first, two levels down} -body {
    set figures [vce_figures [run_folder first {"vtail tail gnd dc 0.3" "vtail tail gnd dc 0.05"}]]
    list [testing::misses $figures {vce_max_v 1.55 1e-6}] [dict get $figures worst]
} -result {{} {worst HBT: xdut.xa.xq1 at 1.5500 V, 1 ns, of 3 HBTs}}

# The collector of xdut.xb.xq1 is on the internal node xdut.inner, here
# 1.2 V above vhi, and its emitter on xdut.xb.tail at 0.3 V.
test vce-1.3 {inner nodes and ports of the second leg} -body {
    set figures [vce_figures [run_folder inner {"vdrop inner vhi dc -0.2" "vdrop inner vhi dc 1.2"}]]
    list [testing::misses $figures {vce_max_v 2.5 1e-6}] [dict get $figures worst]
} -result {{} {worst HBT: xdut.xb.xq1 at 2.5000 V, 1 ns, of 3 HBTs}}

# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

test vce-2.1 {node missing from the raw file} -body {
    set folder [run_folder missing_node]
    edit_file [file join $folder fullswing.raw] "v(xdut.xa.tail)" "v(xdut.xa.other)"
    testing::refusal vce_figures.tcl [list $folder] {no voltage of node xdut.xa.tail, the emitter of HBT xdut.xa.xq1}
} -result refused

test vce-2.2 {missing raw file} -body {
    set folder [run_folder no_raw]
    file delete [file join $folder fullswing.raw]
    testing::refusal vce_figures.tcl [list $folder] {fullswing.raw is missing}
} -result refused

test vce-2.3 {missing cells file} -body {
    set folder [run_folder no_cells]
    file delete [file join $folder cells.spice]
    testing::refusal vce_figures.tcl [list $folder] {cells.spice is missing}
} -result refused

test vce-2.4 {missing deck} -body {
    set folder [run_folder no_deck]
    file delete [file join $folder run.sp]
    testing::refusal vce_figures.tcl [list $folder] {run.sp is missing}
} -result refused

test vce-2.5 {raw file cut short} -body {
    set folder [run_folder cut]
    set path [file join $folder fullswing.raw]
    set lines [split [testing::read $path] \n]
    testing::write $path [join [lrange $lines 0 end-40] \n]
    testing::refusal vce_figures.tcl [list $folder] {ends at point}
} -result refused

test vce-2.6 {garbled value in the raw file} -body {
    set folder [run_folder garbled]
    set path [file join $folder fullswing.raw]
    set lines [split [testing::read $path] \n]
    set index [lsearch -regexp $lines {^ 40\t}]
    lset lines [expr {$index + 2}] "\t1.2.3e+00"
    testing::write $path [join $lines \n]
    testing::refusal vce_figures.tcl [list $folder] {not a number}
} -result refused

test vce-2.7 {two transient plots} -body {
    set folder [run_folder twice]
    set path [file join $folder fullswing.raw]
    set text [testing::read $path]
    testing::write $path $text$text
    testing::refusal vce_figures.tcl [list $folder] {more than one plot}
} -result refused

test vce-2.8 {deck without HBTs} -body {
    set folder [run_folder none]
    foreach name {run.sp cells.spice} {
        set path [file join $folder $name]
        testing::write $path [regsub -all {(?i)\s+npn13g2(\s)} [testing::read $path] { npn_other\1}]
    }
    testing::refusal vce_figures.tcl [list $folder] {instantiates no}
} -result refused

test vce-2.9 {instance with the wrong number of nodes} -body {
    set folder [run_folder nodes]
    edit_file [file join $folder cells.spice] "Xb inner vb vlo leg" "Xb inner vb leg"
    testing::refusal vce_figures.tcl [list $folder] {xdut.xb connects 2 nodes to leg, which has 3 ports}
} -result refused

# ------------------------------------------------------------------------------
# Deck reading
# ------------------------------------------------------------------------------

proc parse_case {name text} {
    set folder [testing::folder $name]
    foreach {file content} $text {
        file mkdir [file dirname [file join $folder $file]]
        testing::write [file join $folder $file] $content
    }
    netlist::parse [netlist::cards [file join $folder top.sp] $folder]
}

test vce-3.1 {includes from the deck folder and the root, libraries and control blocks left out} -body {
    set design [parse_case includes {
        top.sp "title\n.include 'sub/Cells.spice'\n.lib /nowhere/models.lib hbt\n.control\nxbad a b c\n.endc\nX1 a b 0 cell\n.end\nxafter a b c cell\n"
        sub/Cells.spice ".include more.spice\n.subckt cell c b e\n* comment\nxq c b\n+ e 0 npn13G2 nx = { 2 * 4 } ; note\n.ends\n"
        more.spice ".lib typical\n.subckt cell x y z\n.endl\n"
    }]
    netlist::instances_of $design {npn13g2}
} -result {{x1.xq {a b 0 0}}}

test vce-3.2 {global nodes, gnd and the first of two definitions} -body {
    set design [parse_case globals {
        top.sp "title\n.global vsup\n.subckt inner c e\nxq vsup c e gnd npn13g2\nxr c mid x gnd npn13g2\n.ends\n.subckt inner a b\n.ends\nxa n1 n2 inner\n"
    }]
    netlist::instances_of $design {npn13g2}
} -result {{xa.xq {vsup n1 n2 0}} {xa.xr {n1 xa.mid xa.x 0}}}

test vce-3.3 {subcircuit defined inside another} -body {
    catch {parse_case nested {
        top.sp "title\n.subckt outer a\n.subckt inner b\n.ends\n.ends\n"
    }} message
    set message
} -result {subcircuit inner is defined inside outer}

test vce-3.4 {include that is not there} -body {
    catch {parse_case absent {
        top.sp "title\n.include nowhere.spice\n"
    }} message
    string match "*includes nowhere.spice, which is not found" $message
} -result 1

testing::cleanup
cleanupTests
