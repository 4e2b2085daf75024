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
proc run_folder {name {edits {}} {case vce_two_level.sp}} {
    set folder [testing::folder $name]
    set deck [testing::read [testing::case_file $case]]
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

proc powerdown_folder {name {edits {}}} {
    return [run_folder $name $edits vce_powerdown.sp]
}

# Figures, with the worst HBT line as worst and the worst one held off in
# power-down as worst_off.
proc vce_figures {folder {options {}}} {
    lassign [testing::run_script vce_figures.tcl [list {*}$options $folder]] status output message
    if {$status != 0} {
        return [list status $status message $message]
    }
    return [dict merge [testing::figures $output] \
        [list worst [lindex [regexp -inline -line {^worst HBT: .*$} $output] 0]] \
        [list worst_off [lindex [regexp -inline -line {^worst HBT off in power-down: .*$} $output] 0]]]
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

test vce-1.4 {binary raw file} -body {
    set figures [vce_figures [run_folder binary {"filetype=ascii" "filetype=binary"}]]
    list [testing::misses $figures {vce_max_v 1.4 1e-6}] [dict get $figures worst]
} -result {{} {worst HBT: xqtop at 1.4000 V, 1 ns, of 3 HBTs}}

# ------------------------------------------------------------------------------
# Drive at the pads
# ------------------------------------------------------------------------------

test vce-2.1 {pads at full swing} -body {
    set figures [vce_figures [run_folder pads] {-pads 0.5}]
    testing::misses $figures {pads_vppd 0.5 1e-6 vce_max_v 1.4 1e-6}
} -result ""

# The window runs from 1 % below to 5 % above the target, for the overshoot
# of a pattern levelled on its settled bits.
test vce-2.2 {pads 2 % above and below the target} -body {
    set folder [run_folder pads_window]
    list [dict exists [vce_figures $folder {-pads 0.49}] vce_max_v] \
         [testing::refusal vce_figures.tcl [list -pads 0.51 $folder] {pads see 0.5 Vppd}]
} -result {1 refused}

test vce-2.3 {pads at half and twice the target} -body {
    set folder [run_folder pads_factor]
    list [testing::refusal vce_figures.tcl [list -pads 1.0 $folder] {pads see 0.5 Vppd, not the 1 Vppd}] \
         [testing::refusal vce_figures.tcl [list -pads 0.25 $folder] {pads see 0.5 Vppd, not the 0.25 Vppd}]
} -result {refused refused}

test vce-2.4 {pad missing from the raw file} -body {
    set folder [run_folder pads_missing]
    edit_file [file join $folder fullswing.raw] "v(inn)" "v(other)"
    testing::refusal vce_figures.tcl [list -pads 0.5 $folder] {no voltage of node inn}
} -result refused

test vce-2.5 {target that is not a number} -body {
    testing::refusal vce_figures.tcl [list -pads 0.5x [run_folder pads_garbled]] {'0.5x' is not a number}
} -result refused

# ------------------------------------------------------------------------------
# Power-down
# ------------------------------------------------------------------------------

test vce-3.1 {held HBTs judged on collector to base while en is low} -body {
    set figures [vce_figures [powerdown_folder held] {-raw startup.raw -enable en}]
    list [testing::misses $figures {vce_max_v 1.45 1e-6 vcb_off_max_v 2.5 1e-6}] \
         [dict get $figures worst] [dict get $figures worst_off]
} -result {{} {worst HBT: xqopen at 1.4500 V, 0 ns, of 3 HBTs} {worst HBT off in power-down: xqheld at 2.5000 V collector to base, 0 ns}}

test vce-3.2 {worse held HBT second} -body {
    set figures [vce_figures [powerdown_folder held_second {"0 2.5 0.9n 2.5" "0 1.9 0.9n 1.9"}] {-raw startup.raw -enable en}]
    list [testing::misses $figures {vce_max_v 1.45 1e-6 vcb_off_max_v 1.95 1e-6}] [dict get $figures worst_off]
} -result {{} {worst HBT off in power-down: xqnear at 1.9500 V collector to base, 0 ns}}

test vce-3.3 {without an enable every HBT counts} -body {
    set figures [vce_figures [powerdown_folder no_enable] {-raw startup.raw}]
    list [testing::misses $figures {vce_max_v 2.5 1e-6}] [dict exists $figures vcb_off_max_v] [dict get $figures worst]
} -result {{} 0 {worst HBT: xqheld at 2.5000 V, 0 ns, of 3 HBTs}}

# A base 0.15 V above its emitter is not held, so xqnear keeps its 2.0 V
# collector to emitter in power-down.
test vce-3.4 {base not held at its emitter} -body {
    set figures [vce_figures [powerdown_folder loose {"vnear near 0 dc 0.05" "vnear near 0 dc 0.15"}] {-raw startup.raw -enable en}]
    list [testing::misses $figures {vce_max_v 2.0 1e-6 vcb_off_max_v 2.5 1e-6}] [dict get $figures worst]
} -result {{} {worst HBT: xqnear at 2.0000 V, 0 ns, of 3 HBTs}}

# Once en is high the held HBTs count on Vce: 3.0 V on xqheld at 1.5 ns
test vce-3.5 {held HBT after en rises} -body {
    set figures [vce_figures [powerdown_folder enabled {"1n 1.2 2n 1.2)\nvmid" "1n 1.2 1.5n 3.0 2n 1.2)\nvmid"}] {-raw startup.raw -enable en}]
    list [testing::misses $figures {vce_max_v 3.0 1e-6 vcb_off_max_v 2.5 1e-6}] [dict get $figures worst]
} -result {{} {worst HBT: xqheld at 3.0000 V, 1.5 ns, of 3 HBTs}}

test vce-3.6 {enable that never falls} -body {
    testing::refusal vce_figures.tcl [list -raw startup.raw -enable rail [powerdown_folder always_on]] {no HBT is off with its base at its emitter}
} -result refused

test vce-3.7 {enable missing from the raw file} -body {
    set folder [powerdown_folder no_en]
    edit_file [file join $folder startup.raw] "v(en)" "v(other)"
    testing::refusal vce_figures.tcl [list -raw startup.raw -enable en $folder] {no voltage of node en}
} -result refused

# An enable held at -1 V is below half its highest value throughout, and with
# every base at its emitter no Vce is left to judge.
test vce-3.8 {every HBT held off throughout} -body {
    set folder [powerdown_folder all_held {"ven   en   0 pwl(0 0 1n 0 1.1n 1.2 2n 1.2)" "ven   en   0 dc -1" "vopen open 0 dc 0.5" "vopen open 0 dc 0"}]
    testing::refusal vce_figures.tcl [list -raw startup.raw -enable en $folder] {every HBT is off in power-down throughout}
} -result refused

test vce-3.9 {unknown option and option without a value} -body {
    set folder [powerdown_folder options]
    list [testing::refusal vce_figures.tcl [list -enabled en $folder] {unknown option -enabled}] \
         [testing::refusal vce_figures.tcl [list -raw] {-raw needs a value}]
} -result {refused refused}

# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

test vce-4.1 {node missing from the raw file} -body {
    set folder [run_folder missing_node]
    edit_file [file join $folder fullswing.raw] "v(xdut.xa.tail)" "v(xdut.xa.other)"
    testing::refusal vce_figures.tcl [list $folder] {no voltage of node xdut.xa.tail, the emitter of HBT xdut.xa.xq1}
} -result refused

test vce-4.2 {missing raw file} -body {
    set folder [run_folder no_raw]
    file delete [file join $folder fullswing.raw]
    testing::refusal vce_figures.tcl [list $folder] {fullswing.raw is missing}
} -result refused

test vce-4.3 {missing cells file} -body {
    set folder [run_folder no_cells]
    file delete [file join $folder cells.spice]
    testing::refusal vce_figures.tcl [list $folder] {cells.spice is missing}
} -result refused

test vce-4.4 {missing deck} -body {
    set folder [run_folder no_deck]
    file delete [file join $folder run.sp]
    testing::refusal vce_figures.tcl [list $folder] {run.sp is missing}
} -result refused

test vce-4.5 {raw file cut short} -body {
    set folder [run_folder cut]
    set path [file join $folder fullswing.raw]
    set lines [split [testing::read $path] \n]
    testing::write $path [join [lrange $lines 0 end-40] \n]
    testing::refusal vce_figures.tcl [list $folder] {ends at point}
} -result refused

test vce-4.6 {garbled value in the raw file} -body {
    set folder [run_folder garbled]
    set path [file join $folder fullswing.raw]
    set lines [split [testing::read $path] \n]
    set index [lsearch -regexp $lines {^ 40\t}]
    lset lines [expr {$index + 2}] "\t1.2.3e+00"
    testing::write $path [join $lines \n]
    testing::refusal vce_figures.tcl [list $folder] {not a number}
} -result refused

test vce-4.7 {two transient plots} -body {
    set folder [run_folder twice]
    set path [file join $folder fullswing.raw]
    set text [testing::read $path]
    testing::write $path $text$text
    testing::refusal vce_figures.tcl [list $folder] {more than one plot}
} -result refused

test vce-4.8 {binary raw file cut short} -body {
    set folder [run_folder binary_cut {"filetype=ascii" "filetype=binary"}]
    set path [file join $folder fullswing.raw]
    file stat $path status
    set channel [open $path r+]
    chan truncate $channel [expr {$status(size) - 100}]
    close $channel
    testing::refusal vce_figures.tcl [list $folder] {ends at point}
} -result refused

# Every value of point 40 is written over with a quiet NaN.
test vce-4.9 {not a number in a binary raw file} -body {
    set folder [run_folder binary_nan {"filetype=ascii" "filetype=binary"}]
    set path [file join $folder fullswing.raw]
    set channel [open $path r+]
    fconfigure $channel -translation binary
    set text [read $channel]
    regexp {No. Variables: (\d+)} $text -> variables
    set start [expr {[string first "Binary:\n" $text] + 8}]
    seek $channel [expr {$start + 40 * $variables * 8}]
    puts -nonewline $channel [string repeat [binary format m 0x7ff8000000000000] $variables]
    close $channel
    testing::refusal vce_figures.tcl [list $folder] {point 40 of .* not a number}
} -result refused

test vce-4.10 {deck without HBTs} -body {
    set folder [run_folder none]
    foreach name {run.sp cells.spice} {
        set path [file join $folder $name]
        testing::write $path [regsub -all {(?i)\s+npn13g2(\s)} [testing::read $path] { npn_other\1}]
    }
    testing::refusal vce_figures.tcl [list $folder] {instantiates no}
} -result refused

test vce-4.11 {instance with the wrong number of nodes} -body {
    set folder [run_folder nodes]
    edit_file [file join $folder cells.spice] "Xb inner vb vlo leg" "Xb inner vb leg"
    testing::refusal vce_figures.tcl [list $folder] {xdut.xb connects 2 nodes to leg, which has 3 ports}
} -result refused

# ------------------------------------------------------------------------------
# Several runs
# ------------------------------------------------------------------------------

# A second run of the same circuit in the folder, written to raw, with each
# {old new} edit applied to the deck.
proc second_run {folder raw {edits {}}} {
    set deck [testing::read [testing::case_file vce_two_level.sp]]
    foreach {old new} [list "write fullswing.raw" "write $raw" {*}$edits] {
        if {[string first $old $deck] < 0} {
            error "$old is not in the deck"
        }
        set deck [string map [list $old $new] $deck]
    }
    set path [file join $folder second.sp]
    testing::write $path $deck
    testing::ngspice $path $folder
}

# xqtop reaches 1.7 V in the second run against 1.4 V in the first.
test vce-6.1 {worst HBT in the second run} -body {
    set folder [run_folder second_worse]
    second_run $folder test.raw {"1n 1.6" "1n 1.9"}
    set figures [vce_figures $folder {-raw fullswing.raw -raw test.raw -pads 0.5}]
    list [testing::misses $figures {vce_max_v 1.7 1e-6 pads_vppd 0.5 1e-6}] [dict get $figures worst]
} -result {{} {worst HBT: xqtop at 1.7000 V, 1 ns, of 3 HBTs in test.raw}}

# The same two runs in the other order, and a second run whose xqtop stops
# at 1.2 V, so xqtop's 1.4 V of the first run stays the worst.
test vce-6.2 {worst HBT in the first run} -body {
    set folder [run_folder first_worse]
    second_run $folder test.raw {"1n 1.6" "1n 1.9"}
    second_run $folder lower.raw {"1n 1.6" "1n 1.4"}
    list [dict get [vce_figures $folder {-raw test.raw -raw fullswing.raw}] worst] \
         [dict get [vce_figures $folder {-raw fullswing.raw -raw lower.raw}] worst]
} -result {{worst HBT: xqtop at 1.7000 V, 1 ns, of 3 HBTs in test.raw} {worst HBT: xqtop at 1.4000 V, 1 ns, of 3 HBTs in fullswing.raw}}

test vce-6.3 {one line for each run} -body {
    set folder [run_folder each_run]
    second_run $folder test.raw {"1n 1.6" "1n 1.9"}
    lassign [testing::run_script vce_figures.tcl [list -raw fullswing.raw -raw test.raw -pads 0.5 $folder]] exit_status printed
    regexp -all -inline -line {^run .*$} $printed
} -result {{run fullswing.raw: xqtop at 1.4000 V, 1 ns, pads 0.5000 Vppd} {run test.raw: xqtop at 1.7000 V, 1 ns, pads 0.5000 Vppd}}

# The second run's pads swing 0.4 Vppd, so it is not at full swing.
test vce-6.4 {second run below full swing} -body {
    set folder [run_folder second_low]
    second_run $folder test.raw {"0.5n 3.425" "0.5n 3.375" "1.5n 3.175" "1.5n 3.225"}
    testing::refusal vce_figures.tcl [list -raw fullswing.raw -raw test.raw -pads 0.5 $folder] {pads see 0.4 Vppd, not the 0.5 Vppd of full swing in test.raw}
} -result refused

test vce-6.5 {second run missing} -body {
    testing::refusal vce_figures.tcl [list -raw fullswing.raw -raw test.raw [run_folder second_missing]] {test.raw is missing}
} -result refused

test vce-6.6 {run given twice} -body {
    testing::refusal vce_figures.tcl [list -raw fullswing.raw -raw fullswing.raw [run_folder twice_given]] {fullswing.raw is given twice}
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

test vce-5.1 {includes from the deck folder and the root, libraries and control blocks left out} -body {
    set design [parse_case includes {
        top.sp "title\n.include 'sub/Cells.spice'\n.lib /nowhere/models.lib hbt\n.control\nxbad a b c\n.endc\nX1 a b 0 cell\n.end\nxafter a b c cell\n"
        sub/Cells.spice ".include more.spice\n.subckt cell c b e\n* comment\nxq c b\n+ e 0 npn13G2 nx = { 2 * 4 } ; note\n.ends\n"
        more.spice ".lib typical\n.subckt cell x y z\n.endl\n"
    }]
    netlist::instances_of $design {npn13g2}
} -result {{x1.xq {a b 0 0}}}

test vce-5.2 {global nodes, gnd and the first of two definitions} -body {
    set design [parse_case globals {
        top.sp "title\n.global vsup\n.subckt inner c e\nxq vsup c e gnd npn13g2\nxr c mid x gnd npn13g2\n.ends\n.subckt inner a b\n.ends\nxa n1 n2 inner\n"
    }]
    netlist::instances_of $design {npn13g2}
} -result {{xa.xq {vsup n1 n2 0}} {xa.xr {n1 xa.mid xa.x 0}}}

test vce-5.3 {subcircuit defined inside another} -body {
    catch {parse_case nested {
        top.sp "title\n.subckt outer a\n.subckt inner b\n.ends\n.ends\n"
    }} message
    set message
} -result {subcircuit inner is defined inside outer}

test vce-5.4 {include that is not there} -body {
    catch {parse_case absent {
        top.sp "title\n.include nowhere.spice\n"
    }} message
    string match "*includes nowhere.spice, which is not found" $message
} -result 1

testing::cleanup
cleanupTests
