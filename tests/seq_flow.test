# ------------------------------------------------------------------------------
# seq_flow.test   tests of the sequencer flow's report reading
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts lib testing.tcl]

set case_folder [testing::case_file seq_flow]
set report_names {setup_slow.rpt hold_slow.rpt setup_fast.rpt hold_fast.rpt route_drc.rpt route_log.txt metrics.json}

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

# A copy of the case reports in a fresh folder.
proc case_copy {name} {
    global case_folder report_names
    set folder [testing::folder $name]
    foreach report $report_names {
        file copy [file join $case_folder $report] $folder
    }
    return $folder
}

proc edit {path from to} {
    set text [testing::read $path]
    set count [regsub -all -- $from $text $to text]
    if {$count == 0} {
        error "$path holds no '$from'"
    }
    testing::write $path $text
}

proc judge {folder} {
    lassign [testing::run_script seq_flow.tcl [list judge $folder]] status output message
    if {$status != 0} {
        return "status $status: $message"
    }
    return [testing::figures $output]
}

proc judge_misses {folder expected} {
    set figures [judge $folder]
    if {[string match "status *" $figures]} {
        return $figures
    }
    return [testing::misses $figures $expected]
}

proc refusal {folder pattern} {
    return [testing::refusal seq_flow.tcl [list judge $folder] $pattern]
}

# Path blocks of a report_checks file in reverse order, title kept.
proc reverse_paths {path} {
    set lines [split [string trimright [testing::read $path]] \n]
    set blocks {}
    set block {}
    foreach line [lrange $lines 1 end] {
        if {[string match Startpoint:* $line] && [llength $block] > 0} {
            lappend blocks $block
            set block {}
        }
        lappend block $line
    }
    lappend blocks $block
    set output [list [lindex $lines 0]]
    foreach block [lreverse $blocks] {
        lappend output {*}$block
    }
    testing::write $path "[join $output \n]\n"
}

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

# The case reports come from one run of the flow. Setup is worst at the slow
# corner and hold at the fast one. The route reports list two DRC violations
# and the last antenna check one net.
test known-figures {every figure of the case reports} -body {
    judge_misses $case_folder {
        setup_slack_slow_ns 5.2200  1e-6
        hold_slack_slow_ns  0.3884  1e-6
        setup_slack_fast_ns 5.5715  1e-6
        hold_slack_fast_ns  0.1344  1e-6
        setup_slack_ns      5.2200  1e-6
        hold_slack_ns       0.1344  1e-6
        drc_violations      2       0
        antenna_violations  1       0
        route_violations    3       0
        cell_count          98      0
        cell_area_um2       1422.49 0.01
        utilisation_pct     33.4186 0.001
    }
} -result ""

test worst-other-order {the worst comes from the other corner when the corners are swapped} -body {
    set folder [case_copy swapped]
    foreach check {setup hold} {
        file rename [file join $folder ${check}_slow.rpt] [file join $folder ${check}_spare.rpt]
        file rename [file join $folder ${check}_fast.rpt] [file join $folder ${check}_slow.rpt]
        file rename [file join $folder ${check}_spare.rpt] [file join $folder ${check}_fast.rpt]
        edit [file join $folder ${check}_slow.rpt] "^swing_seq $check fast" "swing_seq $check slow"
        edit [file join $folder ${check}_fast.rpt] "^swing_seq $check slow" "swing_seq $check fast"
    }
    judge_misses $folder {
        setup_slack_slow_ns 5.5715 1e-6
        setup_slack_fast_ns 5.2200 1e-6
        hold_slack_slow_ns  0.1344 1e-6
        hold_slack_fast_ns  0.3884 1e-6
        setup_slack_ns      5.2200 1e-6
        hold_slack_ns       0.1344 1e-6
    }
} -result ""

test worst-path-order {the worst path counts wherever it stands in the report} -body {
    set folder [case_copy reversed]
    foreach name {setup_slow.rpt hold_fast.rpt} {
        reverse_paths [file join $folder $name]
    }
    judge_misses $folder {setup_slack_ns 5.2200 1e-6 hold_slack_ns 0.1344 1e-6}
} -result ""

test violated-hold {a violated hold path gives a negative slack} -body {
    set folder [case_copy violated]
    edit [file join $folder hold_slow.rpt] {0\.3884   slack \(MET\)} {-0.0520   slack (VIOLATED)}
    judge_misses $folder {hold_slack_slow_ns -0.0520 1e-6 hold_slack_ns -0.0520 1e-6 setup_slack_ns 5.2200 1e-6}
} -result ""

