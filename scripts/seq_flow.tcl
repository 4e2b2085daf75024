# ------------------------------------------------------------------------------
# seq_flow.tcl   swing_seq through the kit's ORFS flow, and its slack
# ------------------------------------------------------------------------------

package require json
source [file join [file dirname [info script]] lib figures.tcl]

namespace eval seqflow {
    variable root     [file dirname [file dirname [file normalize [info script]]]]
    variable design   swing_seq
    variable platform ihp-sg13g2
    variable corners  {slow sg13g2_stdcell_slow_1p08V_125C.lib fast sg13g2_stdcell_fast_1p32V_m40C.lib}
    variable threads  1
}

# ------------------------------------------------------------------------------
# Timing reports
# ------------------------------------------------------------------------------

# Slacks of every path in a report_checks file written by slack.tcl. The
# first line must name the check and the corner, and each path must end on
# a check of that kind, so a setup report read as hold is refused.
proc seqflow::path_slacks {path check corner} {
    set text [figures::read_text [figures::input_file [file dirname $path] [file tail $path]]]
    set lines [split $text \n]
    set title [string trim [lindex $lines 0]]
    if {$title ne "swing_seq $check $corner"} {
        error "$path: the first line is '$title', not 'swing_seq $check $corner'"
    }
    if {[regexp -line {^\s*No paths found} $text]} {
        error "$path: no paths found"
    }

    set kinds [dict get {setup {setup recovery} hold {hold removal}} $check]
    set starts 0
    set ends 0
    set slacks {}
    set line_number 0
    foreach line $lines {
        incr line_number
        if {[regexp {^Startpoint: } $line]} {
            incr starts
        } elseif {[regexp {library (\w+) time\s*$} $line -> kind]} {
            if {$kind ni $kinds} {
                error "$path line $line_number: a $kind check in a $check report"
            }
            incr ends
        } elseif {[regexp {slack} $line]} {
            if {![regexp {^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$} $line -> word state]} {
                error "$path line $line_number: cannot read '[string trim $line]'"
            }
            set slack [figures::number $word "$path line $line_number"]
            if {($state eq "MET") != ($slack >= 0)} {
                error "$path line $line_number: slack $slack is marked $state"
            }
            lappend slacks $slack
        }
    }
    if {[llength $slacks] == 0} {
        error "$path holds no slack"
    }
    if {$starts != [llength $slacks] || $ends != [llength $slacks]} {
        error "$path: $starts paths, $ends checks and [llength $slacks] slacks do not agree"
    }
    return $slacks
}

proc seqflow::worst_slack {path check corner} {
    return [tcl::mathfunc::min {*}[path_slacks $path $check $corner]]
}

# ------------------------------------------------------------------------------
# Routing reports
# ------------------------------------------------------------------------------

# Violations in the detailed router's DRC report, which is empty when the
# route is clean. The count must equal the router's last count in its log.
proc seqflow::drc_violations {report log} {
    if {![file isfile $report]} {
        error "$report is missing"
    }
    set count 0
    set line_number 0
    foreach line [split [figures::read_text $report] \n] {
        incr line_number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^violation type: \S} $line]} {
            incr count
        } elseif {![regexp {^\s+(srcs|bbox|congestion information|comment)\M} $line]} {
            error "$report line $line_number: cannot read '[string trim $line]'"
        }
    }

    set text [figures::read_text [figures::input_file [file dirname $log] [file tail $log]]]
    if {![regexp -line {\[INFO DRT-0198\] Complete detail routing\.} $text]} {
        error "$log: the detailed router did not complete"
    }
    set counts [logged_counts $log $text {\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$} DRT-0199]
    if {[llength $counts] == 0} {
        error "$log holds no count of violations"
    }
    if {[lindex $counts end] != $count} {
        error "$log ends with [lindex $counts end] violations, but $report lists $count"
    }
    return $count
}

# Net and pin violations of the last antenna check in the router's log.
proc seqflow::antenna_violations {log} {
    set text [figures::read_text [figures::input_file [file dirname $log] [file tail $log]]]
    set nets [logged_counts $log $text {\[INFO ANT-0002\] Found (\d+) net violations\.$} ANT-0002]
    set pins [logged_counts $log $text {\[INFO ANT-0001\] Found (\d+) pin violations\.$} ANT-0001]
    if {[llength $nets] == 0 || [llength $pins] == 0} {
        error "$log holds no antenna check"
    }
    return [expr {[lindex $nets end] + [lindex $pins end]}]
}

# Counts of every log line with the given message code, each of which must
# match the pattern, in order.
proc seqflow::logged_counts {log text pattern code} {
    set counts {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        if {[string first "\[INFO $code\]" $line] < 0} {
            continue
        }
        if {![regexp $pattern $line -> count]} {
            error "$log line $line_number: cannot read '[string trim $line]'"
        }
        lappend counts [scan $count %d]
    }
    return $counts
}

# ------------------------------------------------------------------------------
# Size
# ------------------------------------------------------------------------------

