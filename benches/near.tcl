# Carrier just above the threshold
lappend auto_path [file join [file dirname [info script]] .. scripts]
package require bucs::bench

bench::main {
    # Trim, then bisect the threshold at the corner with the code held
    set code [dict get [bench::trim] code]
    set header [bench::header]
    set vdd [bench::header_vdd $header]
    set vl [bench::corner_vl $code corner]
    set pin [dict get [bench::input_gain $header $code $vl corner] pin]
    set thr [expr {[bench::threshold $header $code $vl corner [expr {0.022 / $pin}] [expr {0.034 / $pin}] 5] * $pin}]
    bench::figure thr_mv [expr {$thr * 1e3}]

    # Apply 1 mV more than the threshold for 5 us from rest
    set amplitude [expr {($thr + 0.001) / $pin}]
    set start 0.1e-6
    set stop [expr {$start + 5e-6}]
    set deck [join [list "* carrier 1 mV above the threshold" $header [bench::netlist] [bench::macro $code high] \
        [bench::clock_edges {}] \
        [bench::tone [list 0 0 $start 0 [expr {$start + 20e-9}] $amplitude $stop $amplitude]] \
        ".nodeset v(xdut.g)=$vl v(xdut.b)=$vl" \
        [bench::options] \
        ".control" \
        "set wr_singlescale" "set wr_vecnames" \
        "tran 50p $stop 0 50p" \
        "wrdata near.txt v(dout) v(xdut.vh) v(xdut.vl)" \
        ".endc" ".end"] \n]
    bench::run near $deck

    # Count dout edges, with a tenth of the supply as hysteresis
    set waves [bench::waves near]
    set time [dict get $waves time]
    set dout [dict get $waves v(dout)]
    bench::figure dout_edges [bucs::count_toggles $time $dout [expr {$vdd / 2}] [expr {$vdd / 10}] 0 $stop]
    set rise [bucs::first_crossing $time $dout [expr {$vdd / 2}] 1 $start]
    bench::figure detect_us [expr {($rise - $start) * 1e6}]

    # Report vh - vl at rest, its extremes while dout is high, and its lowest
    # once the BS-aid's step has settled, from 1 us after the rise
    set split {}
    foreach vh [dict get $waves v(xdut.vh)] vl [dict get $waves v(xdut.vl)] {
        lappend split [expr {($vh - $vl) * 1e3}]
    }
    bench::figure split_rest_mv [lindex $split [lsearch -sorted -real -bisect $time $start]]
    lassign [bucs::range_after $time $split $rise] low high
    bench::figure split_min_mv $low
    bench::figure split_max_mv $high
    bench::figure split_settled_min_mv [lindex [bucs::range_after $time $split [expr {$rise + 1e-6}]] 0]
    bench::figure split_end_mv [lindex $split end]
}
