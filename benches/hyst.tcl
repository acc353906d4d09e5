# Detect and release amplitudes of dout on a slow ramp
lappend auto_path [file join [file dirname [info script]] .. scripts]
package require bucs::bench

bench::main {
    set setup [bench::trimmed 0.040]
    dict with setup {}

    # Ramp the pin amplitude from 10 mV up to 40 mV and down to 4 mV, after
    # 0.1 us of silence and a 20 ns step onto the ramp's start. At 3 mV/us
    # the detect amplitude read 0.75 mV above the threshold that the trim
    # bench bisects at tt (26.69 against 25.94 mV), about 0.25 us of dout
    # delay, and the release amplitude reads low by its own delay times the
    # rate. A slower ramp would not finish within the 30 minute limit of a run.
    set rate 3e3
    set start 0.12e-6
    set turn [format %.6g [expr {$start + 0.030 / $rate}]]
    set stop [format %.6g [expr {$turn + 0.036 / $rate}]]
    set envelope [list 0 0 0.1e-6 0 $start 0.010 $turn 0.040 $stop 0.004]

    # Scale the envelope to the source, since the input divider is linear
    set source {}
    foreach {time level} $envelope {
        lappend source $time [format %.6g [expr {$level * $amplitude / 0.040}]]
    }

    # Keep reltol 1e-4 and a 50 ps step, since at tt reltol 1e-3 read the
    # detect amplitude 0.43 mV higher and a 100 ps step 0.48 mV higher
    set vdd [bench::header_vdd [bench::header]]
    set deck [join [list "* hysteresis ramp" [bench::header] [bench::netlist] [bench::macro $code high] \
        [bench::clock_edges {}] \
        [bench::tone $source] \
        ".nodeset v(xdut.g)=$vl v(xdut.b)=$vl" \
        [bench::options] \
        ".control" \
        "set wr_singlescale" "set wr_vecnames" \
        "tran 50p $stop 0 50p" \
        "wrdata hyst.txt v(dout)" \
        ".endc" ".end"] \n]
    bench::run hyst $deck

    # Read the rise going up and the fall coming down as pin amplitudes
    set waves [bench::waves hyst]
    set time [dict get $waves time]
    set dout [dict get $waves v(dout)]
    set half [expr {$vdd / 2}]
    set hyst [expr {$vdd / 10}]
    bench::figure dout_edges [bucs::count_toggles $time $dout $half $hyst 0 $stop]
    lassign [bucs::ramp_edges $time $dout $half $hyst $start $turn $stop] rise fall
    set detect [expr {[bucs::envelope_at $envelope $rise] * 1e3}]
    set release [expr {[bucs::envelope_at $envelope $fall] * 1e3}]
    bench::figure detect_mv $detect
    bench::figure release_mv $release
    bench::figure hysteresis_mv [expr {$detect - $release}]
}
