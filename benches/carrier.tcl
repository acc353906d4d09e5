# Trimmed threshold against the carrier
lappend auto_path [file join [file dirname [info script]] .. scripts]
package require bucs::bench

namespace eval carrier {
    # Carriers in MHz of each run, by the bench's argument
    variable parts {
        low {300 315 400 433.92 500 600}
        high {700 800 868 900 915 1000}
    }

    # Search at the rfin pin in mV: twice the first step out, the final
    # bracket, the bounds, and the most trials that step out
    variable width 2.0
    variable resolution 0.5
    variable floor 2.0
    variable ceiling 60.0
    variable moves 8
    variable trials 0
}

# Name of a carrier in the figures, its whole MHz (433.92 gives 433)
proc carrier::label {mhz} {
    if {![string is double -strict $mhz] || $mhz <= 0} {
        error "carrier is not a frequency in MHz: \"$mhz\""
    }
    return [expr {int($mhz)}]
}

# Carriers of a run in the order of their searches, each with the carrier
# whose threshold starts its bracket. The chain starts at the carrier next to
# the setting's and runs down and then up from there, because the threshold
# moves little between neighbours.
proc carrier::order {carriers setting} {
    set sorted [lsort -real $carriers]
    set start 0
    set index 0
    foreach mhz $sorted {
        if {abs(log(double($mhz) / $setting)) < abs(log(double([lindex $sorted $start]) / $setting))} {
            set start $index
        }
        incr index
    }
    set chain [list [list [lindex $sorted $start] ""]]
    for {set index [expr {$start - 1}]} {$index >= 0} {incr index -1} {
        lappend chain [list [lindex $sorted $index] [lindex $sorted $index+1]]
    }
    for {set index [expr {$start + 1}]} {$index < [llength $sorted]} {incr index} {
        lappend chain [list [lindex $sorted $index] [lindex $sorted $index-1]]
    }
    return $chain
}

# Threshold of a detector that answers 1 at and above it, in mV at the pin.
# The first trial is at the expected value, or next to the known answers
# (mV and answer, not asked again). Trials then step away from the side that
# answered, each step twice the last, from half the search's width, until
# both answers are found, down to the floor and up to the ceiling. The
# bracket between them is halved to the resolution. A ceiling left undetected
# gives the threshold as above it. Returns thr, lo and hi (the final bracket)
# or above and lo, with every answer.
proc carrier::search {expected command {known {}}} {
    variable width
    variable resolution
    variable floor
    variable ceiling
    variable moves
    if {![string is double -strict $expected]} {
        error "expected threshold is not a number: \"$expected\""
    }
    set answers [dict create]
    dict for {amplitude answer} $known {
        if {$answer ni {0 1}} {
            error "known answer at $amplitude is \"$answer\", expected 0 or 1"
        }
        dict set answers [Key $amplitude] $answer
    }

    # Step out until a miss lies below a hit
    set step [expr {$width / 2.0}]
    for {set probe 0} {1} {incr probe} {
        lassign [Bracket $answers] miss hit
        if {$miss ne "" && $hit ne ""} {
            break
        }
        if {$probe > $moves} {
            error [format "no threshold within %d trials of %.4g mV" $moves $expected]
        }
        if {$miss eq "" && $hit eq ""} {
            set amplitude [expr {min(max($expected, $floor), $ceiling)}]
        } elseif {$hit eq ""} {
            if {$miss >= $ceiling} {
                return [dict create above $ceiling lo $miss answers $answers]
            }
            set amplitude [expr {min($miss + $step, $ceiling)}]
            set step [expr {2 * $step}]
        } else {
            if {$hit <= $floor} {
                error [format "detected at %.4g mV, the floor of the search" $hit]
            }
            set amplitude [expr {max($hit - $step, $floor)}]
            set step [expr {2 * $step}]
        }
        Ask $command $amplitude answers
    }

    # Halve the bracket to the resolution
    while {$hit - $miss > $resolution * (1 + 1e-9)} {
        set middle [expr {0.5 * ($miss + $hit)}]
        if {[Ask $command $middle answers]} {
            set hit $middle
        } else {
            set miss $middle
        }
    }
    return [dict create thr [expr {0.5 * ($miss + $hit)}] lo $miss hi $hit answers $answers]
}