test clean-route {an empty DRC report and a last count of zero give no violation} -body {
    set folder [case_copy clean]
    testing::write [file join $folder route_drc.rpt] ""
    edit [file join $folder route_log.txt] {Number of violations = 2\.} {Number of violations = 0.}
    edit [file join $folder route_log.txt] {Found 1 net violations} {Found 0 net violations}
    judge_misses $folder {drc_violations 0 0 antenna_violations 0 0 route_violations 0 0}
} -result ""

# ------------------------------------------------------------------------------
# Missing and garbled reports
# ------------------------------------------------------------------------------

test missing-reports {each missing report is refused} -body {
    set results {}
    foreach name $report_names {
        set folder [case_copy missing]
        file delete [file join $folder $name]
        lappend results $name [refusal $folder [string map {. \\.} $name]]
    }
    set results
} -result {setup_slow.rpt refused hold_slow.rpt refused setup_fast.rpt refused hold_fast.rpt refused route_drc.rpt refused route_log.txt refused metrics.json refused}

test empty-timing-report {an empty timing report is refused} -body {
    set folder [case_copy empty]
    testing::write [file join $folder setup_fast.rpt] ""
    refusal $folder {setup_fast\.rpt is empty}
} -result refused

test unreadable-slack {a slack that is not a number is refused} -body {
    set folder [case_copy garbled]
    edit [file join $folder setup_slow.rpt] {5\.2200   slack} {5.22x0   slack}
    refusal $folder {setup_slow\.rpt line \d+}
} -result refused

test wrong-sign-state {a negative slack marked as met is refused} -body {
    set folder [case_copy sign]
    edit [file join $folder hold_fast.rpt] {0\.1344   slack \(MET\)} {-0.1344   slack (MET)}
    refusal $folder {marked MET}
} -result refused

test no-paths {a report without paths is refused} -body {
    set folder [case_copy nopaths]
    testing::write [file join $folder setup_slow.rpt] "swing_seq setup slow\nNo paths found.\n"
    refusal $folder {no paths found}
} -result refused

test wrong-corner {a report of the other corner is refused} -body {
    set folder [case_copy corner]
    file copy -force [file join $folder setup_fast.rpt] [file join $folder setup_slow.rpt]
    refusal $folder {not 'swing_seq setup slow'}
} -result refused

test wrong-edge {a hold report under the setup name is refused} -body {
    set folder [case_copy edge]
    file copy -force [file join $folder hold_slow.rpt] [file join $folder setup_slow.rpt]
    edit [file join $folder setup_slow.rpt] {^swing_seq hold slow} {swing_seq setup slow}
    refusal $folder {a (hold|removal) check in a setup report}
} -result refused

test truncated-path {a path cut off before its slack is refused} -body {
    set folder [case_copy truncated]
    set path [file join $folder hold_slow.rpt]
    set text [string trimright [testing::read $path]]
    testing::write $path "[string range $text 0 [string last "slack (MET)" $text]-40]\n"
    refusal $folder {do not agree}
} -result refused

test count-disagrees {a DRC report that disagrees with the router's count is refused} -body {
    set folder [case_copy disagree]
    edit [file join $folder route_log.txt] {Number of violations = 2\.} {Number of violations = 1.}
    refusal $folder {ends with 1 violations, but .* lists 2}
} -result refused

test count-garbled {an unreadable count of the router is refused} -body {
    set folder [case_copy countgarbled]
    edit [file join $folder route_log.txt] {Number of violations = 2\.} {Number of violations = two.}
    refusal $folder {route_log\.txt line \d+: cannot read}
} -result refused

test route-incomplete {a router log without its completion is refused} -body {
    set folder [case_copy incomplete]
    edit [file join $folder route_log.txt] {\[INFO DRT-0198\] Complete detail routing\.} {}
    refusal $folder {did not complete}
} -result refused

test route-garbled {an unknown line in the DRC report is refused} -body {
    set folder [case_copy drcgarbled]
    set path [file join $folder route_drc.rpt]
    testing::write $path "[testing::read $path]overflow on Metal3\n"
    refusal $folder {route_drc\.rpt line 7: cannot read}
} -result refused

test antenna-missing {a router log without an antenna check is refused} -body {
    set folder [case_copy antenna]
    edit [file join $folder route_log.txt] {\[INFO ANT-0002\][^\n]*\n} {}
    refusal $folder {holds no antenna check}
} -result refused

test metrics-key {metrics without the cell count are refused} -body {
    set folder [case_copy metrics]
    edit [file join $folder metrics.json] {"finish__design__instance__count__stdcell"} {"finish__design__instance__count__other"}
    refusal $folder {has no finish__design__instance__count__stdcell}
} -result refused

test usage {a call without a mode is refused} -body {
    testing::refusal seq_flow.tcl {} {usage}
} -result refused

testing::cleanup
cleanupTests
