# Detect, release and recovery after a 40 mV burst
lappend auto_path [file join [file dirname [info script]] .. scripts]
package require bucs::bench

bench::main {
    set setup [bench::trimmed 0.040]
    dict with setup {}

    # Scale the source for 12.5 mV at the pin, since the input divider is linear
    set weak [expr {$amplitude * 0.0125 / 0.040}]

    # Apply a 2 us burst from rest, 1 us of silence, then 5 us of the weak carrier
    set edge 10e-9
    set on 0.1e-6
    set off 2.1e-6
    set gap_end [expr {$off + $edge + 1e-6}]
    set stop [expr {$gap_end + $edge + 5e-6}]
    set vdd [bench::header_vdd [bench::header]]

    # reltol 1e-3 moved detect, release and the dout edges by under 0.2 ns at
    # tt against 1e-4 and left dout under the weak carrier within 50 nV.
    # Trapezoidal steps of at most a twelfth of the carrier period (192 ps at
    # 433.92 MHz, 91 ps at 915 MHz) read detect, release and the dout edges
    # within 1 ns of gear's 50 ps steps at tt in both bands, and o's swing
    # under the weak carrier within 1.1%. Gear with its steps up to 500 ps
    # read detect 5 ns late at 915 MHz and that swing 17% and 28% low
    # (doc/failures.rst).
    set step [bench::carrier_step 12]
    set deck [join [list "* detect, release and recovery" [bench::header] [bench::netlist] [bench::macro $code high] \
        [bench::clock_edges {}] \
        [bench::tone [list 0 0 $on 0 [expr {$on + $edge}] $amplitude $off $amplitude [expr {$off + $edge}] 0 \
            $gap_end 0 [expr {$gap_end + $edge}] $weak $stop $weak]] \
        ".nodeset v(xdut.g)=$vl v(xdut.b)=$vl" \
        [bench::options 1e-3 trap] \
        ".control" \
        "set wr_singlescale" "set wr_vecnames" \
        "tran $step $stop 0 $step" \
        "wrdata timing.txt v(cd) v(dout)" \
        ".endc" ".end"] \n]
    bench::run timing $deck

    # Measure from the burst's edges to cd crossing half the supply
    set waves [bench::waves timing]
    set time [dict get $waves time]
    set cd [dict get $waves v(cd)]
    set dout [dict get $waves v(dout)]
    set half [expr {$vdd / 2}]
    set hyst [expr {$vdd / 10}]
    set rise [bucs::first_crossing $time $cd $half 1 $on]
    set fall [bucs::first_crossing $time $cd $half -1 $off]
    bench::figure detect_us [expr {($rise - $on) * 1e6}]
    bench::figure release_us [expr {($fall - $off) * 1e6}]

    # Check that dout rose during the burst and fell within the silence
    lassign [bucs::pulse_edges $time $dout $half $hyst $on [expr {$off + $edge}] $gap_end] rise fall
    bench::figure dout_detect_us [expr {($rise - $on) * 1e6}]
    bench::figure dout_release_us [expr {($fall - $off) * 1e6}]

    # Count dout edges under the weak carrier
    bench::figure recover_toggles [bucs::count_toggles $time $dout $half $hyst $gap_end $stop]
}
