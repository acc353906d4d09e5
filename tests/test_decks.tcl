# Deck tests on stand-in circuits

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {body pass skip error} {*}$argv

set here [file dirname [file normalize [info script]]]
if {![info exists ::env(PDK_ROOT)]} {set ::env(PDK_ROOT) /nonexistent}
lappend auto_path [file join $here .. scripts]
package require bucs::bench
set benches [file join $here .. benches]
set cases [file join $here cases]
set work [makeDirectory decks]

# Keep any user start-up file out of the runs
set file [open [file join $work .spiceinit] w]
puts $file "set ng_nomodcheck"
close $file
set ::env(SPICE_USERINIT_DIR) $work

proc Slurp {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

proc Spit {path text} {
    set file [open $path w]
    puts $file $text
    close $file
}

# Run a bench deck in a folder of its own, with stand-ins in place of the
# macro, the core, the buffer, the generator and the kit's cells, and the
# given parameters in place of the corner. Return the figures, then fail on
# any ngspice error.
proc Figures {deck tag parameters {top standin_top.spice} {core standin_core.spice}} {
    global benches cases work
    set folder [file join $work $tag]
    file mkdir $folder
    set map [list \
        {$ROOT/ip/bucs_top.spice} [file join $cases $top] \
        {$ROOT/ip/bucs_core.spice} [file join $cases $core] \
        {$ROOT/ip/bucs_buffer.spice} [file join $cases standin_buffer.spice] \
        {$ROOT/ip/bucs_vgen.spice} [file join $cases standin_loop.spice] \
        {$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice} \
        [file join $cases standin_cells.spice]]
    Spit [file join $folder stimulus.spice] [string map $map [Slurp [file join $benches stimulus.spice]]]

    # The corner's lines go under the title line, as signoff puts them
    set lines [split [string map $map [Slurp [file join $benches $deck.sp]]] \n]
    set corner [list ".temp 27" ".param vdd=1.2" ".param band=0"]
    dict for {name value} $parameters {lappend corner ".param $name=$value"}
    Spit [file join $folder $deck.sp] [join [list [lindex $lines 0] {*}$corner {*}[lrange $lines 1 end]] \n]

    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $deck.sp > $deck.log 2> $deck.err} message]
    cd $here
    if {$status} {
        error "ngspice failed on $tag: $message"
    }
    set log [Slurp [file join $folder $deck.log]]
    set figures [bucs::parse_figures $log]
    bench::check_output $tag $log [Slurp [file join $folder $deck.err]]
    return $figures
}

# Match {tolerance expected} against the actual value
proc Within {expected actual} {
    foreach pair $expected value $actual {
        lassign $pair tolerance wanted
        if {![string is double -strict $value] || abs($value - $wanted) > $tolerance} {
            return 0
        }
    }
    return 1
}
customMatch within Within

# Settling time in us of one node that starts at a level, falls towards 0 V
# in standby, then charges towards its final value from the en edge at 0.2 us.
# The edge takes 1 ns, so it acts as a step half-way along it.
proc Settle {start final tau} {
    set step 0.2005e-6
    set level [expr {$start * exp(-$step / $tau)}]
    return [expr {($step - 0.2e-6 + $tau * log(abs($level - $final) / 1e-3)) * 1e6}]
}

# Stand-in settings
set loads {active_a 200e-6 leak_ohm 400e6 dout_v 0.25 cd_v 0.125}

# g slowest, towards levels near mid-rail, so the start from low is worst
set slowGate [dict merge $loads {
    vh_final 0.62 vl_final 0.58 vm_final 0.6 g_final 0.58
    vh_tau 100n vl_tau 150n g_tau 300n}]

# vh slowest, towards low levels, so the start from high is worst
set slowHigh [dict merge $loads {
    vh_final 0.12 vl_final 0.08 vm_final 0.1 g_final 0.08
    vh_tau 300n vl_tau 150n g_tau 100n}]

# settle

test settle-1.1 {each start reads its slowest node, g here, and the worst is the start from low} -body {
    set figures [Figures settle gate $slowGate]
    lmap name {settle_low_us settle_high_us settle_bias_us settle_us} {dict get $figures $name}
} -match within -result [list \
    [list 0.002 [Settle 0 0.58 300e-9]] \
    [list 0.002 [Settle 1.2 0.58 300e-9]] \
    [list 0.002 [Settle 0.62 0.58 300e-9]] \
    [list 0.002 [Settle 0 0.58 300e-9]]]

test settle-1.2 {vh slowest, and the worst is the start from high} -body {
    set figures [Figures settle high $slowHigh]
    lmap name {settle_low_us settle_high_us settle_us} {dict get $figures $name}
} -match within -result [list \
    [list 0.002 [Settle 0 0.12 300e-9]] \
    [list 0.002 [Settle 1.2 0.12 300e-9]] \
    [list 0.002 [Settle 1.2 0.12 300e-9]]]

test settle-2.1 {a macro without vh fails} -setup {
    set top [Slurp [file join $cases standin_top.spice]]
    Spit [file join $work no_vh.spice] [string map {"tvh vh" "tvh vhx" "cvh vh" "cvh vhx"} $top]
} -body {
    Figures settle no_vh $slowGate [file join $work no_vh.spice]
} -returnCodes error -result {ngspice failed on no_vh: child process exited abnormally}

# coresettle

