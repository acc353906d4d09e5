# Detect and release times of cd for a 40 mV burst
lappend auto_path [file join [file dirname [info script]] .. scripts]
package require bucs::bench

bench::main {
    set setup [bench::trimmed 0.040]
    dict with setup {}

    # Apply a 2 us burst from rest, then watch the release
    set on 0.1e-6
    set off 2.1e-6
    set stop 8e-6
    set edge 10e-9
    set vdd [bench::header_vdd [bench::header]]

    # Stop once cd has fallen after the burst (the source after marks its end).
    # reltol 1e-3 moved detect and release by under 0.2 ns at tt against 1e-4.
    set deck [join [list "* detect and release" [bench::header] [bench::netlist] [bench::macro $code high] \
        [bench::clock_edges {}] \
        [bench::tone [list 0 0 $on 0 [expr {$on + $edge}] $amplitude $off $amplitude [expr {$off + $edge}] 0 $stop 0]] \
        "vafter after 0 pwl(0 0 $off 0 [expr {$off + $edge}] 1)" \
        ".nodeset v(xdut.g)=$vl v(xdut.b)=$vl" \
        [bench::options 1e-3] \
        ".control" \
        "set wr_singlescale" "set wr_vecnames" \
        "stop when v(after) > 0.5 when v(cd) < [expr {0.25 * $vdd}]" \
        "tran 100p $stop 0 100p" \
        "wrdata timing.txt v(cd)" \
        ".endc" ".end"] \n]
    bench::run timing $deck

    # Measure from the burst's edges to cd crossing half the supply
    set waves [bench::waves timing]
    set time [dict get $waves time]
    set cd [dict get $waves v(cd)]
    set half [expr {$vdd / 2}]
    set rise [bucs::first_crossing $time $cd $half 1 $on]
    set fall [bucs::first_crossing $time $cd $half -1 $off]
    bench::figure detect_us [expr {($rise - $on) * 1e6}]
    bench::figure release_us [expr {($fall - $off) * 1e6}]
}
