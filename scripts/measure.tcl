# Bench measurements

package require Tcl 8.6
package provide bucs::measure 1.0

namespace eval bucs {
    namespace export read_wrdata parse_figures crossings count_toggles \
        first_crossing bisect ramp_threshold sample_levels bit_errors \
        worst stats elapsed_seconds pulse_edges walk_code range_after

    # Decimal numbers only, as ngspice prints them. Tcl itself would also take
    # hex, Inf and NaN, and would read an integer with a leading zero as octal.
    variable number {[-+]?(?:(?:[0-9]+\.[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?|[0-9]+[eE][-+]?[0-9]+|0|[1-9][0-9]*)}
}

# Helpers

proc bucs::IsNumber {text} {
    variable number
    return [regexp "^$number\$" $text]
}

proc bucs::CheckNumbers {what values} {
    set index 0
    foreach value $values {
        if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
            error "$what entry $index is not a number: \"$value\""
        }
        incr index
    }
}

proc bucs::CheckWave {times values} {
    if {[llength $times] != [llength $values]} {
        error "times and values differ in length\
            ([llength $times] against [llength $values])"
    }
    if {[llength $times] < 2} {
        error "a waveform needs at least two points, got [llength $times]"
    }
    CheckNumbers time $times
    CheckNumbers value $values

    set index 0
    set previous ""
    foreach time $times {
        if {$index > 0 && $time <= $previous} {
            error "time does not increase at point $index ($previous, then $time)"
        }
        set previous $time
        incr index
    }
}

proc bucs::Interpolate {times values time} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$time < [lindex $times $low] || $time > [lindex $times $high]} {
        error "time $time lies outside the data\
            \[[lindex $times $low], [lindex $times $high]\]"
    }

    # Binary search for the enclosing segment
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }

    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / double($t1 - $t0)}]
}

# Files and logs

proc bucs::read_wrdata {path} {
    variable number
    if {![file isfile $path]} {
        error "no wrdata file at $path"
    }
    set channel [open $path r]
    try {
        set text [read $channel]
    } finally {
        close $channel
    }

    set names {}
    set rows 0
    set lineNumber 0
    foreach line [split $text \n] {
        incr lineNumber
        if {[string is space $line]} {
            continue
        }

        # Header of vector names
        if {[llength $names] == 0} {
            set fields [regexp -all -inline {\S+} $line]
            foreach field $fields {
                if {[IsNumber $field]} {
                    error "$path:$lineNumber: no header of vector names"
                }
            }
            if {[llength [lsort -unique $fields]] != [llength $fields]} {
                error "$path:$lineNumber: repeated vector name in \"$fields\""
            }
            set names $fields
            set columns {}
            for {set column 0} {$column < [llength $names]} {incr column} {
                lappend columns $column
            }
            set others [string repeat "\\s+$number" [expr {[llength $names] - 1}]]
            set rowPattern "^\\s*$number$others\\s*\$"
            continue
        }

        # Data row, checked whole and then taken apart as a list
        if {![regexp $rowPattern $line]} {
            set fields [regexp -all -inline {\S+} $line]
            if {[llength $fields] != [llength $names]} {
                error "$path:$lineNumber: [llength $fields] fields,\
                    the header names [llength $names]"
            }
            foreach field $fields {
                if {![IsNumber $field]} {
                    error "$path:$lineNumber: \"$field\" is not a number"
                }
            }
        }
        foreach value $line column $columns {
            lappend data($column) $value
        }
        incr rows
    }

    if {[llength $names] == 0} {
        error "$path: no header of vector names"
    }
    if {$rows == 0} {
        error "$path: no data rows"
    }

    set result [dict create]
    set column 0
    foreach name $names {
        dict set result $name $data($column)
        incr column
    }
    return $result
}

proc bucs::parse_figures {text} {
    variable number

    # Take the value ahead of ngspice's meas extras (at=, from=, to=, targ=, trig=)
    set valuePattern "^($number)(?:\\s+\[A-Za-z_\]+=\\s*$number)*\$"

    set figures [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z0-9_.]+)\s*=(.*)$} $line -> name value]} {
            continue
        }
        set value [string trim $value]
        if {![regexp $valuePattern $value -> field]} {
            error "figure $name is not a number: \"$value\""
        }
        dict set figures $name $field
    }
    return $figures
}

# Run time that ngspice reports with 'rusage totalcputime' (it labels it
# elapsed), the last one where there are several
proc bucs::elapsed_seconds {text} {
    variable number
    set found [regexp -all -inline -line "^Total elapsed time \\(seconds\\) = (\\S*)" $text]
    if {[llength $found] == 0} {
        error "no elapsed time in the log"
    }
    set value [lindex $found end]
    if {![regexp "^$number\$" $value]} {
        error "elapsed time is not a number: \"$value\""
    }
    return $value
}

