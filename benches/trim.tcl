# Trimmed threshold bench
lappend auto_path [file join [file dirname [info script]] .. scripts]
package require bucs::bench

bench::main {
    # Trim at 27 C and 1.2 V by the search's rule
    set trim [bench::trim]
    set code [dict get $trim code]

    # Take the rails and pin ratio at the corner with the code held
    set header [bench::header]
    set setup [bench::corner_setup $trim corner]
    set pin [dict get $setup pin]

    # At the trim condition the walk found this code blind to the 25 mV tone
    # and the code below it detecting it, so the threshold lies within one
    # code step (about 1 mV) above 25 mV. The bracket runs 2 mV up from the
    # walk's own amplitude (25 mV at the mid code's pin ratio), whose answer
    # is reused, and two halvings leave 0.5 mV. Elsewhere the bracket is
    # 4 mV wide with three halvings, from the band setting's lower end: the
    # corners raise the threshold by up to about 5 mV at 433.92 MHz (26 to
    # 30 mV), while at 915 MHz the fast corner's points read within about
    # 1 mV of the trim (23 to 27 mV). A threshold outside it moves the
    # bracket by its width, at the cost of the trial at the moved end and
    # three more halvings.
    if {$header eq [dict get $trim header]} {
        set lo [dict get $trim amplitude]
        set hi [expr {$lo + 0.002 / $pin}]
        set steps 2
        set known [dict create $lo 0]
    } else {
        set lower [bench::setting corner_bracket_mv]
        set lo [expr {$lower * 1e-3 / $pin}]
        set hi [expr {($lower + 4) * 1e-3 / $pin}]
        set steps 3
        set known {}
    }

    # Bisect, and print the threshold with the ends of its final bracket. A
    # bracket moved wholly above the rows' 31 mV limit is not searched: the
    # threshold prints as its middle, which fails the rows as any threshold
    # in it would. The ceiling sits a part in 1e9 low, so that a bracket end
    # that rounding puts a hair under 31 mV counts as at it.
    set ceiling [expr {$bench::ceiling_mv * 1e-3 / $pin * (1 - 1e-9)}]
    set search [bench::threshold_bracket $header $code [dict get $setup vl] corner $lo $hi $steps $known $ceiling]
    set thr_lo [expr {[dict get $search lo] * $pin * 1e3}]
    set thr_hi [expr {[dict get $search hi] * $pin * 1e3}]
    if {[dict get $search above]} {
        puts [format "bench: search stopped: not detected at %.3f mV, so the bracket %.3f to %.3f mV lies above the %g mV limit" \
            $thr_lo $thr_lo $thr_hi $bench::ceiling_mv]
        bench::figure thr_mv [expr {[dict get $search thr] * $pin * 1e3}]
    } else {
        if {$thr_hi - $thr_lo > 0.5 + 1e-9} {
            error "final bracket $thr_lo to $thr_hi mV is wider than 0.5 mV"
        }
        bench::figure thr_mv [expr {[dict get $search thr] * $pin * 1e3}]
        bench::figure thr_lo_mv $thr_lo
        bench::figure thr_hi_mv $thr_hi
    }

    # Check that this die returns to rest from the detected state
    bench::figure latched [bench::latches $header $code [dict get $setup vl] [dict get $setup vh] corner]
}
