# Quiet bench: a half-threshold carrier must not toggle dout
lappend auto_path [file join [file dirname [info script]] .. scripts]
package require bucs::bench

bench::main {
    set setup [bench::trimmed 0.0125]
    dict with setup {}

    # Apply 5 us of 12.5 mV at the pin from rest, at reltol 1e-3 (dout's
    # highest level within 0.01% of 1e-4 at tt) with trapezoidal steps of at
    # most a twelfth of the carrier period: 192 ps at 433.92 MHz, 91 ps at
    # 915 MHz. At tt, o's swing over the fifth microsecond read 235.4 and
    # 219.0 mV against 237.8 and 217.6 mV with gear's 50 ps steps. Gear with
    # its steps up to 200 ps read 152.7 mV at 915 MHz, since its steps lose
    # the carrier (doc/failures.rst).
    set start 0.1e-6
    set stop [expr {$start + 5e-6}]
    set step [bench::carrier_step 12]
    set deck [join [list "* quiet carrier" [bench::header] [bench::netlist] [bench::macro $code high] \
        [bench::clock_edges {}] \
        [bench::tone [list 0 0 $start 0 [expr {$start + 20e-9}] $amplitude $stop $amplitude]] \
        ".nodeset v(xdut.g)=$vl v(xdut.b)=$vl" \
        [bench::options 1e-3 trap] \
        ".control" \
        "set wr_singlescale" "set wr_vecnames" \
        "tran $step $stop 0 $step" \
        "wrdata quiet.txt v(dout)" \
        ".endc" ".end"] \n]
    bench::run quiet $deck

    # Count dout edges with a tenth of the supply as hysteresis
    set waves [bench::waves quiet]
    set vdd [bench::header_vdd [bench::header]]
    set toggles [bucs::count_toggles [dict get $waves time] [dict get $waves v(dout)] [expr {$vdd / 2}] [expr {$vdd / 10}] 0 $stop]
    bench::figure toggles $toggles
}
