# Trim search co-simulated with the model
lappend auto_path [file join [file dirname [info script]] .. scripts]
package require bucs::bench
package require bucs::cosim

# The settle count is the trim search bench's, which leaves the model's rails
# the 5 us that they need after en rises. The listen window (0.5 us) is
# longer than the model takes to detect a tone 1 mV above its threshold, and
# the expected codes come from trials of the same length.
namespace eval cosim {
    variable settle 60
    variable listen 6
    variable period 100e-9
    variable target 0.025
    variable trials {}
    variable count 0

    # Die offsets in volts. At -20 mV even code 31 detects, and at -30 mV
    # and +25 mV the die lies well outside the code range at either end.
    variable offsets {-0.020 -0.005 0.005 0.011 -0.030 0.025}

    # One die in the 915 MHz setting: a 915 MHz reference tone and the
    # model's parameters that the model bench printed at tt in that setting
    # (signoff sim signoff/bucs915.toml model --corner tt, extracted core,
    # band pin high). The other cases use the model's defaults.
    variable band915 {
        vm 0.569923 rest_distance 0.0077645 code_step 0.000515126 bs_step 0.00309302
        cfb 2.06243e-12 cg 1.30041e-13 cgo 2.26851e-14 gm 0.00295829 gm_delay 1.18266e-11
        co 2.80132e-14 buffer_time 4.57041e-10 buffer_knee 0.418619 raid 5396.83
        rrail 71741.9 crail 5.5656e-12 trip 0.56867 gain 30.859 tail_low 0.0678506
        tail_high 0.0762335 buffer_trip 0.611966 buffer_gain 17.1209
        buffer_tail_low 0.0532457 buffer_tail_high 0.0571335 release_time 3.11263e-07
        cd_delay 1.79333e-07 slicer_trip 0.672503 slicer_release 0.8016 cx 1.04907e-12
        kdis 0.000420197 vtdis 0.384369 cd_trip 0.6
    }

    # Cases: offset, carrier (empty for the setting's) and model parameters
    variable cases {}
    foreach offset $offsets {lappend cases [list $offset "" {}]}
    lappend cases [list 0.0 915e6 $band915]

    # Parameters of the case being run
    variable parameters {}
}

# Supply, trim pins through 1 kohm from rails, and the model with an offset
proc cosim::instance {code offset} {
    set lines [list "vmacro vdd 0 {vdd}"]
    for {set bit 0} {$bit < 5} {incr bit} {
        set level [expr {($code >> $bit) & 1 ? "{vdd}" : "0"}]
        lappend lines "vrail$bit rail$bit 0 $level" "rcode$bit code$bit rail$bit 1k"
    }
    lappend lines "venin enin 0 {vdd}" "ren en enin 1k"
    lappend lines [model $offset]
    return [join $lines \n]
}

proc cosim::model {offset} {
    variable parameters
    set card ".model bucs_model bucs offset=[format %.6g $offset]"
    dict for {name value} $parameters {
        append card "\n+ $name=[format %.6g $value]"
    }
    return [join [list "ndut rfin en code4 code3 code2 code1 code0 dout cd vdd 0 bucs_model" $card] \n]
}

# Pin over source amplitude of the model from a small tone
proc cosim::pin_ratio {header osdi} {
    return [bench::model_pin_ratio pin_ratio [join [list $header [instance 16 0]] \n] $osdi 50p]
}

# Return 1 when the model, at rest with the code set, detects a tone of the
# given pin amplitude within the search's listen window. The window ends
# where the search samples cd, two clock cycles ahead of its last count,
# and allows 4 ns for the bridges.
proc cosim::detects {header osdi pin offset code amplitude} {
    variable trials
    variable count
    variable listen
    variable period
    set key [format "%.6g %d %.9g %s" $offset $code $amplitude $bench::tone_carrier]
    if {[dict exists $trials $key]} {
        return [dict get $trials $key]
    }

    incr count
    set level [expr {$amplitude / $pin}]
    set stop [expr {21e-9 + ($listen - 1) * $period - 4e-9}]
    set vdd [bench::header_vdd $header]
    set deck [join [list "* model detect trial" $header [instance $code $offset] \
        [bench::tone [list 0 0 20n 0 21n $level $stop $level]] [bench::options] \
        ".control" "pre_osdi $osdi" \
        "stop when v(cd) > [expr {0.75 * $vdd}]" \
        "tran 50p $stop 0 50p" \
        "meas tran cd_max max v(cd)" \
        "echo \"trial_ok = 1\"" \
        ".endc" ".end"] \n]
    set figures [bench::figures_of trial_$count $deck {cd_max trial_ok}]
    set answer [expr {[dict get $figures cd_max] > $vdd / 2.0 ? 1 : 0}]
    dict set trials $key $answer
    return $answer
}

