# Trimmed threshold bench
lappend auto_path [file join [file dirname [info script]] .. scripts]
package require bucs::bench

bench::main {
    # Trim at 27 C and 1.2 V by the search's rule
    set code [dict get [bench::trim] code]

    # Bisect the threshold at the corner with the code held
    set rails [bench::corner_rails $code corner]
    set vl [dict get $rails vl]
    set pin [dict get [bench::input_gain [bench::header] $code $vl corner] pin]

    # The walk left 25 mV just undetected at the trim condition, so there the
    # threshold lies within about one code step (1.7 mV) above it, and a
    # corner moves it by a few mV. The bracket at the pin is 24.25 to 27.25 mV
    # at the trim condition (0.375 mV left) and 23 to 31 mV elsewhere (0.5 mV
    # left). A threshold outside the bracket moves it.
    if {[bench::header] eq [bench::header $bench::trim_temp $bench::trim_vdd]} {
        lassign {0.02425 0.02725 3} lo hi steps
    } else {
        lassign {0.023 0.031 4} lo hi steps
    }
    set thr [bench::threshold [bench::header] $code $vl corner [expr {$lo / $pin}] [expr {$hi / $pin}] $steps]
    bench::figure thr_mv [expr {$thr * $pin * 1e3}]

    # Check that this die returns to rest from the detected state
    bench::figure latched [bench::latches [bench::header] $code $vl [dict get $rails vh] corner]
}
