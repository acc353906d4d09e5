# Model extraction tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {body pass skip error} {*}$argv

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. scripts]
package require bucs::model

proc Near {tolerance expected actual} {
    set expected [concat {*}$expected]
    set actual [concat {*}$actual]
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach e $expected a $actual {
        if {![string is double -strict $a] || abs($a - $e) > $tolerance} {
            return 0
        }
    }
    return 1
}
customMatch microvolt {Near 1e-6}
customMatch tenth {Near 0.1}
customMatch nanosecond {Near 1e-9}

# Inverter pair with main gain 30 around 0.56 V and buffer gain 10 around 0.62 V, at 1.2 V
proc Pair {{step 0.05e-3}} {
    set g {}
    set o {}
    set ob {}
    for {set index 0} {$index <= 4000} {incr index} {
        set gate [expr {0.46 + $index * $step}]
        set out [expr {0.6 * (1 - tanh(($gate - 0.56) * 30 / 0.6))}]
        lappend g $gate
        lappend o $out
        lappend ob [expr {0.6 * (1 + tanh((0.62 - $out) * 10 / 0.6))}]
    }
    return [list $g $o $ob]
}

# transfer

puts "testing the static transfer"

test transfer-1.1 {a tanh pair reads its trips and gains} -body {
    lassign [Pair] g o ob
    set result [model::transfer $g $o $ob 1.2]
    list [dict get $result trip] [dict get $result pair] [dict get $result buffer_trip]
} -match microvolt -result {0.56 0.5593331 0.62}

test transfer-1.2 {the gains read 30 and 10} -body {
    lassign [Pair] g o ob
    set result [model::transfer $g $o $ob 1.2]
    list [dict get $result gain] [dict get $result buffer_gain]
} -match tenth -result {30 10}

test transfer-2.1 {a buffer output that never switches fails} -body {
    lassign [Pair] g o ob
    model::transfer $g $o [lrepeat [llength $ob] 0.1] 1.2
} -returnCodes error -result {the curve never crosses 0.6}

test transfer-2.2 {a garbled sample fails} -body {
    lassign [Pair] g o ob
    model::transfer $g [lreplace $o 5 5 nan] $ob 1.2
} -returnCodes error -match glob -result {value entry 5 is not a number*}

test transfer-2.3 {a missing supply fails} -body {
    lassign [Pair] g o ob
    model::transfer $g $o $ob ""
} -returnCodes error -result {supply is not a positive number: ""}

test transfer-2.4 {a flat curve through the level has no gain and fails} -body {
    set g {0.5 0.6 0.7}
    model::transfer $g {0.7 0.6 0.5} {0.5 0.6 0.7} 1.2
} -returnCodes error -match glob -result {no inverter gain*}

# line_fit

puts "testing the line fit"

test line-1.1 {rest distances of 1.02 mV a code read their step and mid value} -body {
    set codes {}
    set distances {}
    for {set code 0} {$code < 32} {incr code} {
        lappend codes $code
        lappend distances [expr {0.0124 + 0.00102 * ($code - 16)}]
    }
    lassign [model::line_fit $codes $distances] slope intercept
    list $slope [expr {$intercept + 16 * $slope}]
} -match microvolt -result {0.00102 0.0124}

test line-1.2 {a falling line reads a negative slope} -body {
    model::line_fit {0 1 2} {3 1 -1}
} -match microvolt -result {-2 3}

test line-2.1 {one point fails} -body {
    model::line_fit {16} {0.0124}
} -returnCodes error -result {a line needs two or more points with one value each}

test line-2.2 {a garbled value fails} -body {
    model::line_fit {0 1 2} {0.1 x 0.3}
} -returnCodes error -match glob -result {y entry 1 is not a number*}

test line-2.3 {points at one code fail} -body {
    model::line_fit {16 16} {0.1 0.2}
} -returnCodes error -result {all points share one x}

# rise_time_constant

puts "testing the release time constant"

proc Release {tau start} {
    set times {}
    set values {}
    for {set index 0} {$index <= 6000} {incr index} {
        set time [expr {$index * 1e-9}]
        lappend times $time
        lappend values [expr {$time < $start ? 0.02 : 1.2 - 1.18 * exp(-($time - $start) / $tau)}]
    }
    return [list $times $values]
}

test release-1.1 {a 0.3 us release from 1 us reads 0.3 us} -body {
    model::rise_time_constant {*}[Release 0.3e-6 1e-6] 1e-6
} -match nanosecond -result 0.3e-6

test release-1.2 {a 0.6 us release reads 0.6 us} -body {
    model::rise_time_constant {*}[Release 0.6e-6 1e-6] 1e-6
} -match nanosecond -result 0.6e-6

test release-2.1 {a falling curve fails} -body {
    lassign [Release 0.3e-6 1e-6] times values
    model::rise_time_constant $times [lreverse $values] 1e-6
} -returnCodes error -match glob -result {no rise after 1e-6*}

test release-2.2 {times and values of unequal length fail} -body {
    lassign [Release 0.3e-6 1e-6] times values
    model::rise_time_constant $times [lrange $values 1 end] 1e-6
} -returnCodes error -match glob -result {times and values differ in length*}

# overdrive

puts "testing the overdrive"

test overdrive-1.1 {a buffer at mid supply leaves the trip as the static point} -body {
    model::overdrive 0.025 0.545 {trip 0.56 gain 30 buffer_trip 0.6} 1.2
} -match microvolt -result 0.010

test overdrive-1.2 {a buffer trip above mid supply lowers the static point} -body {
    model::overdrive 0.025 0.545 {trip 0.56 gain 30 buffer_trip 0.62} 1.2
} -match microvolt -result 0.0106669

test overdrive-2.1 {a buffer trip outside the supply fails} -body {
    model::overdrive 0.025 0.545 {trip 0.56 gain 30 buffer_trip 1.3} 1.2
} -returnCodes error -match glob -result {buffer trip 1.3 lies outside the supply}

test overdrive-2.2 {a transfer without a gain fails} -body {
    model::overdrive 0.025 0.545 {trip 0.56 buffer_trip 0.62} 1.2
} -returnCodes error -match glob -result {*gain*}

cleanupTests
