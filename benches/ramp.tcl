# Untrimmed threshold from an amplitude ramp
lappend auto_path [file join [file dirname [info script]] .. scripts]
package require bucs::bench

# One ramp of 6 mV/us at the pin from first_mv to 50 mV, in source volts,
# stopped once cd is high; returns the ramp's start, first level, rate and
# cd waveform
proc ramp_run {code vl pin first_mv tag} {
    set start 0.2e-6
    set first [expr {$first_mv * 1e-3 / $pin}]
    set rate [expr {6e3 / $pin}]
    set stop [expr {$start + (0.050 - $first_mv * 1e-3) / 6e3 + 0.2e-6}]
    # Trapezoidal steps of a 23rd of the carrier period (100 ps at 433.92 MHz) carry
    # the carrier as closely as gear's 50 ps steps (0.6% on each capacitor's
    # current), at half the points; the 20 samples at tt read from 0.04 mV
    # lower to 0.14 mV higher than with gear's 50 ps (doc/cpu.rst)
    set step [bench::carrier_step 23]
    set deck [join [list "* threshold ramp from $first_mv mV" [bench::header] [bench::netlist] [bench::macro $code high 0] \
        [bench::tone [list 0 0 [expr {$start - 20e-9}] 0 $start $first $stop [expr {$first + $rate * ($stop - $start)}]]] \
        ".nodeset v(xdut.g)=$vl v(xdut.b)=$vl" \
        [bench::options 1e-3 trap] \
        ".control" \
        "set wr_singlescale" "set wr_vecnames" \
        "stop when v(cd) > [expr {0.75 * [bench::header_vdd [bench::header]]}]" \
        "tran $step $stop 0 $step" \
        "wrdata $tag.txt v(cd)" \
        ".endc" ".end"] \n]
    bench::run $tag $deck
    set waves [bench::waves $tag]
    return [dict create start $start first $first rate $rate time [dict get $waves time] cd [dict get $waves v(cd)]]
}

bench::main {
    set code $bench::mid_code
    set vl [bench::corner_vl $code ramp]
    set pin [dict get [bench::input_gain [bench::header] $code $vl ramp] pin]
    set vdd [bench::header_vdd [bench::header]]
    set least 0.8e-6

    # Ramp from 15 mV, 2.7 sigma below the mean reading of the clean-clone
    # sign-off run of fc40c7e (26.4 mV, sigma 4.13 mV over the 20 samples,
    # lowest 17.8 mV), where a ramp from 10 mV spent over a microsecond below
    # every die's threshold. A die that rises within 0.8 us of the start
    # would read its detect delay, so it is ramped again from 10 mV, over
    # 3.9 sigma below that mean; one that rises that soon after 10 mV fails.
    foreach first_mv {15 10} tag {ramp ramp_low} {
        set run [ramp_run $code $vl $pin $first_mv $tag]
        dict with run {}
        set rise [bucs::first_crossing $time $cd [expr {$vdd / 2}] 1 $start]
        if {$rise - $start >= $least || $first_mv == 10} {
            break
        }
        puts [format "bench: cd rose %.3f us after the ramp's start at %g mV; ramping again from 10 mV" \
            [expr {($rise - $start) * 1e6}] $first_mv]
    }

    # Read the pin amplitude at which cd rises (the run stops soon after)
    set thr [bucs::ramp_threshold $time $cd [expr {$vdd / 2}] $start $first $rate $least]
    bench::figure thr_mv [expr {$thr * $pin * 1e3}]
}