proc cosim::detects_code {header osdi pin offset amplitude code} {
    return [detects $header $osdi $pin $offset $code $amplitude]
}

# Threshold of one code at the pin. The first trial falls on the target, so
# the estimate lies on the same side of it as that trial. The end codes get
# a wide bracket because a die out of range leaves them far from the target,
# and one whose rest bias detects with no carrier is taken as 0 V, as the
# model bench records it.
proc cosim::threshold {header osdi pin offset code} {
    variable target
    set command [list cosim::detects $header $osdi $pin $offset $code]
    if {$code == 0 || $code == 31} {
        if {[{*}$command $target] && [{*}$command 0.5e-3]} {
            return 0.0
        }
        set lo 0.001
        set hi [expr {2 * $target - $lo}]
        set steps 6
    } else {
        set lo [expr {$target - 0.002}]
        set hi [expr {$target + 0.002}]
        set steps 5
    }
    return [bucs::bisect $lo $hi $steps $command]
}

# Expected code and flag of a die from the model's thresholds around the
# crossing of the target
proc cosim::expect {header osdi pin offset} {
    variable target
    set miss [cosim::first_miss [list cosim::detects_code $header $osdi $pin $offset $target]]

    # Bisect the codes on both sides of the crossing
    set thresholds {}
    foreach code [list [expr {$miss - 1}] $miss] {
        if {$code >= 0 && $code <= 31} {
            dict set thresholds $code [threshold $header $osdi $pin $offset $code]
        }
    }
    return [list $thresholds [cosim::expected $thresholds $target]]
}

# Build the search with the bench's counts
proc cosim::build {dir} {
    variable settle
    variable listen
    set vvp [file join $dir search.vvp]
    set sources [list [file join $bench::root rtl bucs_trim.sv] [file join $bench::root benches cosim_search.sv]]
    puts "bench: building $vvp"
    flush stdout
    if {[catch {exec iverilog -g2012 -Wall -P cosim_search.SETTLE=$settle -P cosim_search.LISTEN=$listen \
            -s cosim_search -o $vvp {*}$sources 2>@1} message]} {
        error "iverilog failed: $message"
    }
    if {![file exists $vvp]} {
        error "iverilog left no $vvp"
    }
    return $vvp
}

# Compile a Verilog-A file into the run folder
proc cosim::compile {source dir} {
    set osdi [file join $dir [file rootname [file tail $source]].osdi]
    puts "bench: compiling $source"
    flush stdout
    exec openvaf $source -o $osdi 2>@1
    if {![file exists $osdi]} {
        error "openvaf left no $osdi"
    }
    return $osdi
}