# Edges

proc bucs::crossings {times values level {hyst 0}} {
    CheckWave $times $values
    if {![string is double -strict $level]} {
        error "level is not a number: \"$level\""
    }
    if {![string is double -strict $hyst] || $hyst < 0} {
        error "hysteresis must be a number of at least 0, got \"$hyst\""
    }
    set upper [expr {$level + $hyst / 2.0}]
    set lower [expr {$level - $hyst / 2.0}]

    # Start on the side of the first sample, undecided if it sits on level
    set previousTime [lindex $times 0]
    set previousValue [lindex $values 0]
    if {$previousValue < $level} {
        set state -1
    } elseif {$previousValue > $level} {
        set state 1
    } else {
        set state 0
    }

    # The candidate is the latest pass through level towards the far band
    # edge. It is reported once that edge is passed, so ringing inside the
    # band moves the candidate but adds no crossing.
    set result {}
    set candidate ""
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$state < 0} {
            if {$previousValue < $level && $value >= $level} {
                set candidate [expr {$previousTime + ($level - $previousValue)
                    * ($time - $previousTime) / double($value - $previousValue)}]
            }
            if {$value > $upper} {
                lappend result [list $candidate 1]
                set state 1
            }
        } elseif {$state > 0} {
            if {$previousValue > $level && $value <= $level} {
                set candidate [expr {$previousTime + ($level - $previousValue)
                    * ($time - $previousTime) / double($value - $previousValue)}]
            }
            if {$value < $lower} {
                lappend result [list $candidate -1]
                set state -1
            }
        } elseif {$value > $upper} {
            set state 1
        } elseif {$value < $lower} {
            set state -1
        }
        set previousTime $time
        set previousValue $value
    }
    return $result
}

proc bucs::count_toggles {times values level hyst from to} {
    if {!($from <= $to)} {
        error "empty window \[$from, $to\]"
    }
    set count 0
    foreach crossing [crossings $times $values $level $hyst] {
        set time [lindex $crossing 0]
        if {$time >= $from && $time <= $to} {
            incr count
        }
    }
    return $count
}

proc bucs::first_crossing {times values level direction from} {
    if {![string is integer -strict $direction] || abs($direction) != 1} {
        error "direction must be +1 or -1, got \"$direction\""
    }
    foreach crossing [crossings $times $values $level] {
        lassign $crossing time sense
        if {$sense == $direction && $time >= $from} {
            return $time
        }
    }
    error "no crossing of $level in direction $direction at or after $from"
}

# Amplitude of a ramp from a0 at t0 when the output first rises past level.
# A rise sooner than least after t0 is an error, because the detector's own
# delay would then be read as the threshold.
proc bucs::ramp_threshold {times values level t0 a0 rate {least 0}} {
    set time [first_crossing $times $values $level 1 $t0]
    if {$time - $t0 < $least} {
        error [format "rise %.3g us after the ramp start, sooner than %.3g us" \
            [expr {($time - $t0) * 1e6}] [expr {$least * 1e6}]]
    }
    return [expr {$a0 + $rate * ($time - $t0)}]
}

# Levels

proc bucs::sample_levels {times values sample_times level} {
    CheckWave $times $values
    CheckNumbers "sample time" $sample_times
    set bits {}
    foreach time $sample_times {
        lappend bits [expr {[Interpolate $times $values $time] > $level}]
    }
    return $bits
}

proc bucs::bit_errors {got expected} {
    if {[llength $got] != [llength $expected]} {
        error "bit lists differ in length ([llength $got] against [llength $expected])"
    }
    set errors 0
    foreach a $got b $expected {
        if {$a ni {0 1} || $b ni {0 1}} {
            error "bits must be 0 or 1, got \"$a\" and \"$b\""
        }
        if {$a != $b} {
            incr errors
        }
    }
    return $errors
}

# Threshold search

