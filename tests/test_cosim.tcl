# Co-simulation measurement tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {body pass skip error} {*}$argv

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. scripts]
package require bucs::measure
package require bucs::cosim
set cases [file join $here cases]

proc Figures {name} {
    set file [open [file join $::cases $name]]
    set text [read $file]
    close $file
    return [bucs::parse_figures $text]
}

# Detector that answers 1 below a code and notes every code it was asked
proc Below {limit code} {
    lappend ::asked $code
    return [expr {$code < $limit ? 1 : 0}]
}

# first_miss

test miss-1.1 {the first code that misses, with both neighbours tried} -setup {
    set ::asked {}
} -body {
    set miss [cosim::first_miss {Below 22}]
    list $miss [expr {21 in $::asked}] [expr {22 in $::asked}]
} -result {22 1 1}

test miss-1.2 {a detector that detects at every code gives 32} -body {
    cosim::first_miss {Below 40}
} -result 32

test miss-1.3 {a detector that never detects gives 0} -body {
    cosim::first_miss {Below 0}
} -result 0

test miss-1.4 {the crossing next to code 31} -body {
    cosim::first_miss {Below 31}
} -result 31

test miss-1.5 {a detector answer other than 0 or 1 fails} -body {
    cosim::first_miss {format maybe%d}
} -returnCodes error -result {detector returned "maybe15" at code 15, expected 0 or 1}

# expected

# Held-code answers of a die that detects below a code, at the codes that
# first_miss asks for
proc Answers {limit} {
    set ::asked {}
    cosim::first_miss [list Below $limit]
    set answers {}
    foreach code $::asked {
        dict set answers $code [Below $limit $code]
    }
    return $answers
}

test expected-1.1 {the lowest miss, not the highest hit} -body {
    cosim::expected {21 1 22 0}
} -result {code 22 flag 0}

test expected-1.2 {the same answers listed from the top give the same code} -body {
    cosim::expected {22 0 21 1}
} -result {code 22 flag 0}

test expected-1.3 {the answers that first_miss asked for give its crossing} -body {
    list [cosim::expected [Answers 17]] [cosim::expected [Answers 5]]
} -result {{code 17 flag 0} {code 5 flag 0}}

test expected-1.4 {a hit above a miss fails} -body {
    cosim::expected {21 0 22 1}
} -returnCodes error -result {code 22 detects above a miss at code 21}

test expected-2.1 {code 31 detecting is out of range at the top} -body {
    list [cosim::expected {31 1}] [cosim::expected [Answers 40]]
} -result {{code 31 flag 1} {code 31 flag 1}}

test expected-2.2 {code 0 missing is out of range at the bottom} -body {
    list [cosim::expected {0 0}] [cosim::expected [Answers 0]]
} -result {{code 0 flag 1} {code 0 flag 1}}

test expected-2.3 {code 31 missing above a hit is the last code in range} -body {
    cosim::expected {30 1 31 0}
} -result {code 31 flag 0}

test expected-3.1 {a miss without the code below it fails} -body {
    cosim::expected {19 1 22 0 23 0}
} -returnCodes error -result {no answer at code 21, below the lowest miss}

test expected-3.2 {hits only, without code 31, fail} -body {
    cosim::expected {29 1 30 1}
} -returnCodes error -result {no code misses, and code 31 was not run}

test expected-3.3 {a garbled answer fails} -body {
    cosim::expected {21 1 22 maybe}
} -returnCodes error -result {answer at code 22 is "maybe", expected 0 or 1}

test expected-3.4 {a code outside the range fails} -body {
    cosim::expected {32 0}
} -returnCodes error -result {code is not from 0 to 31: "32"}

test expected-3.5 {no answers fail} -body {
    cosim::expected {}
} -returnCodes error -result {no held-code answers: ""}

# search_result

test result-1.1 {a finished search, read while done still rises} -body {
    dict remove [cosim::search_result [Figures cosim_finished.log]] end_s
} -result {finished 1 code 22 flag 0}

test result-1.2 {a search that never raised done} -body {
    dict get [cosim::search_result [Figures cosim_unfinished.log]] finished
} -result 0

test result-1.3 {an unknown fuse bit fails} -body {
    cosim::search_result [Figures cosim_unknown.log]
} -returnCodes error -result {fuse2_end is neither 0 nor 1: 0.5}

test result-1.4 {a log that stopped early fails} -body {
    cosim::search_result [Figures cosim_truncated.log]
} -returnCodes error -result {no done_end in the output}

test result-1.5 {a figure that is not a number fails} -body {
    cosim::search_result {done_end 1 range_end 0 fuse4_end 1 fuse3_end 0 fuse2_end 1
        fuse1_end 1 fuse0_end x end_s 2e-5}
} -returnCodes error -result {fuse0_end is not a number: "x"}

# code_error

test error-1.1 {a right result} -body {
    cosim::code_error {finished 1 code 22 flag 0} {code 22 flag 0}
} -result 0

test error-1.2 {codes away in either direction} -body {
    list [cosim::code_error {finished 1 code 21 flag 0} {code 22 flag 0}] \
        [cosim::code_error {finished 1 code 25 flag 0} {code 22 flag 0}]
} -result {1 3}

test error-1.3 {a missing flag and a wrong one each count} -body {
    list [cosim::code_error {finished 1 code 0 flag 0} {code 0 flag 1}] \
        [cosim::code_error {finished 1 code 31 flag 1} {code 30 flag 0}]
} -result {1 2}

test error-1.4 {a search that never finished counts one} -body {
    cosim::code_error [cosim::search_result [Figures cosim_unfinished.log]] {code 0 flag 1}
} -result 1

cleanupTests
