# Early-stop record tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {body pass skip error} {*}$argv

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. scripts]
package require bucs::early
set runs [file join $here cases early_runs]

test collect-1.1 {every trial line is read, in order, under its point} -body {
    set points [early::collect [file join $runs agree]]
    list [dict keys $points] [lmap trial [dict get $points tt] {dict get $trial tag}]
} -result {tt {walk_16 walk_17 walk_18 walk_19 corner_1}}

test collect-2.1 {a garbled trial line fails} -body {
    early::collect [file join $runs garbled]
} -returnCodes error -match glob -result {unreadable trial line in *: "trial_check: walk_17 full yes*}

test collect-2.2 {a folder whose logs hold no trials fails} -body {
    early::collect [file join $runs none]
} -returnCodes error -match glob -result {no trial_check lines under *}

test collect-2.4 {a run that stopped before its threshold fails} -body {
    early::collect [file join $runs unfinished]
} -returnCodes error -match glob -result {no threshold in *: the trim bench did not finish}

test collect-2.3 {a folder with no logs fails} -body {
    early::collect [file join $runs missing]
} -returnCodes error -match glob -result {no command logs under *}

test summary-1.1 {agreeing trials: counts by rule and simulated time} -body {
    set counts [early::summary [dict get [early::collect [file join $runs agree]] tt] 1.2]
    list [dict get $counts trials] [dict get $counts hits] [dict get $counts cd] [dict get $counts dout] [dict get $counts idle] \
        [dict get $counts quiet] [dict get $counts still] [dict get $counts end] [dict get $counts wrong] \
        [format %.4f [dict get $counts stopped_us]] [format %.1f [dict get $counts full_us]]
} -result {5 2 1 1 0 1 1 1 {} 3.1894 6.0}

test summary-1.2 {answers that differ either way are both listed} -body {
    dict get [early::summary [dict get [early::collect [file join $runs differ]] slow] 1.2] wrong
} -result {walk_16 walk_13}

test print-1.1 {the record names the differing trials and says so at the end} -body {
    set output [exec tclsh [file join $here .. scripts early_record.tcl] \
        tt=[file join $runs agree] slow=[file join $runs differ]]
    list [regexp {2 \(walk_16, walk_13\)} $output] \
        [regexp {2 trials read otherwise with the early stops than at full length\.} $output]
} -result {1 1}

test print-1.2 {agreeing runs say so} -body {
    set output [exec tclsh [file join $here .. scripts early_record.tcl] tt=[file join $runs agree]]
    list [regexp {Every trial read the same} $output] \
        [regexp {In all, 5 trials simulate 3.19 us with the stops against 6.00 us at full length\.} $output]
} -result {1 1}

test print-2.1 {a missing folder fails the record} -body {
    catch {exec tclsh [file join $here .. scripts early_record.tcl] tt=[file join $runs missing]} message
    set message
} -match glob -result {*no command logs under*}

cleanupTests