# Bisect the threshold of a detector that answers 1 at and above it. An end
# of the bracket is tried only when every trial fell on its side, and when it
# fails too, the bracket moves by its own width that way, at most moves times.
# Each amplitude is tried once. With a ceiling, a bracket moved up to lie
# wholly at or above it is not searched: the search fails with the error
# code {BUCS ABOVE lo hi}, since any threshold it could find lies above the
# ceiling.
proc bucs::bisect {lo hi steps command {moves 2} {ceiling ""}} {
    if {$ceiling ne "" && ![string is double -strict $ceiling]} {
        error "ceiling is not a number: \"$ceiling\""
    }
    if {![string is integer -strict $steps] || $steps < 1} {
        error "steps must be a whole number of at least 1, got \"$steps\""
    }
    if {![string is double -strict $lo] || ![string is double -strict $hi] || !($lo < $hi)} {
        error "bad bracket: lo $lo is not below hi $hi"
    }
    set width [expr {$hi - $lo}]
    set answers [dict create]
    for {set move 0} {$move <= $moves} {incr move} {

        # Halve the bracket
        set low $lo
        set high $hi
        set misses 0
        set hits 0
        for {set step 0} {$step < $steps} {incr step} {
            set middle [expr {0.5 * ($low + $high)}]
            if {[Detect $command $middle answers]} {
                set high $middle
                incr hits
            } else {
                set low $middle
                incr misses
            }
        }
        set found [expr {0.5 * ($low + $high)}]

        # Try the end that no trial confirmed, and move past it if it fails
        if {$misses && $hits} {
            return $found
        }
        if {$hits} {
            if {![Detect $command $lo answers]} {
                return $found
            }
            set hi $lo
            set lo [expr {$lo - $width}]
            if {$lo <= 0} {
                error "detected at $hi, and a bracket below it would reach 0"
            }
        } else {
            if {[Detect $command $hi answers]} {
                return $found
            }
            set lo $hi
            set hi [expr {$hi + $width}]
            if {$ceiling ne "" && $lo >= $ceiling} {
                return -code error -errorcode [list BUCS ABOVE $lo $hi] \
                    [format "not detected at %.6g, at or above the ceiling %.6g" $lo $ceiling]
            }
        }
    }
    error "no threshold within $moves moves of the bracket, last \[$lo, $hi\]"
}

proc bucs::Detect {command amplitude answersName} {
    upvar 1 $answersName answers
    if {![dict exists $answers $amplitude]} {
        set answer [uplevel 2 [linsert $command end $amplitude]]
        if {$answer ni {0 1}} {
            error "detector returned \"$answer\" at $amplitude, expected 0 or 1"
        }
        dict set answers $amplitude $answer
    }
    return [dict get $answers $amplitude]
}

# Smallest code at which a detector no longer detects, for one whose answer
# falls from 1 to 0 as the code rises. From a start that detects, the walk
# steps up. From one that does not, it jumps down by jump codes until a code
# detects and then steps up from there, because a trial that detects ends
# early and one that does not runs its full length.
proc bucs::walk_code {start jump command} {
    if {![string is integer -strict $start] || $start < 0 || $start > 31} {
        error "start must be a code from 0 to 31, got \"$start\""
    }
    if {![string is integer -strict $jump] || $jump < 1} {
        error "jump must be a whole number of at least 1, got \"$jump\""
    }
    set answers [dict create]

    # Find a code that detects below one that does not
    if {[Detect $command $start answers]} {
        set low $start
        set high 32
    } else {
        set high $start
        set low $start
        while {1} {
            if {$low == 0} {
                error "not detected at any code from $start down to 0"
            }
            set low [expr {max(0, $low - $jump)}]
            if {[Detect $command $low answers]} {
                break
            }
            set high $low
        }
    }

    # Step up to the first code that does not detect
    for {set code [expr {$low + 1}]} {$code < $high} {incr code} {
        if {![Detect $command $code answers]} {
            return $code
        }
    }
    if {$high > 31} {
        error "detected at every code from $start up to 31"
    }
    return $high
}

# Statistics

proc bucs::worst {values mode} {
    if {[llength $values] == 0} {
        error "no values"
    }
    CheckNumbers value $values
    switch -- $mode {
        max {return [tcl::mathfunc::max {*}$values]}
        min {return [tcl::mathfunc::min {*}$values]}
        default {error "mode must be max or min, got \"$mode\""}
    }
}

proc bucs::stats {values} {
    set count [llength $values]
    if {$count < 2} {
        error "sigma needs at least two values, got $count"
    }
    CheckNumbers value $values
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [dict create mean $mean sigma [expr {sqrt($squares / ($count - 1))}]]
}