# Run the search on the model with one offset and return its result
proc cosim::search {header osdi bound vvp pin offset tag} {
    variable settle
    variable listen
    variable period
    variable target
    set vdd [bench::header_vdd $header]
    set half [expr {$vdd / 2.0}]
    set codes {code4 code3 code2 code1 code0}
    set fuses {fuse4 fuse3 fuse2 fuse1 fuse0}

    # Every code of a full scan, with room to spare
    set cycles [expr {32 * (2 * $settle + $listen + 5) + 20}]
    set stop [expr {$cycles * $period}]

    set digital {}
    foreach name [concat $codes en tone $fuses done range] {
        lappend digital ${name}_d
    }
    set lines [list "* trim search co-simulation, $tag" $header "vmacro vdd 0 {vdd}"]

    lappend lines "* 10 MHz clock and a reset released between its edges"
    lappend lines "vclock clock 0 pulse(0 {vdd} 50n 1n 1n 49n $period)"
    lappend lines "vreset reset 0 pwl(0 0 120n 0 121n {vdd})"

    lappend lines "* search in Icarus between bridges"
    lappend lines ".model logic_in adc_bridge in_low=$half in_high=$half"
    lappend lines ".model pin_drive dac_bridge out_low=0 out_high=$vdd t_rise=1n t_fall=1n"
    lappend lines ".model unit_level dac_bridge out_low=0 out_high=1 t_rise=1n t_fall=1n"
    # ngspice lowercases the model card's strings, quoted or not, so a path
    # with capitals would not be found; the search lies in the run folder,
    # where ngspice runs, and is named by its file name alone
    if {[file normalize [file dirname $vvp]] ne [file normalize [bench::env DIR]]} {
        error "the search $vvp is not in the run folder"
    }
    lappend lines ".model trim_search d_cosim simulation=\"ivlng\" sim_args=\[\"[file tail $vvp]\"\]"
    lappend lines "ainputs \[clock reset cd\] \[clock_d reset_d cd_d\] logic_in"
    lappend lines "asearch \[clock_d reset_d cd_d\] \[[join $digital]\] trim_search"
    lappend lines "apins \[[join [lrange $digital 0 5]]\] \[[join [lmap name [concat $codes en] {set name ${name}_drive}]]\] pin_drive"
    lappend lines "alevels \[[join [lrange $digital 6 end]]\] \[tone [join $fuses] done range\] unit_level"

    lappend lines "* model pins through 1 kohm from the bridges"
    foreach name [concat $codes en] {
        lappend lines "r$name $name ${name}_drive 1k"
    }
    lappend lines [model $offset]

    lappend lines "* reference tone while tone_on is high, and its step bound"
    lappend lines "venvelope envelope 0 [format %.9g [expr {$target / $pin}]]"
    lappend lines "bsource source 0 v = v(envelope)*v(tone)*sin(6.283185307*[bench::carrier]*time)"
    lappend lines "rsource source rfin 500"
    lappend lines "nbound tone carrier_bound"
    lappend lines ".model carrier_bound step_bound fine=50p coarse=5n"

    lappend lines [bench::options] ".control" "pre_osdi $osdi" "pre_osdi $bound"
    lappend lines "save v(done) v(range) [join [lmap name $fuses {format v(%s) $name}]]"
    lappend lines "stop when v(done) > 0.9"
    lappend lines "tran 50p $stop 0 5n"
    lappend lines "let last = length(time) - 1" "let end_s = time\[last\]" "echo \"end_s = \$&end_s\""
    foreach name [concat $fuses done range] {
        lappend lines "let ${name}_end = v($name)\[last\]" "echo \"${name}_end = \$&${name}_end\""
    }
    lappend lines ".endc" ".end"

    set log [bench::run search_$tag [join $lines \n]]
    return [cosim::search_result [bucs::parse_figures $log]]
}

bench::main {
    set header [bench::header]
    set dir [bench::env DIR]

    # Build the search and compile the model and the step bound
    set vvp [cosim::build $dir]
    set osdi [cosim::compile [file join $bench::root model bucs.va] $dir]
    set bound [cosim::compile [file join $bench::root benches step_bound.va] $dir]

    # Measure the pin's share of the source once for each carrier
    set base_pin [cosim::pin_ratio $header $osdi]
    bench::figure pin_ratio $base_pin

    set total 0
    set unfinished 0
    foreach case $cosim::cases {
        lassign $case offset carrier cosim::parameters
        set bench::tone_carrier $carrier
        set tag [format "%+.0fmv" [expr {$offset * 1e3}]]
        set tag [string map {+ p - m} $tag]
        set pin $base_pin
        if {$carrier ne ""} {
            append tag _[format %.0f [expr {$carrier / 1e6}]]mhz
            set pin [cosim::pin_ratio $header $osdi]
        }

        # Take the expected result from the model's own thresholds
        lassign [cosim::expect $header $osdi $pin $offset] thresholds expected
        set curve {}
        dict for {code value} $thresholds {
            lappend curve [format "%d:%.3f" $code [expr {$value * 1e3}]]
        }

        # Run the search and compare
        set result [cosim::search $header $osdi $bound $vvp $pin $offset $tag]
        set away [cosim::code_error $result $expected]
        incr total $away
        if {![dict get $result finished]} {
            incr unfinished
        }
        puts [format "case $tag, offset %+.1f mV: expected code %d flag %d (mV at codes %s, margin %.3f mV),\
            got code %d flag %d, done %d at %.2f us, error %d" \
            [expr {$offset * 1e3}] [dict get $expected code] [dict get $expected flag] [join $curve {, }] \
            [expr {[dict get $expected margin] * 1e3}] [dict get $result code] [dict get $result flag] \
            [dict get $result finished] [expr {[dict get $result end_s] * 1e6}] $away]
        flush stdout
    }

    bench::figure trials $cosim::count
    bench::figure code_error $total
    if {$unfinished} {
        error "$unfinished searches never raised done"
    }
}
