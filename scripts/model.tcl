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
#   pair         g where ob crosses half the supply
#   buffer_trip  o at that g
#   buffer_gain  magnitude of dob/do there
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
    return [dict create trip $trip gain $gain pair $pair buffer_trip $buffer_trip buffer_gain $buffer_gain]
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

# Overdrive at g beyond the static transfer that the stages need at the
# carrier frequency, for a model whose main amplifier is a tanh around trip
# with the given gain and whose buffer switches at buffer_trip
#   crossing  amplitude at g at which ob first reached half the supply
#   rest      bias of g during that run
proc model::overdrive {crossing rest transfer vdd} {
    set half [expr {$vdd / 2.0}]
    set trip [dict get $transfer trip]
    set gain [dict get $transfer gain]
    set ratio [expr {1 - [dict get $transfer buffer_trip] / $half}]
    if {abs($ratio) >= 1} {
        error "buffer trip [dict get $transfer buffer_trip] lies outside the supply"
    }
    set static [expr {$trip + 0.5 * log((1 + $ratio) / (1 - $ratio)) * $half / $gain}]
    return [expr {$rest + $crossing - $static}]
}