# Rise and fall of a pulse that a burst from start to stop must produce: the
# first rise at or after start and before stop, then the first fall after the
# rise and before until. A missing edge is an error, so that an undetected
# burst can't pass as a quiet output.
proc bucs::pulse_edges {times values level hyst start stop until} {
    CheckNumbers window [list $start $stop $until]
    if {!($start < $stop && $stop < $until)} {
        error "windows out of order: start $start, stop $stop, until $until"
    }
    set rise ""
    foreach crossing [crossings $times $values $level $hyst] {
        lassign $crossing time sense
        if {$rise eq ""} {
            if {$time < $start} {
                continue
            }
            if {$sense != 1 || $time >= $stop} {
                error "no rise between $start and $stop"
            }
            set rise $time
        } elseif {$sense == -1 && $time < $until} {
            return [list $rise $time]
        } else {
            break
        }
    }
    if {$rise eq ""} {
        error "no rise between $start and $stop"
    }
    error "no fall between the rise at $rise and $until"
}

# Lowest and highest value of a waveform after a time, as a list of two
proc bucs::range_after {times values from} {
    CheckWave $times $values
    set window {}
    foreach time $times value $values {
        if {$time > $from} {lappend window $value}
    }
    if {[llength $window] == 0} {
        error "no point after $from"
    }
    return [list [tcl::mathfunc::min {*}$window] [tcl::mathfunc::max {*}$window]]
}

# Amplitude ramps

# Value of a piecewise-linear envelope, a list of time and amplitude pairs as
# an ngspice pwl source takes them, at one time within it
proc bucs::envelope_at {envelope time} {
    if {[llength $envelope] < 4 || [llength $envelope] % 2} {
        error "an envelope needs two or more time and amplitude pairs, got \"$envelope\""
    }
    set times {}
    set amplitudes {}
    foreach {point amplitude} $envelope {
        lappend times $point
        lappend amplitudes $amplitude
    }
    CheckWave $times $amplitudes
    CheckNumbers time [list $time]
    return [Interpolate $times $amplitudes $time]
}

# Detect and release edges of an output under a ramp that goes up from start
# to turn and down from turn to stop: the first rise while it goes up and the
# first fall while it comes down, as a list of two. A missing edge is an
# error, so that a run that never detected or never released can't pass.
proc bucs::ramp_edges {times values level hyst start turn stop} {
    CheckNumbers window [list $start $turn $stop]
    if {!($start < $turn && $turn < $stop)} {
        error "windows out of order: start $start, turn $turn, stop $stop"
    }
    set rise ""
    set fall ""
    foreach crossing [crossings $times $values $level $hyst] {
        lassign $crossing time sense
        if {$rise eq "" && $sense == 1 && $time >= $start && $time < $turn} {
            set rise $time
        }
        if {$fall eq "" && $sense == -1 && $time >= $turn && $time <= $stop} {
            set fall $time
        }
    }
    if {$rise eq ""} {
        error "no rise between $start and $turn"
    }
    if {$fall eq ""} {
        error "no fall between $turn and $stop"
    }
    return [list $rise $fall]
}

# Code steps

# Steps between the thresholds of neighbouring codes, given lowest code
# first: the largest and smallest step, the span (mean step times 31) and
# the count of neighbouring pairs whose threshold falls as the code rises. A
# falling pair stays in the figures as a negative step.
proc bucs::code_steps {thresholds} {
    if {[llength $thresholds] < 2} {
        error "steps need thresholds at two codes at least, got [llength $thresholds]"
    }
    CheckNumbers threshold $thresholds
    set steps {}
    set falls 0
    foreach low [lrange $thresholds 0 end-1] high [lrange $thresholds 1 end] {
        set step [expr {$high - $low}]
        lappend steps $step
        if {$step < 0} {
            incr falls
        }
    }
    set mean [expr {([lindex $thresholds end] - [lindex $thresholds 0]) / double([llength $steps])}]
    return [dict create step_max [tcl::mathfunc::max {*}$steps] step_min [tcl::mathfunc::min {*}$steps] \
        span [expr {31 * $mean}] nonmonotonic $falls]
}

# Where an answer of bisect lies against the bracket that the search started
# from: inside, at the low or high edge, or below or above it. The answer is
# the middle of the last bracket, so one within a last bracket of an edge
# came from trials that all fell on one side, confirmed by a trial at that
# edge, and one outside came from a bracket that bisect moved.
proc bucs::bracket_end {lo hi steps found} {
    CheckNumbers bracket [list $lo $hi $found]
    if {![string is integer -strict $steps] || $steps < 1} {
        error "steps must be a whole number of at least 1, got \"$steps\""
    }
    if {!($lo < $hi)} {
        error "bad bracket: lo $lo is not below hi $hi"
    }
    set last [expr {($hi - $lo) / 2.0 ** $steps}]
    if {$found < $lo} {
        return below
    }
    if {$found > $hi} {
        return above
    }
    if {$found - $lo < $last} {
        return low
    }
    if {$hi - $found < $last} {
        return high
    }
    return inside
}
