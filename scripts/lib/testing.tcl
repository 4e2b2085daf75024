# ------------------------------------------------------------------------------
# testing.tcl   helpers for the tcltest files of the scripts
# ------------------------------------------------------------------------------

namespace eval testing {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable scratch ""
}

# ------------------------------------------------------------------------------
# Folders and files
# ------------------------------------------------------------------------------

proc testing::case_file {name} {
    variable root
    return [file join $root tests cases $name]
}

# A fresh folder under the system temporary folder, removed by cleanup.
proc testing::folder {name} {
    variable scratch
    if {$scratch eq ""} {
        set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
        set scratch [file join $base dhowdriver-tests-[pid]]
    }
    set path [file join $scratch $name]
    file delete -force $path
    file mkdir $path
    return $path
}

proc testing::cleanup {} {
    variable scratch
    if {$scratch ne ""} {
        file delete -force $scratch
    }
}

proc testing::write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc testing::read {path} {
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    return $text
}

# ------------------------------------------------------------------------------
# Running
# ------------------------------------------------------------------------------

# Runs a script of scripts/ from the project root with the given arguments
# and environment, and returns {status stdout stderr}.
proc testing::run_script {script arguments {environment {}}} {
    variable root
    set saved {}
    foreach {name value} $environment {
        lappend saved $name [expr {[info exists ::env($name)] ? $::env($name) : ""}]
        if {$value eq ""} {
            unset -nocomplain ::env($name)
        } else {
            set ::env($name) $value
        }
    }
    set error_file [file join [folder stderr-[clock clicks]] stderr]
    set here [pwd]
    cd $root
    set status [catch {exec [info nameofexecutable] [file join scripts $script] {*}$arguments 2>$error_file} output options]
    cd $here
    foreach {name value} $saved {
        if {$value eq ""} {
            unset -nocomplain ::env($name)
        } else {
            set ::env($name) $value
        }
    }
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "$script could not run: $output"
        }
        set status [lindex $code end]
        regsub {\n?child process exited abnormally$} $output "" output
    }
    return [list $status $output [string trim [read $error_file]]]
}

# Runs ngspice in batch mode on a deck, in the given folder.
proc testing::ngspice {deck folder} {
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $deck >& ngspice.log} output]
    cd $here
    set log [read [file join $folder ngspice.log]]
    if {$status || [regexp -line {^\s*(Error|ERROR|error:)} $log]} {
        error "ngspice failed on $deck: $output [string range $log end-1000 end]"
    }
}

# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

# Figures printed as "name = number", as a dict.
proc testing::figures {output} {
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# Compares figures with {name expected tolerance ...}. Returns "" when each
# is within its tolerance, else one line per miss.
proc testing::misses {figures expected} {
    set misses {}
    foreach {name value tolerance} $expected {
        if {![dict exists $figures $name]} {
            lappend misses "$name missing"
        } elseif {abs([dict get $figures $name] - $value) > $tolerance} {
            lappend misses "$name = [dict get $figures $name], expected $value +- $tolerance"
        }
    }
    return [join $misses \n]
}

# Runs a script that must fail: a non-zero status, no figure, and a message
# on stderr that matches the regular expression.
proc testing::refusal {script arguments pattern {environment {}}} {
    lassign [run_script $script $arguments $environment] status output message
    if {$status == 0} {
        return "passed with: $output"
    }
    if {[dict size [figures $output]] > 0} {
        return "printed figures: $output"
    }
    if {![regexp -- $pattern $message]} {
        return "refused for another reason: $message"
    }
    return refused
}
