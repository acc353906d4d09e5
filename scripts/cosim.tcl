# Trim search co-simulation measurements

package require Tcl 8.6
package provide bucs::cosim 1.0

namespace eval cosim {}

# Smallest code from 0 to 31 at which a detector no longer detects, or 32
# when every code detects, for one whose answer falls from 1 to 0 as the code
# rises. Every code that bounds the answer is tried, so the codes on both
# sides of the crossing are known to the caller.
proc cosim::first_miss {command} {
    set hit -1
    set miss 32
    while {$miss - $hit > 1} {
        set code [expr {($hit + $miss) / 2}]
        set answer [uplevel 1 [linsert $command end $code]]
        if {$answer ni {0 1}} {
            error "detector returned \"$answer\" at code $code, expected 0 or 1"
        }
        if {$answer} {
            set hit $code
        } else {
            set miss $code
        }
    }
    return $miss
}

# Code and flag that the search must report for a die, from the threshold at
# the rfin pin of each code around the crossing (a dict of code and volts).
# The search reports the first code going down from 31 whose threshold lies
# below the target, plus one: the smallest code whose threshold exceeds the
# target. A die with no such code, or with code 0 above the target, is out of
# range. The margin is the distance from the target of the nearer of the two
# thresholds that decide.
proc cosim::expected {thresholds target} {
    if {![string is double -strict $target] || $target <= 0} {
        error "target is not a positive number: \"$target\""
    }
    if {[dict size $thresholds] == 0} {
        error "no thresholds"
    }
    dict for {code value} $thresholds {
        if {![string is integer -strict $code] || $code < 0 || $code > 31} {
            error "code is not from 0 to 31: \"$code\""
        }
        if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
            error "threshold of code $code is not a number: \"$value\""
        }
    }

    # Check that the thresholds rise with the code
    set codes [lsort -integer [dict keys $thresholds]]
    set previous ""
    foreach code $codes {
        set value [dict get $thresholds $code]
        if {$previous ne "" && $value <= [dict get $thresholds $previous]} {
            error "threshold of code $code does not rise above that of code $previous"
        }
        set previous $code
    }

    # Find the smallest code above the target
    set result 32
    foreach code $codes {
        if {[dict get $thresholds $code] > $target} {
            set result $code
            break
        }
    }

    # Both sides of the crossing must be known
    if {$result == 32} {
        if {![dict exists $thresholds 31]} {
            error "no threshold above the target, and none at code 31"
        }
        set margin [expr {$target - [dict get $thresholds 31]}]
        return [dict create code 31 flag 1 margin $margin]
    }
    set above [expr {[dict get $thresholds $result] - $target}]
    if {$result == 0} {
        return [dict create code 0 flag 1 margin $above]
    }
    set below [expr {$result - 1}]
    if {![dict exists $thresholds $below]} {
        error "no threshold at code $below, below the first code above the target"
    }
    set margin [expr {min($above, $target - [dict get $thresholds $below])}]
    return [dict create code $result flag 0 margin $margin]
}

# Result of a co-simulated search from the levels (0 to 1) of done,
# out_of_range and the fuse_out bits at the end of the run. The run stops on
# the rising edge of done, so done is read against half its swing. The other
# outputs settled a clock cycle earlier, and a missing figure, or one of
# their levels that is neither 0 nor 1, fails. A run in which done never
# rose returns finished 0.
proc cosim::search_result {figures} {
    set names {done_end range_end fuse4_end fuse3_end fuse2_end fuse1_end fuse0_end end_s}
    set levels {}
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "no $name in the output"
        }
        set value [dict get $figures $name]
        if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
            error "$name is not a number: \"$value\""
        }
        if {$name eq "end_s"} {
            continue
        }
        if {$name eq "done_end"} {
            dict set levels $name [expr {$value > 0.5 ? 1 : 0}]
        } elseif {abs($value) < 0.05} {
            dict set levels $name 0
        } elseif {abs($value - 1) < 0.05} {
            dict set levels $name 1
        } else {
            error "$name is neither 0 nor 1: $value"
        }
    }
    set code 0
    foreach bit {4 3 2 1 0} {
        set code [expr {2 * $code + [dict get $levels fuse${bit}_end]}]
    }
    return [dict create finished [dict get $levels done_end] code $code \
        flag [dict get $levels range_end] end_s [dict get $figures end_s]]
}

# Codes away from the expected one, plus one for a wrong flag and one for a
# search that never finished
proc cosim::code_error {result expected} {
    if {![dict get $result finished]} {
        return 1
    }
    set error [expr {abs([dict get $result code] - [dict get $expected code])}]
    if {[dict get $result flag] != [dict get $expected flag]} {
        incr error
    }
    return $error
}