proc carrier::Key {amplitude} {
    if {![string is double -strict $amplitude]} {
        error "amplitude is not a number: \"$amplitude\""
    }
    return [format %.12g $amplitude]
}

proc carrier::Ask {command amplitude answersName} {
    upvar 1 $answersName answers
    set key [Key $amplitude]
    if {![dict exists $answers $key]} {
        set answer [{*}$command $amplitude]
        if {$answer ni {0 1}} {
            error "detector returned \"$answer\" at $key mV, expected 0 or 1"
        }
        dict set answers $key $answer
    }
    return [dict get $answers $key]
}

# The highest miss and the lowest hit of the answers, each empty when there
# is none. A detection at or below a miss fails.
proc carrier::Bracket {answers} {
    set misses {}
    set hits {}
    dict for {amplitude answer} $answers {
        if {$answer} {lappend hits $amplitude} else {lappend misses $amplitude}
    }
    set miss [expr {[llength $misses] ? [tcl::mathfunc::max {*}$misses] : ""}]
    set hit [expr {[llength $hits] ? [tcl::mathfunc::min {*}$hits] : ""}]
    if {$miss ne "" && $hit ne "" && $hit <= [tcl::mathfunc::max {*}$misses]} {
        error "detected at $hit mV but not at $miss mV"
    }
    return [list $miss $hit]
}

# One detect trial of the held code at an amplitude in mV at the pin
proc carrier::trial {header code vl pin tag amplitude} {
    variable trials
    incr trials
    return [bench::detects $header $code $vl [expr {$amplitude * 1e-3 / $pin}] ${tag}_$trials]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    bench::main {
        set part [lindex $argv 0]
        if {[llength $argv] != 1 || ![dict exists $carrier::parts $part]} {
            error "usage: tclsh benches/carrier.tcl [join [dict keys $carrier::parts] |]"
        }

        # Trim at 27 C and 1.2 V in the setting's band by the search's rule
        set trim [bench::trim]
        set code [dict get $trim code]
        set header [bench::header]
        set vl [dict get [bench::corner_setup $trim corner] vl]
        set setting [expr {[bench::setting carrier] / 1e6}]
        bench::figure setting_mhz $setting
        bench::figure band [bench::setting band]

        # Bisect each carrier with the code held, from its neighbour's threshold
        set thresholds [dict create]
        foreach step [carrier::order [dict get $carrier::parts $part] $setting] {
            lassign $step mhz from
            set name [carrier::label $mhz]
            set bench::tone_carrier [expr {$mhz * 1e6}]
            set pin [dict get [bench::input_gain $header $code $vl f$name] pin]
            bench::figure pin_$name $pin

            # At the setting's own carrier the walk found the code blind to
            # its source amplitude, so the bracket starts there
            set known {}
            if {abs($mhz - $setting) < 1e-6 && $header eq [dict get $trim header]} {
                set reference [expr {[dict get $trim amplitude] * $pin * 1e3}]
                set known [dict create $reference 0]
                set expected $reference
            } elseif {$from ne ""} {
                set expected [dict get $thresholds $from]
            } else {
                set expected [expr {$bench::target * 1e3 + $carrier::resolution}]
            }

            set carrier::trials 0
            set search [carrier::search $expected [list ::carrier::trial $header $code $vl $pin f$name] $known]
            bench::figure thr_${name}_lo_mv [dict get $search lo]
            bench::figure trials_$name $carrier::trials
            if {[dict exists $search above]} {
                bench::figure above_${name}_mv [dict get $search above]
                dict set thresholds $mhz [expr {$carrier::ceiling - $carrier::width / 2}]
                puts [format "bench: %g MHz not detected at %g mV, the ceiling" $mhz $carrier::ceiling]
            } else {
                bench::figure thr_${name}_mv [dict get $search thr]
                bench::figure thr_${name}_hi_mv [dict get $search hi]
                dict set thresholds $mhz [dict get $search thr]
            }
        }
        set bench::tone_carrier ""
    }
}
