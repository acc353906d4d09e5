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

# Values within a relative tolerance of the expected ones
proc Relative {tolerance expected actual} {
    set expected [concat {*}$expected]
    set actual [concat {*}$actual]
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach e $expected a $actual {
        if {![string is double -strict $a] || abs($a - $e) > $tolerance * abs($e)} {
            return 0
        }
    }
    return 1
}
customMatch percent {Relative 1e-2}
customMatch part {Relative 1e-6}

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

test transfer-1.3 {a tanh pair reads the atanh tails of its gains} -body {
    lassign [Pair] g o ob
    set result [model::transfer $g $o $ob 1.2]
    list [dict get $result tail_low] [dict get $result tail_high] \
        [dict get $result buffer_tail_low] [dict get $result buffer_tail_high]
} -match percent -result {0.0338918 0.0338918 0.101675 0.101675}

# Main amplifier with one gain above its trip and another below, so its tails differ
proc Lopsided {above below} {
    set g {}
    set o {}
    set ob {}
    for {set index 0} {$index <= 4000} {incr index} {
        set gate [expr {0.46 + $index * 0.05e-3}]
        set gain [expr {$gate > 0.56 ? $above : $below}]
        set out [expr {0.6 * (1 - tanh(($gate - 0.56) * $gain / 0.6))}]
        lappend g $gate
        lappend o $out
        lappend ob [expr {0.6 * (1 + tanh((0.62 - $out) * 10 / 0.6))}]
    }
    return [list $g $o $ob]
}

test transfer-1.4 {the steeper side below o's mid level reads the smaller low tail} -body {
    lassign [Lopsided 30 20] g o ob
    set result [model::transfer $g $o $ob 1.2]
    list [dict get $result gain] [dict get $result tail_low] [dict get $result tail_high]
} -match percent -result {25 0.025103 0.064024}

test transfer-1.5 {the gains swapped, the steeper side reads the smaller high tail} -body {
    lassign [Lopsided 20 30] g o ob
    set result [model::transfer $g $o $ob 1.2]
    list [dict get $result tail_low] [dict get $result tail_high]
} -match percent -result {0.064024 0.025103}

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

# small_signal

puts "testing the split of the loads at the carrier"

# AC currents of a core with the given values, as the bench's two runs print them
proc Carrier {{cgo 20e-15} {delay 25e-12}} {
    set omega [expr {2 * acos(-1) * 433.92e6}]
    set cfb 2e-12
    set cg 0.2e-12
    set gm 2e-3
    set co 30e-15
    set gain 17
    set tau 0.5e-9
    set wt [expr {$omega * $tau}]
    set driven_gate [dict create \
        vsource [list 0 [expr {$omega * $cfb}]] \
        vgate [list -3e-5 [expr {-$omega * ($cfb + $cg + $cgo)}]] \
        vo [list [expr {-$gm}] [expr {$omega * ($cgo + $gm * $delay)}]]]
    set driven_out [dict create \
        vgate [list 0 [expr {$omega * $cgo}]] \
        vo [list -1e-4 [expr {-$omega * ($co + $cgo)}]] \
        ob [list [expr {-$gain / (1 + $wt ** 2)}] [expr {$gain * $wt / (1 + $wt ** 2)}]]]
    return [list $omega $driven_gate $driven_out $gain]
}

test carrier-1.1 {known loads and delays read back} -body {
    set result [model::small_signal {*}[Carrier]]
    lmap name {cfb cg cgo gm gm_delay co buffer_time} {dict get $result $name}
} -match part -result {2e-12 0.2e-12 20e-15 2e-3 25e-12 30e-15 0.5e-9}

test carrier-1.2 {a larger feedback capacitance moves into cgo, out of cg and co} -body {
    set result [model::small_signal {*}[Carrier 40e-15]]
    lmap name {cg cgo co gm_delay} {dict get $result $name}
} -match part -result {0.2e-12 40e-15 30e-15 25e-12}

test carrier-2.1 {an output current that leads g fails} -body {
    model::small_signal {*}[Carrier 20e-15 -5e-12]
} -returnCodes error -match glob -result {gm_delay reads -5e-12, not a positive value}

test carrier-2.2 {a missing current fails} -body {
    lassign [Carrier] omega driven_gate driven_out gain
    model::small_signal $omega [dict remove $driven_gate vsource] $driven_out $gain
} -returnCodes error -result {driven_gate has no vsource}

test carrier-2.3 {a garbled current fails} -body {
    lassign [Carrier] omega driven_gate driven_out gain
    model::small_signal $omega $driven_gate [dict replace $driven_out ob {-5 nan}] $gain
} -returnCodes error -match glob -result {driven_out ob entry 1 is not a number*}

test carrier-2.4 {a current with one part fails} -body {
    lassign [Carrier] omega driven_gate driven_out gain
    model::small_signal $omega [dict replace $driven_gate vo -2e-3] $driven_out $gain
} -returnCodes error -match glob -result {driven_gate vo is not a {real imaginary} pair*}

