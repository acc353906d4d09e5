# Model parameter extraction

package require Tcl 8.6
package require bucs::measure
package provide bucs::model 1.0

namespace eval model {}

# First crossing of a level along a swept axis, in either direction
proc model::level_at {axis values level} {
    set found [bucs::crossings $axis $values $level]
    if {[llength $found] == 0} {
        error "the curve never crosses $level"
    }
    return [lindex $found 0 0]
}

# Slope of a curve at a point, from the samples a span either side
proc model::slope_at {axis values point span} {
    set low [expr {$point - $span}]
    set high [expr {$point + $span}]
    return [expr {([bucs::Interpolate $axis $values $high] - [bucs::Interpolate $axis $values $low]) / (2.0 * $span)}]
}

# Static transfer of the main amplifier and buffer from a sweep of g
#   trip         g where o crosses half the supply
#   gain         magnitude of do/dg there
#   tail_low     slope dg/du of the straight tail where o is low (u above 0.5,
#                u = 1 - o / half), through the sweep at u = 0.75
#   tail_high    the same where o is high (u below -0.5), through u = -0.75
#   pair         g where ob crosses half the supply
#   buffer_trip  o at that g
#   buffer_gain  magnitude of dob/do there, and the buffer's tails as the main amplifier's
proc model::transfer {g o ob vdd} {
    if {![string is double -strict $vdd] || $vdd <= 0} {
        error "supply is not a positive number: \"$vdd\""
    }
    set half [expr {$vdd / 2.0}]
    set span 0.1e-3
    set trip [level_at $g $o $half]
    set gain [expr {abs([slope_at $g $o $trip $span])}]
    set pair [level_at $g $ob $half]
    set buffer_trip [bucs::Interpolate $g $o $pair]
    set buffer_gain [expr {abs([slope_at $g $ob $pair $span] / [slope_at $g $o $pair $span])}]
    if {$gain < 1 || $buffer_gain < 1} {
        error [format "no inverter gain in the sweep (main %.3g, buffer %.3g)" $gain $buffer_gain]
    }

    # Read the tails at a quarter of the swing from either rail
    set knee [expr {0.5 * log(3.0)}]
    set scale [expr {$half / $gain}]
    set tail_low [expr {([level_at $g $o [expr {0.25 * $half}]] - $trip - $scale * $knee) / 0.25}]
    set tail_high [expr {($trip - $scale * $knee - [level_at $g $o [expr {1.75 * $half}]]) / 0.25}]
    set scale [expr {$half / $buffer_gain}]
    set low_input [bucs::Interpolate $g $o [level_at $g $ob [expr {0.25 * $half}]]]
    set high_input [bucs::Interpolate $g $o [level_at $g $ob [expr {1.75 * $half}]]]
    set buffer_tail_low [expr {($low_input - $buffer_trip - $scale * $knee) / 0.25}]
    set buffer_tail_high [expr {($buffer_trip - $scale * $knee - $high_input) / 0.25}]
    foreach name {tail_low tail_high buffer_tail_low buffer_tail_high} {
        if {!([set $name] > 0)} {
            error [format "%s is %.3g: the transfer is steeper beyond the knee than at its trip" $name [set $name]]
        }
    }
    return [dict create trip $trip gain $gain tail_low $tail_low tail_high $tail_high \
        pair $pair buffer_trip $buffer_trip buffer_gain $buffer_gain \
        buffer_tail_low $buffer_tail_low buffer_tail_high $buffer_tail_high]
}

# Least-squares line through points, as {slope intercept}
proc model::line_fit {xs ys} {
    if {[llength $xs] != [llength $ys] || [llength $xs] < 2} {
        error "a line needs two or more points with one value each"
    }
    bucs::CheckNumbers x $xs
    bucs::CheckNumbers y $ys
    set count [llength $xs]
    set sx 0.0
    set sy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
    }
    set mx [expr {$sx / $count}]
    set my [expr {$sy / $count}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mx) ** 2}]
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
    }
    if {$sxx == 0} {
        error "all points share one x"
    }
    set slope [expr {$sxy / $sxx}]
    return [list $slope [expr {$my - $slope * $mx}]]
}

