# BUCS logic bench plumbing
package provide bucs::logic 1.0

namespace eval logic {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# Return the run folder that signoff gives, or a build folder of our own
proc logic::run_dir {name} {
    variable root
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set dir $::env(SIGNOFF_DIR)
    } else {
        set dir [file join $root build $name]
    }
    file mkdir $dir
    return $dir
}

# Run a program, keep its output in a log, and fail when it fails
proc logic::run {log args} {
    puts "running [file tail [lindex $args 0]] > [file tail $log]"
    flush stdout
    set status [catch {exec {*}$args >& $log} message]
    set text [Slurp $log]
    if {$status} {
        error "[file tail [lindex $args 0]] failed, see $log:\n[Tail $text]"
    }
    return $text
}

proc logic::Slurp {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

proc logic::Tail {text {count 15}} {
    return [join [lrange [split [string trimright $text] \n] end-[expr {$count - 1}] end] \n]
}

# Return the one number printed as "name = number" in a log
proc logic::figure_of {text name} {
    set values {}
    foreach line [split $text \n] {
        if {[regexp "^\\s*[string map {. \\.} $name]\\s*=\\s*(\\S+)\\s*\$" $line -> value]} {
            lappend values $value
        }
    }
    if {[llength $values] == 0} {
        error "no $name in the log"
    }
    if {[llength $values] > 1} {
        error "$name printed [llength $values] times"
    }
    set value [lindex $values 0]
    if {![string is double -strict $value]} {
        error "$name is not a number: $value"
    }
    return $value
}

# Print one figure the way signoff reads it
proc logic::figure {name value} {
    puts [format "%s = %.6g" $name $value]
    flush stdout
}

# Run a bench body and exit non-zero on any error
proc logic::main {body} {
    if {[catch {uplevel #0 $body} message options]} {
        puts stderr "bench failed: $message"
        exit 1
    }
    exit 0
}

# Return the router's final violation count from its metrics
proc logic::route_violations {json} {
    if {![regexp {"detailedroute__route__drc_errors"\s*:\s*(\d+)\s*[,\}]} $json -> count]} {
        error "no final violation count in the routing metrics"
    }
    return $count
}

# Seconds of CPU that the finished children of a process took, from the
# text of its /proc/PID/stat (cutime and cstime) and the clock ticks a second
proc logic::child_cpu {stat ticks} {
    set close [string last ")" $stat]
    if {$close < 0} {
        error "not a process status line"
    }
    set fields [regexp -all -inline {\S+} [string range $stat $close+1 end]]
    lassign [lrange $fields 13 14] user system
    if {![string is integer -strict $user] || ![string is integer -strict $system]} {
        error "no child times in the process status line"
    }
    if {![string is integer -strict $ticks] || $ticks <= 0} {
        error "clock ticks a second must be a positive whole number, got \"$ticks\""
    }
    return [expr {($user + $system) / double($ticks)}]
}

# CPU seconds of every program that this script has run and waited for
proc logic::children_seconds {} {
    return [child_cpu [Slurp /proc/[pid]/stat] [exec getconf CLK_TCK]]
}
