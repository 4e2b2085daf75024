# ------------------------------------------------------------------------------
# sample_stats.tcl   mean and sigma of a bench's mismatch samples
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] lib figures.tcl]

# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

# Figures printed as "name = number" in a sample's deck and post logs. The
# last value printed under a name is the one kept, as the sign-off does.
# A bench with a post script leaves post.log.cmd beside run.log, and its
# post.log must then be there as well.
proc sample_figures {folder} {
    set figures [dict create]
    set logs {run.log}
    if {[file exists [file join $folder post.log.cmd]]} {
        lappend logs post.log
    }
    foreach log $logs {
        set path [file join $folder $log]
        if {![file exists $path]} {
            error "$path is missing"
        }
        foreach line [split [figures::read_text $path] \n] {
            if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)} $line -> name value] && [figures::is_number $value]} {
                dict set figures $name $value
            }
        }
    }
    return $figures
}

# Sample folders of one corner (CORNER_sample_N), in sample order.
proc sample_folders {folder corner} {
    set found {}
    foreach path [glob -nocomplain -directory $folder -types d ${corner}_sample_*] {
        if {[regexp "^${corner}_sample_(\\d+)\$" [file tail $path] -> index]} {
            lappend found [list $index $path]
        }
    }
    if {$found eq {}} {
        error "no ${corner}_sample_N folder in $folder"
    }
    return [lmap entry [lsort -integer -index 0 $found] {lindex $entry 1}]
}

# ------------------------------------------------------------------------------
# Statistics
# ------------------------------------------------------------------------------

# {count mean sigma least greatest}, sigma with n - 1
proc statistics {values} {
    set count [llength $values]
    if {$count < 2} {
        error "$count value, and a sigma needs at least 2"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    set sigma [expr {sqrt($squares / ($count - 1))}]
    set sorted [lsort -real $values]
    return [list $count $mean $sigma [lindex $sorted 0] [lindex $sorted end]]
}

# Table of every sample and a summary line per figure.
proc report {folders names} {
    set lines [list "| Sample | [join $names { | }] |" "|---[string repeat |--- [llength $names]]|"]
    foreach name $names {
        set columns($name) {}
    }
    foreach folder $folders {
        set figures [sample_figures $folder]
        set row {}
        foreach name $names {
            if {![dict exists $figures $name]} {
                error "[file tail $folder] printed no $name"
            }
            set value [dict get $figures $name]
            lappend columns($name) $value
            lappend row [format %.4g $value]
        }
        regexp {_sample_(\d+)$} [file tail $folder] -> index
        lappend lines "| $index | [join $row { | }] |"
    }
    set summary {}
    foreach name $names {
        lassign [statistics $columns($name)] count mean sigma least greatest
        lappend summary ${name}_count $count ${name}_mean $mean ${name}_sigma $sigma \
            ${name}_least $least ${name}_greatest $greatest \
            ${name}_mean_plus_3sigma [expr {$mean + 3 * $sigma}]
    }
    return [list [join $lines \n] $summary]
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

# tclsh sample_stats.tcl FOLDER CORNER FIGURE... [> table]
if {[info script] eq $::argv0} {
    figures::main [info script] {
        if {[llength $argv] < 3} {
            error "usage: sample_stats.tcl FOLDER CORNER FIGURE..."
        }
        lassign $argv folder corner
        lassign [report [sample_folders $folder $corner] [lrange $argv 2 end]] table summary
        puts $table
        puts ""
        figures::print $summary
    }
}