# Settling time in us of g in the detected start of the core alone. g starts
# at vh_final and heads back for it from the en edge until doutb rises, when
# the release node has charged half-way through 300 kohm and 1 pF, and only
# then charges towards its final value.
proc Released {high final tau} {
    set step 0.2005e-6
    set release [expr {300e3 * 1e-12 * log(2)}]
    set level [expr {$high * exp(-$step / $tau)}]
    set level [expr {$high - ($high - $level) * exp(-$release / $tau)}]
    return [expr {($step - 0.2e-6 + $release + $tau * log(abs($level - $final) / 1e-3)) * 1e6}]
}

# g far below vh, so the detected start is worst
set slowRelease [dict merge $loads {
    vh_final 1.0 vl_final 0.9 vm_final 0.95 g_final 0.1
    vh_tau 100n vl_tau 150n g_tau 300n}]

test coresettle-1.1 {g slowest towards mid-rail, and the worst is the start from low} -body {
    set figures [Figures coresettle gate $slowGate]
    lmap name {settle_low_us settle_high_us settle_detected_us settle_us} {dict get $figures $name}
} -match within -result [list \
    [list 0.002 [Settle 0 0.58 300e-9]] \
    [list 0.002 [Settle 1.2 0.58 300e-9]] \
    [list 0.002 [Released 0.62 0.58 300e-9]] \
    [list 0.002 [Settle 0 0.58 300e-9]]]

test coresettle-1.2 {vh slowest, and the worst is the start from high} -body {
    set figures [Figures coresettle high $slowHigh]
    lmap name {settle_low_us settle_high_us settle_detected_us settle_us} {dict get $figures $name}
} -match within -result [list \
    [list 0.002 [Settle 0 0.12 300e-9]] \
    [list 0.002 [Settle 1.2 0.12 300e-9]] \
    [list 0.002 [Settle 0.12 0.12 300e-9]] \
    [list 0.002 [Settle 1.2 0.12 300e-9]]]

test coresettle-1.3 {doutb held low after the en edge makes the detected start worst} -body {
    set figures [Figures coresettle release $slowRelease]
    lmap name {settle_low_us settle_high_us settle_detected_us settle_us} {dict get $figures $name}
} -match within -result [list \
    [list 0.002 [Settle 0 0.1 300e-9]] \
    [list 0.002 [Settle 1.2 0.1 300e-9]] \
    [list 0.002 [Released 1.0 0.1 300e-9]] \
    [list 0.002 [Released 1.0 0.1 300e-9]]]

# A 3 mV ring at 2 MHz in series with g last leaves the 1 mV band asin(1/3)
# of a cycle before the end of the 11 us run.
test coresettle-2.1 {a g that rings to the end reads the whole run, over the limit} -setup {
    set core [Slurp [file join $cases standin_core.spice]]
    Spit [file join $work ringing.spice] [string map [list \
        "rg tg g 1k" "rg tg inner 1k\nbring g inner v = 3m*v(on)*sin(2*3.14159265*2e6*time)" \
        "cg g vss" "cg inner vss"] $core]
} -body {
    dict get [Figures coresettle ringing $slowGate standin_top.spice [file join $work ringing.spice]] settle_us
} -match within -result [list [list 0.005 [expr {11 - asin(1 / 3.0) / (2 * acos(-1) * 2) - 0.2}]]]

test coresettle-2.2 {a core without vh fails} -setup {
    set core [Slurp [file join $cases standin_core.spice]]
    Spit [file join $work core_no_vh.spice] [string map {"rvh tvh vh" "rvh tvh vhx" "cvh vh" "cvh vhx"} $core]
} -body {
    Figures coresettle core_no_vh $slowGate standin_top.spice [file join $work core_no_vh.spice]
} -returnCodes error -result {ngspice failed on core_no_vh: child process exited abnormally}

# power and standby

test power-1.1 {supply power of the enabled stand-in, 200 uA and 400 Mohm at 1.2 V} -body {
    dict get [Figures power power $slowGate] active_uw
} -match within -result {{0.01 239.997}}

test standby-1.1 {standby power and output levels of the stand-in} -body {
    set figures [Figures standby standby $slowGate]
    lmap name {standby_nw dout_v cd_v} {dict get $figures $name}
} -match within -result {{0.001 3.6} {1e-6 0.25} {1e-6 0.125}}

# loop

test loop-1.1 {one pole with the gate side loaded} -body {
    set figures [Figures loop pole {
        gate_f 0.5p first_s -1m first_ohm 1k first_f 0
        second_s 1m second_ohm 100k second_f 1p}]
    lmap name {unity_gain_mhz phase_margin_deg} {dict get $figures $name}
} -match within -result {{0.2 106.1} {0.05 90.57}}

test loop-1.2 {two poles, the gate side nearly open} -body {
    set figures [Figures loop poles {
        gate_f 1f first_s 1m first_ohm 10k first_f 10p
        second_s -1m second_ohm 10k second_f 0.5p}]
    lmap name {unity_gain_mhz phase_margin_deg} {dict get $figures $name}
} -match within -result {{0.2 67.7} {0.1 26.5}}

test loop-2.1 {a loop gain that never reaches 1 fails} -body {
    Figures loop flat {
        gate_f 1f first_s 1m first_ohm 1k first_f 0
        second_s -1m second_ohm 500 second_f 1p}
} -returnCodes error -result {figure unity_gain_mhz is not a number: "failed"}

cleanupTests
