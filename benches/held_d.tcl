# Threshold against a held rest distance
lappend auto_path [file join [file dirname [info script]] .. scripts]
package require bucs::bench

namespace eval held {
    # the two rest distances and the hysteresis step, in volts at g
    variable distances {0.008 0.016}
    variable step 0.0035
    # each threshold is bisected in an 8 mV bracket at the pin, which moves
    # by its width when the threshold lies outside, to 0.0625 mV
    variable bracket_mv 8
    variable halvings 7
}

# The generator with its outputs held: the standby inverter and the replica
# as in bucs_vgen, vl at vm - D and vh at vl + B. Defined ahead of the
# cells, so that the cells' own bucs_vgen is the one that ngspice ignores.
# The extracted core carries its generator flattened, which can't be
# replaced, so the bench runs on the schematic core only.
proc held::generator {distance} {
    variable step
    return [join [list \
        "* held rest distance D = $distance V, B = $step V" \
        ".subckt bucs_vgen vh vl vm code0 code1 code2 code3 code4 band en enb vdd vss" \
        "xenbp enb en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1" \
        "xenbn enb en vss vss sg13_lv_nmos w=1u l=0.13u ng=1" \
        "xreplica vm vm enb vdd vss bucs_replica" \
        "vdl dl vss dc [expr {-$distance}]" \
        "evl vl dl vm vss 1" \
        "vdh dh vss dc [expr {$step - $distance}]" \
        "evh vh dh vm vss 1" \
        "xcvh vh vss cap_cmim w=31.5u l=31.5u" \
        "xcvl vl vss cap_cmim w=31.5u l=31.5u" \
        ".ends bucs_vgen"] \n]
}

# The cells must instantiate bucs_vgen, or the held generator is not used
proc held::check_cells {} {
    set text [bench::Slurp [bench::env NETLIST]]
    if {![regexp -line -nocase {^x\S*\s.*\sbucs_vgen\s*$} $text]} {
        error "the cells do not instantiate bucs_vgen, so the rest distance can't be held: run with --schematic"
    }
}

# Threshold at the pin in volts for one held rest distance, with the pin
# ratio. The bracket starts at the pin amplitude that puts D on g, or at the
# given guess, and moves by its width up to six times.
proc held::threshold {distance tag {guess ""}} {
    variable bracket_mv
    variable halvings
    set header "[bench::header]\n[generator $distance]"
    set code $bench::mid_code
    set vl [dict get [bench::rest_point $code vl $tag 0 $header] vl]
    set ratios [bench::input_gain $header $code $vl $tag]
    set pin [dict get $ratios pin]
    set start [expr {$guess eq "" ? $distance / [dict get $ratios gate] : $guess - 0.5e-3 * $bracket_mv}]
    set lo [expr {$start / $pin}]
    set hi [expr {($start + $bracket_mv * 1e-3) / $pin}]
    set ::bench::trials 0
    set found [bucs::bisect $lo $hi $halvings [list ::bench::trial_at $header $code $vl $tag] 6]
    return [list [expr {$found * $pin}] $pin]
}

# Slope c and offset e in volts of the line through two thresholds at the
# pin against the rest distance at g: c is in volts at the pin for each
# volt of D at g
proc held::line {d1 thr1 d2 thr2} {
    foreach value [list $d1 $thr1 $d2 $thr2] {
        if {![string is double -strict $value]} {error "not a number: \"$value\""}
    }
    if {$d1 == $d2} {error "the two rest distances are the same: $d1"}
    set c [expr {($thr2 - $thr1) / double($d2 - $d1)}]
    return [list $c [expr {$thr1 - $c * $d1}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    bench::main {
        held::check_cells
        lassign $held::distances d1 d2
        lassign [held::threshold $d1 d1] thr1 pin1
        lassign [held::threshold $d2 d2 [expr {$thr1 * $d2 / $d1}]] thr2 pin2
        lassign [held::line $d1 $thr1 $d2 $thr2] c e
        bench::figure thr_d1_mv [expr {$thr1 * 1e3}]
        bench::figure thr_d2_mv [expr {$thr2 * 1e3}]
        bench::figure pin_ratio $pin1
        bench::figure c $c
        bench::figure e_mv [expr {$e * 1e3}]
    }
}