# Time constant of a first-order rise that starts at a given time, from the
# time it takes to cover 1 - 1/e of the way to its last value
proc model::rise_time_constant {times values start} {
    set first [bucs::Interpolate $times $values $start]
    set last [lindex $values end]
    if {!($last > $first)} {
        error "no rise after $start ($first to $last)"
    }
    set level [expr {$first + (1 - exp(-1)) * ($last - $first)}]
    return [expr {[bucs::first_crossing $times $values $level 1 $start] - $start}]
}

# Capacitances and transconductance of the core and buffer from two AC runs
# at one angular frequency, each value a {real imaginary} pair
#   driven_gate  with g driven and o held: currents of vsource (rfin), vgate, vo
#   driven_out   with o driven and g held: currents of vgate and vo, and v(ob)
# A current is the one that enters the source's positive terminal.
proc model::small_signal {omega driven_gate driven_out buffer_gain} {
    if {!([string is double -strict $omega] && $omega > 0)} {
        error "angular frequency is not a positive number: \"$omega\""
    }
    foreach {run names} [list driven_gate {vsource vgate vo} driven_out {vgate vo ob}] {
        foreach name $names {
            if {![dict exists [set $run] $name]} {
                error "$run has no $name"
            }
            set value [dict get [set $run] $name]
            if {[llength $value] != 2} {
                error "$run $name is not a {real imaginary} pair: \"$value\""
            }
            bucs::CheckNumbers "$run $name" $value
        }
    }
    lassign [dict get $driven_gate vsource] - rfin_im
    lassign [dict get $driven_gate vgate] - gate_im
    lassign [dict get $driven_gate vo] out_re out_im
    lassign [dict get $driven_out vgate] - feedback_im
    lassign [dict get $driven_out vo] - load_im
    lassign [dict get $driven_out ob] ob_re ob_im

    # Split the gate's load and the output's load
    set cfb [expr {$rfin_im / $omega}]
    set cgo [expr {$feedback_im / $omega}]
    set cg [expr {-$gate_im / $omega - $cfb - $cgo}]
    set co [expr {-$load_im / $omega - $cgo}]

    # The transconductance lags g: the part of vo's current in quadrature
    # beyond the feedback capacitance is gm times that delay
    set gm [expr {-$out_re}]
    set delay [expr {($out_im / $omega - $cgo) / $gm}]

    # Buffer as a single pole: -gain / (ob / o) = 1 + j omega tau
    set magnitude [expr {$ob_re ** 2 + $ob_im ** 2}]
    if {$magnitude == 0} {
        error "the buffer gives no output"
    }
    set buffer_time [expr {$buffer_gain * $ob_im / $magnitude / $omega}]

    set result [dict create cfb $cfb cg $cg cgo $cgo gm $gm gm_delay $delay co $co buffer_time $buffer_time]
    dict for {name value} $result {
        if {!($value > 0)} {
            error [format "%s reads %.3g, not a positive value" $name $value]
        }
    }
    return $result
}

# Source impedance at b, each a {real imaginary} pair: raid from the high
# frequency, rrail from the low one and crail from the middle one, for a
# resistor raid in series with rrail parallel to crail
proc model::rail {low middle omega high} {
    foreach name {low middle high} {
        if {[llength [set $name]] != 2} {
            error "$name impedance is not a {real imaginary} pair: \"[set $name]\""
        }
        bucs::CheckNumbers "$name impedance" [set $name]
    }
    set raid [lindex $high 0]
    set rrail [expr {[lindex $low 0] - $raid}]
    set excess [expr {[lindex $middle 0] - $raid}]
    if {!($raid > 0 && $excess > 0 && $rrail > $excess)} {
        error [format "impedances %.4g, %.4g and %.4g ohm do not fall with frequency" \
            [lindex $low 0] [lindex $middle 0] $raid]
    }
    set crail [expr {sqrt($rrail / $excess - 1) / ($omega * $rrail)}]
    return [dict create raid $raid rrail $rrail crail $crail]
}

