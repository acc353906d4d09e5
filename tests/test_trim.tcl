# Trim bench plumbing tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {body pass skip error} {*}$argv

set here [file dirname [file normalize [info script]]]
if {![info exists ::env(PDK_ROOT)]} {set ::env(PDK_ROOT) /nonexistent}
lappend auto_path [file join $here .. scripts]
package require bucs::bench
set cases [file join $here cases]
set work [makeDirectory trim]

proc Near {tolerance expected actual} {
    set expected [concat {*}$expected]
    set actual [concat {*}$actual]
    if {[llength $expected] != [llength $actual]} {return 0}
    foreach e $expected a $actual {
        if {![string is double -strict $a] || abs($a - $e) > $tolerance} {return 0}
    }
    return 1
}
customMatch micro {Near 1e-6}
customMatch nanosecond {Near 0.002}

# A detector with its threshold at thr that counts its trials
proc Detector {thr amplitude} {
    incr ::asked
    lappend ::tried $amplitude
    return [expr {$amplitude >= $thr ? 1 : 0}]
}

# final_bracket

test bracket-1.1 {the bracket is the highest miss and the lowest hit} -body {
    bench::final_bracket {0.025 0 0.027 1 0.026 1 0.0255 0}
} -result {0.0255 0.026}

test bracket-1.2 {the order of the answers does not matter} -body {
    bench::final_bracket {0.026 1 0.0255 0 0.027 1 0.025 0}
} -result {0.0255 0.026}

test bracket-2.1 {a hit below a miss fails} -body {
    bench::final_bracket {0.025 1 0.026 0 0.027 1}
} -returnCodes error -result {detected at 0.025 but not at 0.026 above it}

test bracket-2.2 {answers with no miss fail} -body {
    bench::final_bracket {0.026 1 0.027 1}
} -returnCodes error -result {no amplitude was left undetected}

test bracket-2.3 {answers with no hit fail} -body {
    bench::final_bracket {0.026 0 0.025 0}
} -returnCodes error -result {no amplitude was detected}

test bracket-2.4 {an answer other than 0 or 1 fails} -body {
    bench::final_bracket {0.025 0 0.026 yes}
} -returnCodes error -result {answer at 0.026 is "yes", expected 0 or 1}

test bracket-2.5 {an amplitude that is not a number fails} -body {
    bench::final_bracket {0.025 0 high 1}
} -returnCodes error -result {amplitude is not a number: "high"}

test bracket-2.6 {an amplitude of NaN fails} -body {
    bench::final_bracket {0.025 0 NaN 1}
} -returnCodes error -result {amplitude is not a number: "NaN"}

test bracket-2.7 {an odd list fails} -body {
    bench::final_bracket {0.025 0 0.026}
} -returnCodes error -match glob -result {answers are not a list*}

test bracket-2.8 {no answers fail} -body {
    bench::final_bracket {}
} -returnCodes error -result {no amplitude was left undetected}

# bracket_search

test search-1.1 {two halvings of 25 to 27 around 25.9 end on 25.5 to 26} -setup {
    set ::asked 0
} -body {
    set result [bench::bracket_search 25.0 27.0 2 {} {Detector 25.9}]
    list [dict get $result thr] [dict get $result lo] [dict get $result hi] $::asked
} -match micro -result {25.75 25.5 26.0 2}

test search-1.2 {a known miss at the low end is not tried again} -setup {
    set ::asked 0
    set ::tried {}
} -body {
    set result [bench::bracket_search 25.0 27.0 2 {25.0 0} {Detector 25.1}]
    list [dict get $result thr] [dict get $result lo] [dict get $result hi] $::asked $::tried
} -match micro -result {25.25 25.0 25.5 2 {26.0 25.5}}

test search-1.3 {without the known answer the low end costs a trial} -setup {
    set ::asked 0
} -body {
    set result [bench::bracket_search 25.0 27.0 2 {} {Detector 25.1}]
    list [dict get $result thr] $::asked
} -match micro -result {25.25 3}

test search-1.4 {a threshold above the bracket moves it and keeps the width} -setup {
    set ::asked 0
} -body {
    set result [bench::bracket_search 25.0 27.0 2 {25.0 0} {Detector 27.6}]
    list [dict get $result thr] [dict get $result lo] [dict get $result hi]
} -match micro -result {27.75 27.5 28.0}

test search-1.5 {four halvings of 23 to 31 end 0.5 wide} -body {
    set result [bench::bracket_search 23.0 31.0 4 {} {Detector 29.3}]
    list [dict get $result thr] [dict get $result lo] [dict get $result hi]
} -match micro -result {29.25 29.0 29.5}

test search-1.6 {a bracket moved wholly above the ceiling reads its middle and is marked} -setup {
    set ::asked 0
} -body {
    set result [bench::bracket_search 23.0 27.0 3 {} {Detector 40.0} 31.0]
    list [dict get $result thr] [dict get $result lo] [dict get $result hi] [dict get $result above] $::asked
} -match micro -result {33.0 31.0 35.0 1 8}

test search-1.7 {a threshold just above the ceiling in a bracket that starts below it is bisected} -body {
    set result [bench::bracket_search 26.0 30.0 3 {} {Detector 31.1} 31.0]
    list [dict get $result thr] [dict get $result lo] [dict get $result hi] [dict get $result above]
} -match micro -result {31.25 31.0 31.5 0}

test search-1.8 {a search below the ceiling is not marked} -body {
    dict get [bench::bracket_search 25.0 27.0 2 {} {Detector 25.9} 31.0] above
} -result 0

