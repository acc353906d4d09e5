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

# Thresholds of a die that rise 1.24 mV a code and 1.21 mV for each mV of
# offset, 25.1 mV at code 16 with no offset
proc Curve {offset codes} {
    set thresholds {}
    foreach code $codes {
        dict set thresholds $code [expr {0.0251 + 1.24e-3 * ($code - 16) + 1.21 * $offset}]
    }
    return $thresholds
}

# Detector that answers 1 below a code and notes every code it was asked
proc Below {limit code} {
    lappend ::asked $code
    return [expr {$code < $limit ? 1 : 0}]
}

proc Round {result} {
    dict set result margin [format %.3e [dict get $result margin]]
    return $result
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

test expected-1.1 {the smallest code above the target, not the code below it} -body {
    Round [cosim::expected {21 0.02494 22 0.02619} 0.025]
} -result {code 22 flag 0 margin 6.000e-05}

test expected-1.2 {the same thresholds listed from the top give the same code} -body {
    Round [cosim::expected {22 0.02619 21 0.02494} 0.025]
} -result {code 22 flag 0 margin 6.000e-05}

test expected-1.3 {a threshold on the target does not exceed it} -body {
    dict get [cosim::expected {20 0.0238 21 0.025 22 0.0262} 0.025] code
} -result 22

test expected-1.4 {the crossing one code lower} -body {
    dict get [cosim::expected {20 0.0238 21 0.02506 22 0.0262} 0.025] code
} -result 21

test expected-1.5 {a positive offset raises the thresholds and lowers the code} -body {
    list [dict get [cosim::expected [Curve 0.005 {10 11 12 13}] 0.025] code] \
        [dict get [cosim::expected [Curve -0.005 {20 21 22 23}] 0.025] code]
} -result {12 21}

test expected-1.6 {thresholds that fall with the code fail} -body {
    cosim::expected {21 0.02619 22 0.02494} 0.025
} -returnCodes error -result {threshold of code 22 does not rise above that of code 21}

test expected-2.1 {code 31 below the target is out of range at the top} -body {
    Round [cosim::expected {31 0.0194} 0.025]
} -result {code 31 flag 1 margin 5.600e-03}

test expected-2.2 {code 0 above the target is out of range at the bottom} -body {
    Round [cosim::expected {0 0.0351} 0.025]
} -result {code 0 flag 1 margin 1.010e-02}

test expected-2.3 {code 31 above the target is the last code in range} -body {
    dict get [cosim::expected {30 0.0245 31 0.0257} 0.025] flag
} -result 0

test expected-3.1 {a crossing without the code below it fails} -body {
    cosim::expected {22 0.02619 23 0.0274} 0.025
} -returnCodes error -result {no threshold at code 21, below the first code above the target}

test expected-3.2 {thresholds all below the target without code 31 fail} -body {
    cosim::expected {29 0.022 30 0.0235} 0.025
} -returnCodes error -result {no threshold above the target, and none at code 31}

test expected-3.3 {a garbled threshold fails} -body {
    cosim::expected {21 0.02494 22 nan} 0.025
} -returnCodes error -result {threshold of code 22 is not a number: "nan"}

test expected-3.4 {a code outside the range fails} -body {
    cosim::expected {32 0.03} 0.025
} -returnCodes error -result {code is not from 0 to 31: "32"}

test expected-3.5 {no thresholds fail} -body {
    cosim::expected {} 0.025
} -returnCodes error -result {no thresholds}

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