# Release resistor and discharge law from the current that x draws from a
# source at the level, with ob swept from 0 (first sample) to the supply
#   rx     release resistor, from the current at ob = 0
#   kdis, vtdis  of kdis (ob - vtdis)^2, fitted from half the supply up
proc model::discharge {ob current vdd level} {
    bucs::CheckWave $ob $current
    if {[lindex $ob 0] != 0} {
        error "the sweep starts at ob = [lindex $ob 0], not 0"
    }
    set release [lindex $current 0]
    if {!($release > 0) || !($vdd > $level)} {
        error [format "no release current into x at %.3g V (%.3g A)" $level $release]
    }
    set levels {}
    set roots {}
    foreach gate $ob value $current {
        if {$gate < $vdd / 2.0} {
            continue
        }
        set pull [expr {$release - $value}]
        if {!($pull > 0)} {
            error [format "ob at %.3g V does not discharge x" $gate]
        }
        lappend levels $gate
        lappend roots [expr {sqrt($pull)}]
    }
    lassign [line_fit $levels $roots] slope intercept
    if {!($slope > 0)} {
        error "the discharge does not grow with ob"
    }
    return [dict create rx [expr {($vdd - $level) / $release}] kdis [expr {$slope ** 2}] \
        vtdis [expr {-$intercept / $slope}]]
}

# Voltage knee of a drive whose current grows as knee * sinh(distance / knee)
# rather than in proportion, from a DC sweep of its input through its trip:
# the slope within 10 mV of the trip against the mean current at span either
# side. A drive that grows no faster than linearly reads 10 V.
proc model::knee {input current trip span} {
    bucs::CheckWave $input $current
    set slope [slope_at $input $current $trip 10e-3]
    if {$slope == 0} {
        error "the drive's current does not move with its input"
    }
    set far [expr {0.5 * ([bucs::Interpolate $input $current [expr {$trip + $span}]] \
        - [bucs::Interpolate $input $current [expr {$trip - $span}]])}]
    set ratio [expr {$far / ($slope * $span)}]
    if {$ratio <= 1} {
        return 10.0
    }

    # Solve sinh(x) / x = ratio by bisection
    set low 0.0
    set high 20.0
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        if {sinh($middle) / $middle > $ratio} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return [expr {$span / (0.5 * ($low + $high))}]
}

# Threshold searches of the model bench

# Bracket of the model's own threshold search, at the pin in volts, and its
# halvings: 60 mV in eight halvings leaves 0.23 mV. The model's mid-code
# threshold read 21.0 to 45.6 mV at the locked corners of both bands in the
# model benches of the last clean-clone CI run, so the bracket holds it
# without a move. The 30 mV bracket from 15 mV that it replaces had to move
# up once at the slow corner at 915 MHz, which cost eight more trials.
namespace eval model {
    variable model_bracket {0.015 0.075}
    variable model_halvings 8
}

# Fail unless a search's input is a positive number
proc model::Positive {name value} {
    if {![string is double -strict $value] || $value <= 0} {
        error "$name is \"$value\", expected a positive number"
    }
}

# Bisect the model's threshold with a detector that takes the source
# amplitude, whose pin ratio is pin; returns the threshold at the pin
proc model::model_threshold {command pin} {
    variable model_bracket
    variable model_halvings
    Positive "pin ratio" $pin
    lassign $model_bracket low high
    return [expr {[bucs::bisect [expr {$low / $pin}] [expr {$high / $pin}] $model_halvings $command] * $pin}]
}

# Bisect the transistors' threshold around the model's with a detector
# that takes the source amplitude; returns the threshold at the pin. The
# 6 mV bracket centred on the model's threshold holds the transistors'
# threshold at every locked corner of both bands, which lay 0.2 to 2.4 mV
# from the model's in the model benches of the last clean-clone CI runs.
# Four halvings leave 0.375 mV, so the threshold reads within 0.19 mV: four
# trials, or five when all fall on one side. A fifth halving cost one more
# trial close to the threshold, which runs its whole length (about a minute
# at 433.92 MHz). A threshold outside moves the bracket by its width, at
# most twice.
proc model::transistor_threshold {command model_thr pin} {
    Positive threshold $model_thr
    Positive "pin ratio" $pin
    if {$model_thr <= 0.004} {
        error "threshold is [format %.6g $model_thr] V, too low for a 6 mV bracket above 1 mV"
    }
    set lo [expr {($model_thr - 0.003) / $pin}]
    set hi [expr {($model_thr + 0.003) / $pin}]
    return [expr {[bucs::bisect $lo $hi 4 $command 2] * $pin}]
}
