# ------------------------------------------------------------------------------
# sample_stats.test   tests of the mismatch sample statistics
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts lib testing.tcl]

# ------------------------------------------------------------------------------
# Sample folders
# ------------------------------------------------------------------------------

# One folder per sample, the first figure in run.log and the second in
# post.log, as a bench and its post script print them.
proc write_samples {name corner values} {
    set folder [testing::folder $name]
    set index 1
    foreach pair $values {
        lassign $pair first second
        set sample [file join $folder ${corner}_sample_$index]
        file mkdir $sample
        testing::write [file join $sample run.log] "No. of Data Rows : 1\nfirst_v = $first from= 1e-9 to= 3e-9\n"
        testing::write [file join $sample post.log] [format "second_pct       = %s\n" $second]
        testing::write [file join $sample post.log.cmd] "tclsh scripts/post.tcl\n"
        incr index
    }
    return $folder
}

proc stats {folder arguments} {
    lassign [testing::run_script sample_stats.tcl [list $folder {*}$arguments]] status output message
    if {$status != 0} {
        return [list status $status message $message]
    }
    return [testing::figures $output]
}

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

# Values 1, 2, 3, 4 have mean 2.5 and sigma sqrt(5/3) (n - 1); the second
# figure runs the other way round, so least and greatest come from other ends.
test stats-1.1 {mean, sigma, least and greatest} -body {
    set folder [write_samples known typ {{1 40} {2 30} {3 20} {4 10}}]
    testing::misses [stats $folder {typ first_v second_pct}] [list \
        first_v_count 4 0 first_v_mean 2.5 1e-9 first_v_sigma [expr {sqrt(5.0 / 3)}] 1e-7 \
        first_v_least 1 0 first_v_greatest 4 0 \
        first_v_mean_plus_3sigma [expr {2.5 + 3 * sqrt(5.0 / 3)}] 1e-7 \
        second_pct_mean 25 1e-9 second_pct_least 10 0 second_pct_greatest 40 0]
} -result ""

# Ten samples, so a folder sorted as text (1, 10, 2) would misplace sample 10
test stats-1.2 {samples in numeric order} -body {
    set values {}
    for {set i 1} {$i <= 10} {incr i} {
        lappend values [list $i [expr {$i * $i}]]
    }
    set folder [write_samples ordered typ $values]
    lassign [testing::run_script sample_stats.tcl [list $folder typ first_v]] status output
    lmap line [lrange [split $output \n] 2 11] {lindex $line 1}
} -result {1 2 3 4 5 6 7 8 9 10}

test stats-1.3 {other corners and the nominal run are left out} -body {
    set folder [write_samples corners typ {{1 0} {3 0}}]
    file mkdir [file join $folder typ] [file join $folder fast_hot_sample_1]
    testing::write [file join $folder fast_hot_sample_1 run.log] "first_v = 100\n"
    testing::misses [stats $folder {typ first_v}] {first_v_count 2 0 first_v_mean 2 1e-9}
} -result ""

# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

test stats-2.1 {figure missing in one sample} -body {
    set folder [write_samples missing typ {{1 2} {3 4}}]
    testing::write [file join $folder typ_sample_2 run.log] "nothing here\n"
    dict get [stats $folder {typ first_v}] message
} -match glob -result "*typ_sample_2 printed no first_v*"

test stats-2.2 {garbled value is not read as a figure} -body {
    set folder [write_samples garbled typ {{1 2} {3 4}}]
    testing::write [file join $folder typ_sample_1 run.log] "first_v = 1.2.3\n"
    dict get [stats $folder {typ first_v}] message
} -match glob -result "*typ_sample_1 printed no first_v*"

test stats-2.3 {no sample folder} -body {
    dict get [stats [testing::folder empty] {typ first_v}] message
} -match glob -result "*no typ_sample_N folder*"

test stats-2.4 {one sample has no sigma} -body {
    dict get [stats [write_samples single typ {{1 2}}] {typ first_v}] message
} -match glob -result "*needs at least 2*"

test stats-2.5 {missing post log} -body {
    set folder [write_samples nopost typ {{1 2} {3 4}}]
    file delete [file join $folder typ_sample_2 post.log]
    dict get [stats $folder {typ first_v}] message
} -match glob -result "*post.log is missing*"

test stats-2.6 {a bench without a post script is read from run.log alone} -body {
    set folder [write_samples nopoststep typ {{1 2} {3 4}}]
    foreach sample {1 2} {
        file delete [file join $folder typ_sample_$sample post.log]
        file delete [file join $folder typ_sample_$sample post.log.cmd]
    }
    set figures [stats $folder {typ first_v}]
    testing::misses $figures {first_v_mean 2 1e-9 first_v_greatest 3 0}
} -result {}

test stats-2.7 {a post figure asked of a bench without a post script} -body {
    set folder [write_samples nopoststep2 typ {{1 2} {3 4}}]
    foreach sample {1 2} {
        file delete [file join $folder typ_sample_$sample post.log.cmd]
    }
    dict get [stats $folder {typ second_pct}] message
} -match glob -result "*printed no second_pct*"

testing::cleanup
cleanupTests
