# Detection chain gain
lappend auto_path [file join [file dirname [info script]] .. scripts]
package require bucs::bench

namespace eval chain {
    variable carriers {433.92e6 915e6}
    variable tags {433 915}
    # the bias sweeps: the coarse one's range and both steps, in volts
    variable sweep_lo 0.2
    variable sweep_hi 0.9
    variable coarse 0.5e-3
    variable fine 2.5e-6
}

# The macro with g, o and ob brought out: bucs_top as the product has it,
# under another name with those nodes added to its ports
proc chain::top {} {
    set lines [bench::subckt_lines [bench::Slurp [file join $bench::root ip bucs_top.spice]] bucs_top]
    lset lines 0 "[regsub {^\.subckt\s+bucs_top} [lindex $lines 0] {.subckt chain_top}] g o ob"
    lset lines end ".ends chain_top"
    return [join $lines \n]
}

# The deck: the product's pins as bench::macro drives them, with its
# instance of bucs_top swapped for chain_top. g's bias comes through a 1 GH
# inductor, which leaves g to the carrier at every printed frequency. Two DC
# sweeps of that bias, the second 200 times finer, put ob at half the
# supply, so that the main amplifier and the buffer both sit where the
# carrier moves them. The static gain over each carrier's gain is the slope
# c of threshold = c D + e (doc/threshold.rst).
proc chain::deck {header} {
    variable carriers
    variable sweep_lo
    variable sweep_hi
    variable coarse
    variable fine
    set vdd [bench::header_vdd $header]
    set macro [bench::swap_instance [bench::macro $bench::mid_code high 0] \
        "xdut rfin en band code4 code3 code2 code1 code0 dout cd vdd 0 g o ob chain_top"]
    set body {}
    set points [list 1e5 dc]
    foreach frequency $carriers tag $chain::tags {lappend points $frequency $tag}
    foreach {frequency tag} $points {
        lappend body "ac lin 1 $frequency $frequency"
        lappend body "let o_gain = mag(v(o)) / mag(v(g))"
        lappend body "let ob_gain = mag(v(ob)) / mag(v(g))"
        lappend body "echo \"o_gain_$tag = \$&o_gain\""
        lappend body "echo \"ob_gain_$tag = \$&ob_gain\""
    }
    return [join [list "* detection chain gain" $header [bench::netlist] [top] $macro \
        "* carrier through the source resistance and Cfb" \
        "vsource source 0 dc 0 ac 1" \
        "rsource source rfin 500" \
        "* g's bias, through a 1 GH inductor" \
        "vbias bias 0 dc [expr {$vdd / 2}]" \
        "lbias bias g 1e9" \
        [bench::options] \
        ".control" \
        "dc vbias $sweep_lo $sweep_hi $coarse" \
        "meas dc g_coarse when v(ob)=[expr {$vdd / 2}] cross=1" \
        "let fine_lo = g_coarse - [expr {2 * $coarse}]" \
        "let fine_hi = g_coarse + [expr {2 * $coarse}]" \
        "dc vbias \$&fine_lo \$&fine_hi $fine" \
        "meas dc g_fine when v(ob)=[expr {$vdd / 2}] cross=1" \
        "alter vbias dc = \$&g_fine" \
        "op" \
        "let ob_bias = v(ob)" "let g_bias = v(g)" "let o_bias = v(o)" "let supply = -i(vmacro)" \
        "echo \"ob_bias = \$&ob_bias\"" "echo \"g_bias = \$&g_bias\"" \
        "echo \"o_bias = \$&o_bias\"" "echo \"supply_a = \$&supply\"" \
        {*}$body \
        ".endc" ".end"] \n]
}

# Figures from the deck's output: the biases and supply current, both gains
# at 100 kHz and at each carrier, and the static gain over each carrier's.
# Fails when ob was not brought within 5% of the supply from its half.
proc chain::figures {log vdd} {
    variable tags
    set names {ob_bias g_bias o_bias supply_a}
    foreach tag [list dc {*}$tags] {lappend names o_gain_$tag ob_gain_$tag}
    set found [bucs::parse_figures $log]
    foreach name $names {
        if {![dict exists $found $name] || ![string is double -strict [dict get $found $name]]} {
            error "chain gain: no number $name in the output"
        }
    }
    if {abs([dict get $found ob_bias] - $vdd / 2) > 0.05 * $vdd} {
        error "the bias sweeps left ob at [dict get $found ob_bias] V, not within 5% of the supply from its half"
    }
    set result [dict create g_bias [dict get $found g_bias] o_bias [dict get $found o_bias] \
        supply_ua [expr {[dict get $found supply_a] * 1e6}]]
    foreach tag [list dc {*}$tags] {
        dict set result o_gain_$tag [dict get $found o_gain_$tag]
        dict set result ob_gain_$tag [dict get $found ob_gain_$tag]
    }
    foreach tag $tags {
        dict set result o_ratio_$tag [expr {[dict get $found o_gain_dc] / [dict get $found o_gain_$tag]}]
        dict set result ob_ratio_$tag [expr {[dict get $found ob_gain_dc] / [dict get $found ob_gain_$tag]}]
    }
    return $result
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    bench::main {
        set header [bench::header]
        set log [bench::run chain [chain::deck $header]]
        dict for {name value} [chain::figures $log [bench::header_vdd $header]] {
            bench::figure $name $value
        }
    }
}
