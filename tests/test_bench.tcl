# Bench plumbing tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {body pass skip error} {*}$argv

set here [file dirname [file normalize [info script]]]
if {![info exists ::env(PDK_ROOT)]} {set ::env(PDK_ROOT) /nonexistent}
lappend auto_path [file join $here .. scripts]
package require bucs::bench
set cases [file join $here cases]
set fixtures [file join $here fixtures]

proc Slurp {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

# check_output

test output-1.1 {a run ended by its stop breakpoint passes} -body {
    bench::check_output trial "cd_max = 1.2\n" [Slurp [file join $cases stopped.err]]
} -result {}

test output-1.2 {the same lines without the breakpoint fail} -body {
    bench::check_output trial "" [Slurp [file join $cases no_convergence.err]]
} -returnCodes error -match glob -result {*doAnalyses:*}

test output-1.3 {a real failure after a breakpoint still fails} -body {
    bench::check_output trial "" [Slurp [file join $cases stopped_then_failed.err]]
} -returnCodes error -match glob -result {ngspice reported*}

test output-1.4 {an error line in the output fails} -body {
    bench::check_output deck "Error on line 39 or its substitute:\n" ""
} -returnCodes error -match glob -result {*Error*}

test output-1.5 {a run paused by a breakpoint with two conditions passes} -body {
    bench::check_output trial "cd_max = 1.2\n" [Slurp [file join $cases stopped_paused.err]]
} -result {}

# header

test header-1.1 {the header moves to the trim conditions} -setup {
    set ::env(SIGNOFF_HEADER) [file join $fixtures header_tt.spice]
} -body {
    set text [bench::header -20 1.08]
    list [regexp -line {^\.temp -20$} $text] [bench::header_vdd $text] \
        [regexp -line {^\.temp 27$} $text] [regexp {mos_tt_mismatch} $text]
} -result {1 1.08 0 1}

test header-1.2 {without arguments the corner is kept} -setup {
    set ::env(SIGNOFF_HEADER) [file join $fixtures header_tt.spice]
} -body {
    bench::header_vdd [bench::header]
} -result 1.2

test header-2.1 {a header with no temperature line fails} -setup {
    set ::env(SIGNOFF_HEADER) [file join $cases header_no_temp.spice]
} -body {
    bench::header 27 1.2
} -returnCodes error -match glob -result {*has no .temp line}

test header-2.2 {a missing header variable fails} -setup {
    unset -nocomplain ::env(SIGNOFF_HEADER)
} -body {
    bench::header
} -returnCodes error -result {SIGNOFF_HEADER is not set: run this bench through signoff}

test header-2.3 {a header with no supply fails} -body {
    bench::header_vdd ".temp 27\n"
} -returnCodes error -result {header sets no vdd}

cleanupTests