test carrier-2.5 {a missing frequency fails} -body {
    lassign [Carrier] omega driven_gate driven_out gain
    model::small_signal "" $driven_gate $driven_out $gain
} -returnCodes error -match glob -result {angular frequency is not a positive number*}

# rail

puts "testing the rails' source"

# Impedance of raid in series with rrail parallel to crail
proc Rail {frequency {raid 5e3} {rrail 65e3} {crail 5e-12}} {
    set x [expr {2 * acos(-1) * $frequency * $rrail * $crail}]
    return [list [expr {$raid + $rrail / (1 + $x ** 2)}] [expr {-$rrail * $x / (1 + $x ** 2)}]]
}

test rail-1.1 {a 5 kohm switch before 65 kohm and 5 pF reads back} -body {
    set result [model::rail [Rail 1e4] [Rail 1e6] [expr {2 * acos(-1) * 1e6}] [Rail 1e8]]
    lmap name {raid rrail crail} {dict get $result $name}
} -match percent -result {5e3 65e3 5e-12}

test rail-1.2 {2 pF reads 2 pF} -body {
    set result [model::rail [Rail 1e4 5e3 65e3 2e-12] [Rail 1e6 5e3 65e3 2e-12] \
        [expr {2 * acos(-1) * 1e6}] [Rail 1e8 5e3 65e3 2e-12]]
    dict get $result crail
} -match percent -result 2e-12

test rail-2.1 {impedances in the wrong order fail} -body {
    model::rail [Rail 1e8] [Rail 1e6] [expr {2 * acos(-1) * 1e6}] [Rail 1e4]
} -returnCodes error -match glob -result {impedances * do not fall with frequency}

test rail-2.2 {a garbled impedance fails} -body {
    model::rail {x 0} [Rail 1e6] [expr {2 * acos(-1) * 1e6}] [Rail 1e8]
} -returnCodes error -match glob -result {low impedance entry 0 is not a number*}

test rail-2.3 {a missing impedance fails} -body {
    model::rail [Rail 1e4] {} [expr {2 * acos(-1) * 1e6}] [Rail 1e8]
} -returnCodes error -match glob -result {middle impedance is not a {real imaginary} pair*}

# discharge

puts "testing the discharge law"

# Current from x into a source at 0.7 V: 1.5 uA of release less k (ob - vt)^2
proc Discharge {{k 4e-4} {vt 0.4}} {
    set ob {}
    set current {}
    for {set index 0} {$index <= 120} {incr index} {
        set gate [expr {$index * 0.01}]
        lappend ob $gate
        lappend current [expr {1.5e-6 - ($gate > $vt ? $k * ($gate - $vt) ** 2 : 0)}]
    }
    return [list $ob $current]
}

test discharge-1.1 {a square law reads its factor, threshold and release resistor} -body {
    set result [model::discharge {*}[Discharge] 1.2 0.7]
    lmap name {kdis vtdis rx} {dict get $result $name}
} -match part -result {4e-4 0.4 333333.33}

test discharge-1.2 {twice the factor and a higher threshold read back} -body {
    set result [model::discharge {*}[Discharge 8e-4 0.45] 1.2 0.7]
    lmap name {kdis vtdis} {dict get $result $name}
} -match part -result {8e-4 0.45}

test discharge-2.1 {a sweep that does not start at 0 fails} -body {
    lassign [Discharge] ob current
    model::discharge [lrange $ob 1 end] [lrange $current 1 end] 1.2 0.7
} -returnCodes error -result {the sweep starts at ob = 0.01, not 0}

test discharge-2.2 {no release current fails} -body {
    lassign [Discharge] ob current
    model::discharge $ob [lmap value $current {expr {$value - 2e-6}}] 1.2 0.7
} -returnCodes error -match glob -result {no release current into x*}

test discharge-2.3 {a current of the wrong sign fails} -body {
    lassign [Discharge] ob current
    model::discharge $ob [lmap value $current {expr {3e-6 - $value}}] 1.2 0.7
} -returnCodes error -match glob -result {*does not discharge x}

test discharge-2.4 {a garbled current fails} -body {
    lassign [Discharge] ob current
    model::discharge $ob [lreplace $current 80 80 nan] 1.2 0.7
} -returnCodes error -match glob -result {value entry 80 is not a number*}

test discharge-2.5 {a short current list fails} -body {
    lassign [Discharge] ob current
    model::discharge $ob [lrange $current 0 end-1] 1.2 0.7
} -returnCodes error -match glob -result {times and values differ in length*}

# knee

puts "testing the buffer's knee"

# Current of a drive around a trip of 0.55 V, as a sinh with the given knee
# or in proportion to the distance when the knee is empty
proc Drive {knee {scale 1.0}} {
    set input {}
    set current {}
    for {set index 0} {$index <= 150} {incr index} {
        set level [expr {0.40 + $index * 0.002}]
        set distance [expr {$level - 0.55}]
        lappend input $level
        lappend current [expr {$knee eq "" ? 1e-4 * $distance : 1e-4 * $knee * sinh($distance / $knee) * $scale}]
    }
    return [list $input $current]
}

