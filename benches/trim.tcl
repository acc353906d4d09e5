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
    # The walk left 25 mV just undetected at the trim condition, and a corner
    # moves the threshold by a few mV, so the bracket is 22 to 34 mV at the
    # pin. Five steps leave 0.375 mV.
    set thr [bench::threshold [bench::header] $code $vl corner [expr {0.022 / $pin}] [expr {0.034 / $pin}] 5]
    bench::figure thr_mv [expr {$thr * $pin * 1e3}]

    # Check that this die returns to rest from the detected state
    bench::figure latched [bench::latches [bench::header] $code $vl [dict get $rails vh] corner]
}
