# Quiet bench: a half-threshold carrier must not toggle dout
lappend auto_path [file join [file dirname [info script]] .. scripts]
package require bucs::bench

bench::main {
    set setup [bench::trimmed 0.0125]
    dict with setup {}

    # Apply 5 us of 12.5 mV at the pin from rest. reltol 1e-3 left dout's
    # highest level within 0.01% of 1e-4 at tt and took 13% off the run. A
    # 200 ps step limit, with the truncation error setting the step under
    # the carrier, took 37% off the run against 100 ps at tt at 433.92 MHz
    # and left the figure as it was: no toggle, x at 1.2 V throughout, dout
    # below 1 uV, and g's swing over the last microsecond 20.3 mV against
    # 20.7 mV.
    set start 0.1e-6
    set stop [expr {$start + 5e-6}]
    set deck [join [list "* quiet carrier" [bench::header] [bench::netlist] [bench::macro $code high] \
        [bench::clock_edges {}] \
        [bench::tone [list 0 0 $start 0 [expr {$start + 20e-9}] $amplitude $stop $amplitude]] \
        ".nodeset v(xdut.g)=$vl v(xdut.b)=$vl" \
        [bench::options 1e-3] \
        ".control" \
        "set wr_singlescale" "set wr_vecnames" \
        "tran 100p $stop 0 200p" \
        "wrdata quiet.txt v(dout)" \
        ".endc" ".end"] \n]
    bench::run quiet $deck

    # Count dout edges with a tenth of the supply as hysteresis
    set waves [bench::waves quiet]
    set vdd [bench::header_vdd [bench::header]]
    set toggles [bucs::count_toggles [dict get $waves time] [dict get $waves v(dout)] [expr {$vdd / 2}] [expr {$vdd / 10}] 0 $stop]
    bench::figure toggles $toggles
}
