# ------------------------------------------------------------------------------
# slack.tcl   setup and hold paths of the routed sequencer at one corner
# ------------------------------------------------------------------------------

foreach name {SEQ_RESULTS SEQ_LIBERTY SEQ_SDC SEQ_CORNER SEQ_REPORTS} {
  if { ![info exists ::env($name)] } {
    error "$name is not set"
  }
}
set results $::env(SEQ_RESULTS)
set corner  $::env(SEQ_CORNER)
set reports $::env(SEQ_REPORTS)

# ------------------------------------------------------------------------------
# Design and parasitics
# ------------------------------------------------------------------------------

read_liberty $::env(SEQ_LIBERTY)
read_db      [file join $results 6_final.odb]
read_sdc     $::env(SEQ_SDC)
set_propagated_clock [all_clocks]
read_spef    [file join $results 6_final.spef]
report_parasitic_annotation

# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------

# The first line names the check and the corner, so that a report read
# under the wrong name is refused.
foreach {check delay} {setup max hold min} {
  set path [file join $reports ${check}_${corner}.rpt]
  set channel [open $path w]
  puts $channel "swing_seq $check $corner"
  close $channel
  report_checks -path_delay $delay -group_path_count 3 -format full_clock_expanded \
    -fields {slew cap} -digits 4 >> $path
}
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
check_setup -verbose
puts "slack reports written"
