# Whole channel from standby: OOK bits into the flip-flop
lappend auto_path [file join [file dirname [info script]] .. scripts]
package require bucs::bench

bench::main {
    # Trim, then scale the source for 40 mV at the pin
    set trim [bench::trim]
    set code [dict get $trim code]
    set setup [bench::corner_setup $trim corner]
    set amplitude [expr {0.040 / [dict get $setup pin]}]

    # Leave standby, give the bias 4 us, then send 1 0 1 at 500 kbit/s.
    # Detect and release have rows of their own, so a bit only has to outlast
    # them. A 2 us bit leaves 1 us from each edge to its sample, 1.6 times
    # the slowest release of the locked corners (0.63 us at slow).
    set bits {1 0 1}
    set bit_time 2e-6
    set exit 0.2e-6
    set first 4.2e-6
    set edge 10e-9
    set envelope [list 0 0]
    set samples {}
    set index 0
    foreach bit $bits {
        set begin [expr {$first + $index * $bit_time}]
        set level [expr {$bit ? $amplitude : 0}]
        lappend envelope $begin [lindex $envelope end] [expr {$begin + $edge}] $level
        lappend samples [expr {$begin + $bit_time / 2}]
        incr index
    }

    # Clock each bit in at its middle and end the run once the last one is read
    set stop [expr {[lindex $samples end] + 0.25e-6}]
    lappend envelope $stop [lindex $envelope end]

    # reltol 1e-3 halves the run, and at tt it gave the same bits as 1e-4 with
    # the edges of dout and cd within 1 ns. The steps are trapezoidal, of at
    # most a twelfth of the carrier period (192 ps at 433.92 MHz, 91 ps at
    # 915 MHz), as in the timing bench. Longer trapezoidal steps, up to
    # 500 ps, kept the flip-flop from falling at a clock edge; at a twelfth
    # of the period it read 1 0 1 at 433.92 MHz, fast, and 915 MHz, tt.
    set step [bench::carrier_step 12]
    set deck [join [list "* OOK channel" [bench::header] [bench::netlist] \
        [bench::macro $code [list 0 0 $exit 0 [expr {$exit + 1e-9}] 1]] \
        [bench::clock_edges $samples] \
        [bench::tone $envelope] \
        [bench::options 1e-3 trap] \
        ".control" \
        "set wr_singlescale" "set wr_vecnames" \
        "save v(qdout) v(clk)" \
        "tran $step $stop 0 $step" \
        "wrdata ook.txt v(qdout) v(clk)" \
        ".endc" ".end"] \n]
    bench::run ook $deck

    # Read the flip-flop 200 ns after each clock edge
    set waves [bench::waves ook]
    set half [expr {[bench::header_vdd [bench::header]] / 2}]
    set times {}
    foreach sample $samples {lappend times [expr {$sample + 0.2e-6}]}
    set got [bucs::sample_levels [dict get $waves time] [dict get $waves v(qdout)] $times $half]
    puts "ook: sent $bits, received $got"
    bench::figure bit_errors [bucs::bit_errors $got $bits]
}