test knee-1.1 {a sinh drive with a 0.1 V knee reads 0.1 V} -body {
    model::knee {*}[Drive 0.1] 0.55 0.12
} -match percent -result 0.1

test knee-1.2 {a 0.05 V knee reads 0.05 V, whatever the current's sign} -body {
    list [model::knee {*}[Drive 0.05] 0.55 0.12] [model::knee {*}[Drive 0.05 -1.0] 0.55 0.12]
} -match percent -result {0.05 0.05}

test knee-1.3 {a drive in proportion reads 10 V} -body {
    model::knee {*}[Drive ""] 0.55 0.12
} -result 10.0

test knee-2.1 {a flat current fails} -body {
    lassign [Drive 0.1] input current
    model::knee $input [lrepeat [llength $input] 1e-6] 0.55 0.12
} -returnCodes error -result {the drive's current does not move with its input}

test knee-2.2 {a garbled current fails} -body {
    lassign [Drive 0.1] input current
    model::knee $input [lreplace $current 3 3 x] 0.55 0.12
} -returnCodes error -match glob -result {value entry 3 is not a number*}

test knee-2.3 {a span beyond the sweep fails} -body {
    model::knee {*}[Drive 0.1] 0.55 0.3
} -returnCodes error -match glob -result {time 0.85* lies outside the data*}

# Threshold searches: a stand-in detector with a known threshold at the pin,
# driven by the source amplitude through a pin ratio, counting its trials

proc Detector {threshold pin amplitude} {
    incr ::trials
    return [expr {$amplitude * $pin >= $threshold}]
}

# Memoised as the bench's transistor detector is, so a trial is counted once
proc Remembered {threshold pin amplitude} {
    set key [format %.9g $amplitude]
    if {![dict exists $::remembered $key]} {
        dict set ::remembered $key [Detector $threshold $pin $amplitude]
    }
    return [dict get $::remembered $key]
}

proc Search {threshold model_thr {pin 0.5}} {
    set ::trials 0
    set ::remembered {}
    set found [model::transistor_threshold [list Remembered $threshold $pin] $model_thr $pin]
    return [list $found $::trials]
}

# Whether a search read the threshold within a tolerance, and its trials
proc Reads {tolerance threshold model_thr} {
    lassign [Search $threshold $model_thr] found trials
    return [list [expr {abs($found - $threshold) < $tolerance}] $trials]
}

proc ModelReads {threshold pin} {
    set ::trials 0
    set found [model::model_threshold [list Detector $threshold $pin] $pin]
    return [list [expr {abs($found - $threshold) < 0.235e-3}] $::trials]
}

puts "testing the threshold searches"

test search-1.1 {a model threshold of 24.3 mV reads within the 0.23 mV resolution} -body {
    ModelReads 0.0243 0.5
} -result {1 8}

test search-1.2 {a model threshold of 45.6 mV is held without a move} -body {
    ModelReads 0.0456 0.5
} -result {1 8}

test search-1.3 {a pin ratio of 0.25 reads the same threshold at the pin} -body {
    lindex [ModelReads 0.0243 0.25] 0
} -result 1

test search-2.1 {a threshold 0.6 mV above the model's reads within 0.19 mV in four trials} -body {
    Reads 0.19e-3 0.0249 0.0243
} -result {1 4}

test search-2.2 {a threshold 2.3 mV below the model's reads within 0.19 mV in four trials} -body {
    Reads 0.19e-3 0.0238 0.0261
} -result {1 4}

test search-2.3 {the same offsets in both orders read opposite sides of the model's threshold} -body {
    lassign [Search 0.0300 0.0277] above
    lassign [Search 0.0254 0.0277] below
    list [expr {$above > 0.0277}] [expr {$below < 0.0277}]
} -result {1 1}

test search-2.4 {a threshold 5 mV above the model's reads within 0.19 mV after one move} -body {
    lindex [Reads 0.19e-3 0.0293 0.0243] 0
} -result 1

test search-3.1 {a threshold over 15 mV above the model's fails} -body {
    Search 0.0400 0.0243
} -returnCodes error -match glob -result {no threshold within 2 moves*}

test search-3.5 {a model threshold too low for the bracket fails} -body {
    Search 0.0010 0.0035
} -returnCodes error -result {threshold is 0.0035 V, too low for a 6 mV bracket above 1 mV}

test search-3.2 {a detector that answers neither 0 nor 1 fails} -body {
    model::transistor_threshold {apply {{amplitude} {return maybe}}} 0.0243 0.5
} -returnCodes error -match glob -result {detector returned "maybe"*}

test search-3.3 {a garbled model threshold fails} -body {
    model::transistor_threshold [list Detector 0.0243 0.5] x 0.5
} -returnCodes error -result {threshold is "x", expected a positive number}

test search-3.4 {a missing pin ratio fails} -body {
    model::model_threshold [list Detector 0.0243 0.5] ""
} -returnCodes error -result {pin ratio is "", expected a positive number}

cleanupTests
