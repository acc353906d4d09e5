# Code steps around the trimmed code
lappend auto_path [file join [file dirname [info script]] .. scripts]
package require bucs::bench

namespace eval steps {
    # Codes either side of the trimmed one, and each code's bracket at the
    # rfin pin: 3.2 mV in five halvings leaves 0.1 mV
    variable reach 8
    variable width 0.0032
    variable halvings 5
}

# Bisect one code's threshold at the trim condition within a bracket at the
# rfin pin, and return it at the pin with where the bisection ended
proc steps::threshold {header sweep code lo hi} {
    variable halvings
    set vl [dict get $sweep points $code vl]
    set tag [format c%02d $code]
    set pin [dict get [bench::input_gain $header $code $vl $tag] pin]
    set found [expr {$pin * [bench::threshold $header $code $vl $tag [expr {$lo / $pin}] [expr {$hi / $pin}] $halvings]}]
    set end [bucs::bracket_end $lo $hi $halvings $found]
    if {$end ne "inside"} {
        puts [format "bench: code %d ended %s its bracket of %.3f to %.3f mV" $code \
            [dict get {low "at the low edge of" high "at the high edge of" below "below" above "above"} $end] \
            [expr {$lo * 1e3}] [expr {$hi * 1e3}]]
    }
    return [list $found $end]
}

bench::main {
    # Trim at 27 C and 1.2 V by the search's rule
    set trim [bench::trim]
    set code [dict get $trim code]
    set header [dict get $trim header]
    set sweep [dict get $trim sweep]
    set first [expr {max(0, $code - $steps::reach)}]
    set last [expr {min(31, $code + $steps::reach)}]

    # The walk left the 25 mV tone undetected at the trimmed code and
    # detected at the code below, so the chain starts there. Each further
    # code's bracket reaches one width beyond its neighbour's threshold,
    # because a higher code has a higher threshold.
    set thresholds [dict create]
    set edges 0
    for {set at $code} {$at <= $last} {incr at} {
        set lo [expr {$at == $code ? $bench::target : [dict get $thresholds [expr {$at - 1}]]}]
        lassign [steps::threshold $header $sweep $at $lo [expr {$lo + $steps::width}]] found end
        dict set thresholds $at $found
        incr edges [expr {$end ne "inside"}]
    }
    for {set at [expr {$code - 1}]} {$at >= $first} {incr at -1} {
        set hi [expr {$at == $code - 1 ? $bench::target : [dict get $thresholds [expr {$at + 1}]]}]
        lassign [steps::threshold $header $sweep $at [expr {$hi - $steps::width}] $hi] found end
        dict set thresholds $at $found
        incr edges [expr {$end ne "inside"}]
    }

    # Print each code's threshold and the steps between them
    set ordered {}
    for {set at $first} {$at <= $last} {incr at} {
        set threshold [expr {[dict get $thresholds $at] * 1e3}]
        bench::figure [format thr_c%02d_mv $at] $threshold
        lappend ordered $threshold
    }
    set steps [bucs::code_steps $ordered]
    bench::figure step_max_mv [dict get $steps step_max]
    bench::figure step_min_mv [dict get $steps step_min]
    bench::figure span_mv [dict get $steps span]
    bench::figure nonmonotonic [dict get $steps nonmonotonic]
    bench::figure edge_ends $edges
}