test search-2.1 {a known answer that contradicts the trials fails} -body {
    bench::bracket_search 25.0 27.0 2 {26.5 0} {Detector 25.9}
} -returnCodes error -result {detected at 26 but not at 26.5 above it}

test search-2.2 {a detector that answers neither 0 nor 1 fails} -body {
    bench::bracket_search 25.0 27.0 2 {} {apply {{amplitude} {return maybe}}}
} -returnCodes error -match glob -result {*returned "maybe"*}

# corner_setup, with the runs replaced by stand-ins that count their calls

proc StandinHeader {} {return $::cornerHeader}
proc StandinRails {code tag} {
    lappend ::runs rails_$code
    return {vl 0.5 vh 0.503}
}
proc StandinGain {header code vl tag} {
    lappend ::runs gain_${code}_$vl
    return {pin 0.8 gate 0.82}
}
set sweep {points {15 {vl 0.51 vh 0.513 vm 0.6} 16 {vl 0.52 vh 0.523 vm 0.6}}}
set trimHeader ".temp 27\n.param vdd=1.2"
rename bench::header RealHeader
rename bench::corner_rails RealRails
rename bench::input_gain RealGain
rename StandinHeader bench::header
rename StandinRails bench::corner_rails
rename StandinGain bench::input_gain

test setup-1.1 {the mid code at the trim condition reuses the sweep and the trim's gain} -setup {
    set ::runs {}
    set ::cornerHeader $trimHeader
} -body {
    set setup [bench::corner_setup [dict create code 16 header $trimHeader sweep $sweep pin 0.9] corner]
    list [dict get $setup vl] [dict get $setup vh] [dict get $setup pin] $::runs
} -result {0.52 0.523 0.9 {}}

test setup-1.2 {another code at the trim condition runs its own gain from the sweep's vl} -setup {
    set ::runs {}
    set ::cornerHeader $trimHeader
} -body {
    set setup [bench::corner_setup [dict create code 15 header $trimHeader sweep $sweep pin 0.9] corner]
    list [dict get $setup vl] [dict get $setup vh] [dict get $setup pin] $::runs
} -result {0.51 0.513 0.8 gain_15_0.51}

test setup-1.3 {another corner runs its own rails and gain, even at the mid code} -setup {
    set ::runs {}
    set ::cornerHeader ".temp -20\n.param vdd=1.08"
} -body {
    set setup [bench::corner_setup [dict create code 16 header $trimHeader sweep $sweep pin 0.9] corner]
    list [dict get $setup vl] [dict get $setup vh] [dict get $setup pin] $::runs
} -result {0.5 0.503 0.8 {rails_16 gain_16_0.5}}

test setup-2.1 {a trim result without its sweep fails} -setup {
    set ::cornerHeader $trimHeader
} -body {
    bench::corner_setup [dict create code 16 header $trimHeader pin 0.9] corner
} -returnCodes error -match glob -result {*sweep*}

rename bench::header {}
rename bench::corner_rails {}
rename bench::input_gain {}
rename RealHeader bench::header
rename RealRails bench::corner_rails
rename RealGain bench::input_gain

# latches, on a stand-in whose outputs and bias head for set levels

set file [open [file join $work .spiceinit] w]
puts $file "set ng_nomodcheck"
close $file
set ::env(SPICE_USERINIT_DIR) $work
set ::env(SIGNOFF_DIR) $work
rename bench::netlist RealNetlist
proc bench::netlist {} {
    return ".include \"[file join $::cases latch_top.spice]\"\n.include \"[file join $::cases standin_cells.spice]\""
}

# Return latched and the time in us at which the run ended, the latter
# matched to 2 ns
proc Latch {tag g_final g_tau cd_final cd_tau} {
    set header ".temp 27\n.param vdd=1.2\n.param band=0\n.param g_final=$g_final g_tau=$g_tau cd_final=$cd_final cd_tau=$cd_tau"
    set latched [bench::latches $header 16 0.5 0.503 $tag]
    set file [open [file join $::work release_$tag.log]]
    set figures [bucs::parse_figures [read $file]]
    close $file
    return [list $latched [expr {[dict get $figures end_time] * 1e6}]]
}

# cd falls below 0.12 V at 100 ns ln 10, and g comes within 1 mV of vl at
# 300 ns ln 3, after which the run stops
test latch-1.1 {a die that returns to rest reads 0 and stops early} -body {
    Latch rest 0.5 300n 0 100n
} -match nanosecond -result [list 0 [expr {0.3 * log(3)}]]

test latch-1.2 {cd held high reads 1 and runs the full 2 us} -body {
    Latch cd_high 0.5 300n 1.2 100n
} -match nanosecond -result {1 2.0}

test latch-1.3 {g 8 mV above vl reads 1} -body {
    Latch g_above 0.508 300n 0 100n
} -match nanosecond -result {1 2.0}

test latch-1.4 {g 8 mV below vl reads 1} -body {
    Latch g_below 0.492 300n 0 100n
} -match nanosecond -result {1 2.0}

test latch-1.5 {g 4 mV from vl is inside the figure's 5 mV but never stops the run} -body {
    Latch g_near 0.504 300n 0 100n
} -match nanosecond -result {0 2.0}

test latch-2.1 {a run that does not start detected fails} -body {
    Latch no_start 0.5 300n 0 1n
} -returnCodes error -result {release_no_start: the run did not start in the detected state}

rename bench::netlist {}
rename RealNetlist bench::netlist

cleanupTests
