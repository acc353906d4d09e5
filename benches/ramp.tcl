# Untrimmed threshold from an amplitude ramp
lappend auto_path [file join [file dirname [info script]] .. scripts]
package require bucs::bench

bench::main {
    set code $bench::mid_code
    set vl [bench::corner_vl $code ramp]
    set pin [dict get [bench::input_gain [bench::header] $code $vl ramp] pin]

    # Ramp 6 mV/us from 10 to 50 mV at the pin, in source volts. The start
    # lies over 4 sigma below the mean threshold, and a die that rises within
    # 0.8 us of it fails rather than reading its detect delay.
    set start 0.2e-6
    set first [expr {0.010 / $pin}]
    set rate [expr {6e3 / $pin}]
    set stop [expr {$start + 0.040 / 6e3 + 0.2e-6}]
    set deck [join [list "* threshold ramp" [bench::header] [bench::netlist] [bench::macro $code high 0] \
        [bench::tone [list 0 0 [expr {$start - 20e-9}] 0 $start $first $stop [expr {$first + $rate * ($stop - $start)}]]] \
        ".nodeset v(xdut.g)=$vl v(xdut.b)=$vl" \
        [bench::options] \
        ".control" \
        "set wr_singlescale" "set wr_vecnames" \
        "stop when v(cd) > [expr {0.75 * [bench::header_vdd [bench::header]]}]" \
        "tran 50p $stop 0 50p" \
        "wrdata ramp.txt v(cd)" \
        ".endc" ".end"] \n]
    bench::run ramp $deck

    # Read the pin amplitude at which cd rises (the run stops soon after)
    set waves [bench::waves ramp]
    set vdd [bench::header_vdd [bench::header]]
    set thr [bucs::ramp_threshold [dict get $waves time] [dict get $waves v(cd)] [expr {$vdd / 2}] $start $first $rate 0.8e-6]
    bench::figure thr_mv [expr {$thr * $pin * 1e3}]
}
