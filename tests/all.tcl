# ------------------------------------------------------------------------------
# all.tcl   runs every tcltest file of the project
# ------------------------------------------------------------------------------

set folder [expr {[llength $argv] > 0 ? [lindex $argv 0] : [file dirname [file normalize [info script]]]}]
set root [file dirname $folder]
set file_minutes 10

# ------------------------------------------------------------------------------
# One test file
# ------------------------------------------------------------------------------

# Runs the file in its own tclsh from the project root and returns
# {passed failed failing_names problem}. A file that crashes, times out or
# prints no summary counts as one failure.
proc run_test_file {path} {
    global root file_minutes
    set name [file tail $path]
    set seconds [expr {$file_minutes * 60}]
    set code [catch {
        exec -ignorestderr timeout $seconds [info nameofexecutable] $path 2>@1
    } output options]
    set status 0
    if {$code} {
        set status [lindex [dict get $options -errorcode] end]
        if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
            return [list 0 1 {} "$name could not run: $output"]
        }
    }

    set failing [regexp -all -inline -line {^==== (\S+) .*FAILED\s*$} $output]
    set failing [lsort -unique [lmap {line test} $failing {set test}]]
    if {![regexp -line {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)\s*$} \
            $output -> total passed skipped failed]} {
        if {$status == 124} {
            return [list 0 1 $failing "$name timed out after $file_minutes minutes"]
        }
        return [list 0 1 $failing "$name printed no test counts (exit status $status)\n[string range $output end-2000 end]"]
    }
    set problem ""
    if {$skipped > 0} {
        # A skipped test never counts as passed.
        incr failed $skipped
        set problem "$name skipped $skipped tests"
    }
    if {$status != 0} {
        incr failed
        set problem "$name ended with exit status $status"
    }
    return [list $passed $failed $failing $problem]
}

# ------------------------------------------------------------------------------
# All files
# ------------------------------------------------------------------------------

cd $root
set files [lsort [glob -nocomplain -directory $folder *.test]]
set total_passed 0
set total_failed 0
if {[llength $files] == 0} {
    puts "no test files in $folder"
    incr total_failed
}
foreach path $files {
    lassign [run_test_file $path] passed failed failing problem
    puts [format "%-28s %4d passed %4d failed" [file tail $path] $passed $failed]
    foreach test $failing {
        puts "    failed: $test"
    }
    if {$problem ne ""} {
        puts "    $problem"
    }
    incr total_passed $passed
    incr total_failed $failed
}
puts "$total_passed passed, $total_failed failed"
exit [expr {$total_failed > 0}]
