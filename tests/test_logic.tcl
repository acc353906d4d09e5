# Logic bench plumbing tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {body pass skip error} {*}$argv

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. scripts]
package require bucs::logic
set cases [file join $here cases]

proc Case {name} {
    return [logic::Slurp [file join $::cases $name]]
}

# figure_of

test figure-1.1 {the failure count of a search log} -body {
    logic::figure_of [Case trimtb_search.log] failures
} -result 7

test figure-1.2 {both slacks of a timing log} -body {
    set text [Case flow_timing.log]
    list [logic::figure_of $text setup_slack_ns] [logic::figure_of $text hold_slack_ns]
} -result {9.7170 0.0966}

test figure-1.3 {a negative slack is read with its sign} -body {
    logic::figure_of "setup_slack_ns = -0.3120\n" setup_slack_ns
} -result -0.3120

test figure-1.4 {a log that stopped before its figure fails} -body {
    logic::figure_of [Case trimtb_stopped.log] failures
} -returnCodes error -result {no failures in the log}

test figure-1.5 {a garbled figure fails} -body {
    logic::figure_of [Case trimtb_garbled.log] unknown_outputs
} -returnCodes error -result {unknown_outputs is not a number: 5x}

test figure-1.6 {a figure printed twice fails} -body {
    logic::figure_of [Case trimtb_twice.log] failures
} -returnCodes error -result {failures printed 2 times}

test figure-1.7 {a longer name that ends in the figure's name is not read} -body {
    logic::figure_of "search_failures = 4\nfailures = 0\n" failures
} -result 0

test figure-1.8 {an empty log fails} -body {
    logic::figure_of "" hold_slack_ns
} -returnCodes error -result {no hold_slack_ns in the log}

# route_violations

test route-1.1 {the final count, not an iteration's} -body {
    logic::route_violations [Case route_metrics.json]
} -result 2

test route-1.2 {metrics without a final count fail} -body {
    logic::route_violations [Case route_metrics_unfinished.json]
} -returnCodes error -result {no final violation count in the routing metrics}

test route-1.3 {a truncated file fails} -body {
    logic::route_violations {{"detailedroute__route__drc_errors": }}
} -returnCodes error -result {no final violation count in the routing metrics}

# run

test run-1.1 {a program that fails stops the bench} -setup {
    set log [makeFile {} run_fail.log]
} -body {
    logic::run $log sh -c {echo broken; exit 3}
} -cleanup {
    removeFile run_fail.log
} -returnCodes error -match glob -result {sh failed, see *broken}

test run-1.2 {a program that passes returns its output} -setup {
    set log [makeFile {} run_pass.log]
} -body {
    string trim [logic::run $log sh -c {echo failures = 0}]
} -cleanup {
    removeFile run_pass.log
} -result {failures = 0}

# child CPU time

set stat {4242 (tclsh8.6) S 4200 4242 4200 0 -1 4194304 900 5000 0 0 12 3 250 75 20 0 1 0 100 1000 500}

test cpu-1.1 {children's user and system ticks over the tick rate} -body {
    logic::child_cpu $stat 100
} -result 3.25

test cpu-1.2 {the process's own times are not counted} -body {
    logic::child_cpu [string map {" 12 3 250 75 " " 900 900 250 75 "} $stat] 100
} -result 3.25

test cpu-1.3 {a command name with spaces and parentheses is skipped whole} -body {
    logic::child_cpu [string map {(tclsh8.6) {(a (b) c)}} $stat] 50
} -result 6.5

test cpu-1.4 {a cut status line fails} -body {
    logic::child_cpu {4242 (tclsh8.6) S 4200 4242} 100
} -returnCodes error -result {no child times in the process status line}

test cpu-1.5 {a garbled tick rate fails} -body {
    logic::child_cpu $stat zero
} -returnCodes error -match glob -result {clock ticks*}

test cpu-1.6 {this process's children are read from /proc} -body {
    expr {[logic::children_seconds] >= 0}
} -result 1

cleanupTests