# Standard cells without fillers, their area and the core utilisation, from
# the flow's final metrics.
proc seqflow::size {path} {
    set text [figures::read_text [figures::input_file [file dirname $path] [file tail $path]]]
    if {[catch {json::json2dict $text} metrics]} {
        error "$path: $metrics"
    }
    set values {}
    foreach {name key} {
        cells          finish__design__instance__count__stdcell
        area           finish__design__instance__area__stdcell
        utilisation    finish__design__instance__utilization__stdcell
        core_area      finish__design__core__area
    } {
        if {![dict exists $metrics $key]} {
            error "$path has no $key"
        }
        dict set values $name [figures::number [dict get $metrics $key] "$path $key"]
    }
    return $values
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

# Reads the reports that a run left in one folder and returns the figures.
proc seqflow::judge {folder} {
    variable corners
    set figures {}
    set setup {}
    set hold {}
    foreach {corner library} $corners {
        set corner_setup [worst_slack [file join $folder setup_$corner.rpt] setup $corner]
        set corner_hold [worst_slack [file join $folder hold_$corner.rpt] hold $corner]
        lappend figures setup_slack_${corner}_ns $corner_setup hold_slack_${corner}_ns $corner_hold
        lappend setup $corner_setup
        lappend hold $corner_hold
    }

    set log [file join $folder route_log.txt]
    set drc [drc_violations [file join $folder route_drc.rpt] $log]
    set antenna [antenna_violations $log]
    set size [size [file join $folder metrics.json]]

    lappend figures \
        setup_slack_ns     [tcl::mathfunc::min {*}$setup] \
        hold_slack_ns      [tcl::mathfunc::min {*}$hold] \
        drc_violations     $drc \
        antenna_violations $antenna \
        route_violations   [expr {$drc + $antenna}] \
        cell_count         [dict get $size cells] \
        cell_area_um2      [dict get $size area] \
        core_area_um2      [dict get $size core_area] \
        utilisation_pct    [expr {100.0 * [dict get $size utilisation]}]
    return $figures
}

# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------

# Runs a command with its output in a log, and fails with the log's tail.
proc seqflow::run_logged {log args} {
    if {[catch {exec {*}$args >& $log} message]} {
        set tail [lrange [split [string trimright [figures::read_text $log]] \n] end-20 end]
        error "[lindex $args 0] failed ($message), see $log:\n[join $tail \n]"
    }
}

# The whole flow into work, then one timing session for each corner. Every
# earlier result is removed first, so that nothing stale is judged.
proc seqflow::run {work} {
    variable root
    variable design
    variable platform
    variable corners
    variable threads

    if {![info exists ::env(FLOW_HOME)] || $::env(FLOW_HOME) eq ""} {
        set ::env(FLOW_HOME) /opt/orfs/flow
    }
    if {![file isfile [file join $::env(FLOW_HOME) Makefile]]} {
        error "FLOW_HOME ($::env(FLOW_HOME)) holds no ORFS flow"
    }
    set work [file normalize $work]
    file delete -force $work
    file mkdir $work
    set config [file join $root flow $design config.mk]
    set results [file join $work results $platform $design base]
    set logs [file join $work logs $platform $design base]
    set reports [file join $work reports $platform $design base]
    set judged [file join $work judge]
    file mkdir $judged

    set start [clock milliseconds]
    run_logged [file join $work flow.log] make -C $::env(FLOW_HOME) \
        DESIGN_CONFIG=$config WORK_HOME=$work FLOW_VARIANT=base NUM_CORES=$threads finish
    foreach name {6_final.odb 6_final.spef 6_final.gds} {
        figures::input_file $results $name
    }

    foreach {corner library} $corners {
        set ::env(SEQ_RESULTS) $results
        set ::env(SEQ_LIBERTY) [file join $::env(FLOW_HOME) platforms $platform lib $library]
        set ::env(SEQ_SDC) [file join $root flow $design constraint.sdc]
        set ::env(SEQ_CORNER) $corner
        set ::env(SEQ_REPORTS) $judged
        set log [file join $judged slack_$corner.log]
        run_logged $log openroad -no_init -no_splash -threads 1 -exit \
            [file join $root flow $design slack.tcl]
        if {![regexp -line {^slack reports written$} [figures::read_text $log]]} {
            error "the $corner timing session stopped early, see $log"
        }
        if {[regexp -line {^\[ERROR} [figures::read_text $log]]} {
            error "the $corner timing session reported an error, see $log"
        }
    }

    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]

    file copy -force [file join $reports 5_route_drc.rpt] [file join $judged route_drc.rpt]
    file copy -force [file join $logs 5_2_route.log] [file join $judged route_log.txt]
    file copy -force [file join $logs 6_report.json] [file join $judged metrics.json]
    return [list $judged $seconds]
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

# run [WORK]     the flow into WORK ($SIGNOFF_DIR/flow or build/flow), then judge
# judge FOLDER   judge the reports already in FOLDER
figures::main [info script] {
    lassign $argv mode folder
    switch -- $mode {
        run {
            if {$folder eq ""} {
                if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
                    set folder [file join $::env(SIGNOFF_DIR) flow]
                } else {
                    set folder [file join $seqflow::root build flow]
                }
            }
            lassign [seqflow::run $folder] judged seconds
            set figures [seqflow::judge $judged]
            lappend figures flow_seconds $seconds
        }
        judge {
            if {$folder eq ""} {
                error "judge needs the folder of the reports"
            }
            set figures [seqflow::judge $folder]
        }
        default {
            error "usage: seq_flow.tcl run ?WORK? | judge FOLDER"
        }
    }
    figures::print $figures
}
