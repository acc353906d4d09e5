# Crossing corner table

package require Tcl 8.6

namespace eval crossings {}

# Read the figures from the line that signoff sim prints for one run
proc crossings::figures {text bench corner} {
    set prefix "$bench $corner: "
    foreach line [split $text \n] {
        if {[string first $prefix $line] != 0} {
            continue
        }
        set figures [dict create]
        foreach field [split [string range $line [string length $prefix] end] ,] {
            set field [string trim $field]
            if {![regexp {^([A-Za-z0-9_.]+)=([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)$} $field -> name value]} {
                error "$bench at $corner: unreadable figure \"$field\""
            }
            dict set figures $name $value
        }
        if {[dict size $figures] == 0} {
            error "$bench at $corner: no figures"
        }
        return $figures
    }
    error "$bench at $corner: no line of figures"
}

# Collect every run's figures, or the reason that it has none
proc crossings::collect {folder corners benches} {
    if {[llength $corners] == 0 || [llength $benches] == 0} {
        error "no runs: corners \"$corners\", benches \"$benches\""
    }
    set rows {}
    set failures {}
    foreach bench $benches {
        foreach corner $corners {
            set run [file join $folder ${corner}_$bench]
            set log [file join $run run.log]
            if {[catch {
                set status [string trim [Slurp [file join $run status]]]
                if {$status ne "0"} {
                    error "$bench at $corner: signoff sim ended with status \"$status\""
                }
                set figures [figures [Slurp $log] $bench $corner]
            } message]} {
                lappend rows [list $bench $corner - failed]
                lappend failures "$message (see $log)"
                continue
            }
            dict for {name value} $figures {
                lappend rows [list $bench $corner $name $value]
            }
        }
    }
    return [list $rows $failures]
}

proc crossings::Slurp {path} {
    if {![file isfile $path]} {
        error "no file $path"
    }
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

# Print the rows under a header, in columns
proc crossings::print {rows} {
    set rows [linsert $rows 0 {bench corner figure value}]
    set widths {0 0 0 0}
    foreach row $rows {
        set index 0
        foreach cell $row {
            lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
            incr index
        }
    }
    foreach row $rows {
        puts [format "%-*s  %-*s  %-*s  %s" [lindex $widths 0] [lindex $row 0] \
            [lindex $widths 1] [lindex $row 1] [lindex $widths 2] [lindex $row 2] [lindex $row 3]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh scripts/crossings.tcl FOLDER CORNERS BENCHES"
        exit 2
    }
    lassign $argv folder corners benches
    puts "reading [llength $benches] benches at [llength $corners] corners under $folder"
    lassign [crossings::collect $folder $corners $benches] rows failures
    crossings::print $rows
    foreach failure $failures {
        puts stderr "failed: $failure"
    }
    exit [expr {[llength $failures] > 0}]
}
