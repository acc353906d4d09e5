# Test runner

package require Tcl 8.6

set here [file dirname [file normalize [info script]]]
set marker "@@bucs-test-result"

# Child mode runs one test file in its own process
if {[lindex $argv 0] eq "--child"} {
    set file [lindex $argv 1]
    set ::argv [lrange $argv 2 end]
    set ::argc [llength $::argv]
    fconfigure stdout -buffering line
    package require tcltest 2.5
    tcltest::testConstraint knownMiss 0
    tcltest::configure -verbose {body pass skip error} {*}$::argv

    # Note each test that the knownMiss constraint will skip. The wrapper
    # calls the real command from the caller's frame, where tcltest
    # expects to evaluate the test body.
    set knownMisses {}
    rename ::tcltest::test ::tcltest::RealTest
    proc ::tcltest::test {name description args} {
        set option [lsearch -exact $args -constraints]
        if {[string index [lindex $args 0] 0] eq "-"} {
            set constraints [expr {$option >= 0 ? [lindex $args $option+1] : ""}]
        } elseif {[llength $args] == 3} {
            set constraints [lindex $args 0]
        } else {
            set constraints ""
        }
        if {[regexp {\mknownMiss\M} $constraints]
                && ![tcltest::testConstraint knownMiss]} {
            lappend ::knownMisses $name
        }
        uplevel 1 [list ::tcltest::RealTest $name $description {*}$args]
    }

    # Report counts once, from cleanupTests or after the file ends
    set reported 0
    proc ::tcltest::ReportToParent {total passed skipped failed because files} {
        if {$::reported} {
            return
        }
        set ::reported 1
        puts [list $::marker $total $passed $skipped $failed $::knownMisses]
    }

    # Test bodies run at the global level, so the child's own status lives in
    # a namespace where no test sets it
    namespace eval ::bucsRunner {variable status 0}
    if {[catch {uplevel #0 [list source -encoding utf-8 $file]} message]} {
        puts "error loading [file tail $file]: $message"
        set ::bucsRunner::status 2
    }
    if {!$reported} {
        tcltest::cleanupTests
    }
    exit $::bucsRunner::status
}

# Run each test file
set files [lsort [glob -nocomplain -directory $here test_*.tcl]]
if {[llength $files] == 0} {
    puts "no test files in $here"
    exit 1
}

set totals [dict create passed 0 failed 0 skipped 0]
set knownMisses {}
set broken {}
foreach file $files {
    set tail [file tail $file]
    puts "running $tail"
    flush stdout
    set command [list [info nameofexecutable] [file normalize [info script]] --child $file {*}$argv]
    set pipe [open |[linsert $command end 2>@1] r]

    # Echo progress and pick out the counts
    set result ""
    while {[gets $pipe line] >= 0} {
        if {[lindex [split $line] 0] eq $marker} {
            set result [lrange $line 1 end]
        } else {
            puts $line
            flush stdout
        }
    }
    set exitCode 0
    if {[catch {close $pipe} message options]} {
        set errorCode [dict get $options -errorcode]
        set exitCode [expr {[lindex $errorCode 0] eq "CHILDSTATUS"
            ? [lindex $errorCode 2] : 1}]
    }

    if {$result eq ""} {
        puts "$tail stopped before reporting its results"
        lappend broken $tail
        continue
    }
    lassign $result total passed skipped failed misses
    dict incr totals passed $passed
    dict incr totals failed $failed
    dict incr totals skipped $skipped
    lappend knownMisses {*}$misses
    if {$exitCode != 0} {
        lappend broken $tail
    }
    puts "finished $tail: $total tests, $failed failed, $skipped skipped"
}

# Summary
if {[llength $knownMisses]} {
    puts "known misses: [join $knownMisses {, }]"
}
if {[llength $broken]} {
    puts "could not load: [join $broken {, }]"
}
set summary "[dict get $totals passed] passed, [dict get $totals failed] failed"
if {[dict get $totals skipped] > 0} {
    append summary ", [dict get $totals skipped] skipped"
}
puts $summary
exit [expr {[dict get $totals failed] > 0 || [llength $broken] > 0}]
