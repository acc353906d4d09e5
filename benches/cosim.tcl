# Trim search co-simulated with the model
lappend auto_path [file join [file dirname [info script]] .. scripts]
package require bucs::bench
package require bucs::cosim

# The settle count is the trim search bench's, which leaves the model's rails
# the 5 us that they need after en rises. The expected codes come from runs
# of the model with the code held, which see the reference tone as the
# search does: from standby, through the settle count with the tone off, and
# cd read where the search samples it.
namespace eval cosim {
    variable settle 60
    variable listen 6
    variable period 100e-9

    # Search clock: the first rising edge's mid-point, and the time from an
    # edge's mid-point to that of a pin the search drives through its bridges
    # (2.7 ns, read off a search run's en and tone)
    variable clock_edge 50.5e-9
    variable bridge 2.7e-9
    variable target 0.025
    variable answers {}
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
proc cosim::instance {code offset {enable "{vdd}"}} {
    set lines [list "vmacro vdd 0 {vdd}"]
    for {set bit 0} {$bit < 5} {incr bit} {
        set level [expr {($code >> $bit) & 1 ? "{vdd}" : "0"}]
        lappend lines "vrail$bit rail$bit 0 $level" "rcode$bit code$bit rail$bit 1k"
    }
    lappend lines "venin enin 0 $enable" "ren en enin 1k"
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

# Return 1 when the model with the code held detects the reference tone as
# the search sees it. The run starts in standby. en rises at a clock edge,
# the tone comes on at the edge after the settle count, and cd is read at
# the edge whose sample the synchroniser hands to the decision, the listen
# count less one cycle after the tone. The search's own clock counts place
# that en edge at the code's turn in the scan down from 31, and the
# carrier's phase is taken from there, since a tone this close to the
# threshold takes most of the listen window to be detected and its build-up
# depends on the phase at which it starts. The run steps at 10 ps under the
# tone: in the 915 MHz case the model's dout rose 415, 240, 208 and 198 ns
# after the tone at steps of 50, 20, 10 and 5 ps.
proc cosim::held {header osdi bound pin offset code} {
    variable answers
    variable count
    variable settle
    variable listen
    variable period
    variable clock_edge
    variable bridge
    variable target
    set key [format "%.6g %d %s" $offset $code $bench::tone_carrier]
    if {[dict exists $answers $key]} {
        return [dict get $answers $key]
    }

    # Edges of this run, and the search's edge at which en rises for the code
    incr count
    set vdd [bench::header_vdd $header]
    set rise 0.1e-6
    set tone [expr {$rise + ($settle + 1) * $period}]
    set sample [expr {$tone + ($listen - 1) * $period}]
    set turn [expr {1 + ($settle + 1) + (31 - $code) * (2 * $settle + $listen + 5)}]
    set shift [expr {$clock_edge + $turn * $period - $rise}]

    # Pins driven as the bridges drive them, 1 ns ramps centred on the delay
    set start [expr {$bridge - 0.5e-9}]
    set enable "pwl(0 0 [expr {$rise + $start}] 0 [expr {$rise + $start + 1e-9}] {vdd})"
    set gate "pwl(0 0 [expr {$tone + $start}] 0 [expr {$tone + $start + 1e-9}] 1)"
    set deck [join [list "* model held-code trial, code $code" $header [instance $code $offset $enable] \
        "venvelope envelope 0 [format %.9g [expr {$target / $pin}]]" \
        "vtone tone 0 $gate" \
        "bsource source 0 v = v(envelope)*v(tone)*sin(6.283185307*[bench::carrier]*(time+[format %.12g $shift]))" \
        "rsource source rfin 500" \
        "nbound tone carrier_bound" \
        ".model carrier_bound step_bound fine=10p coarse=5n" \
        [bench::options] \
        ".control" "pre_osdi $osdi" "pre_osdi $bound" \
        "tran 10p [expr {$sample + 1e-9}] 0 5n" \
        "meas tran cd_sample find v(cd) at=$sample" \
        "echo \"trial_ok = 1\"" \
        ".endc" ".end"] \n]
    set figures [bench::figures_of held_$count $deck {cd_sample trial_ok}]
    set answer [expr {[dict get $figures cd_sample] > $vdd / 2.0 ? 1 : 0}]
    dict set answers $key $answer
    return $answer
}

# Expected code and flag of a die from held-code runs at the codes around
# the crossing, with the answers that decide it
proc cosim::expect {header osdi bound pin offset} {
    variable answers
    set command [list cosim::held $header $osdi $bound $pin $offset]
    cosim::first_miss $command
    set held {}
    dict for {key answer} $answers {
        lassign $key key_offset code key_carrier
        if {$key_offset == [format %.6g $offset] && $key_carrier eq $bench::tone_carrier} {
            dict set held $code $answer
        }
    }
    return [list $held [cosim::expected $held]]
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
    variable clock_edge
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
    lappend lines "vclock clock 0 pulse(0 {vdd} [expr {$clock_edge - 0.5e-9}] 1n 1n 49n $period)"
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
        lassign [cosim::expect $header $osdi $bound $pin $offset] held expected
        set curve {}
        foreach code [lsort -integer [dict keys $held]] {
            lappend curve "$code:[dict get $held $code]"
        }

        # Run the search and compare
        set result [cosim::search $header $osdi $bound $vvp $pin $offset $tag]
        set away [cosim::code_error $result $expected]
        incr total $away
        if {![dict get $result finished]} {
            incr unfinished
        }
        puts [format "case $tag, offset %+.1f mV: expected code %d flag %d (held-code answers %s),\
            got code %d flag %d, done %d at %.2f us, error %d" \
            [expr {$offset * 1e3}] [dict get $expected code] [dict get $expected flag] [join $curve {, }] \
            [dict get $result code] [dict get $result flag] \
            [dict get $result finished] [expr {[dict get $result end_s] * 1e6}] $away]
        flush stdout
    }

    bench::figure trials $cosim::count
    bench::figure code_error $total
    if {$unfinished} {
        error "$unfinished searches never raised done"
    }
}
