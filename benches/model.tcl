# Model against transistors at the mid code
lappend auto_path [file join [file dirname [info script]] .. scripts]
package require bucs::bench
package require bucs::model

namespace eval model {
    variable code 16
    variable answers {}
    variable instance "xdut rfin en band code4 code3 code2 code1 code0 dout cd vdd 0 bucs_top"
}

# Replace the macro in a deck from bench::macro by other lines
proc model::swap {lines replacement} {
    variable instance
    if {[string first $instance $lines] < 0} {
        error "the macro's instance line is not in the deck"
    }
    return [string map [list $instance $replacement] $lines]
}

# Core, buffer and integrator as in the top level, with the BS-aid held at vl
# by a source on doutb, so that no decision feeds back into the bias
proc model::blocks {code} {
    return [swap [bench::macro $code high 0] [join {
        "xcore rfin g b o doutb vh vl vm code0 code1 code2 code3 code4 band en enb vdd 0 bucs_core"
        "xbuffer o ob en enb vdd 0 bucs_buffer"
        "xinteg ob dout spare cd b vh vl en enb vdd 0 bucs_integ"
        "xwires o ob doutb dout cd b vh vl 0 bucs_wires"
        "vhold doutb 0 {vdd}"
    } \n]]
}

# Sweep g and return the static transfer of the main amplifier and buffer
proc model::static_transfer {header code} {
    set deck [join [list "* static transfer of the core and buffer" $header [bench::netlist] [blocks $code] \
        "vgate g 0 0.5" "vsource rfin 0 0" [bench::options] \
        ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "dc vgate 0.3 0.9 0.2m" \
        "wrdata transfer.txt v(g) v(o) v(ob)" \
        ".endc" ".end"] \n]
    bench::run transfer $deck
    set waves [bench::waves transfer]
    return [model::transfer [dict get $waves v(g)] [dict get $waves v(o)] [dict get $waves v(ob)] [bench::header_vdd $header]]
}

# Drive g and then o at the carrier with the core and buffer at the point
# where ob crosses half the supply, and split their loads
proc model::small_signal_run {header code transfer} {
    set frequency [bench::setting carrier]

    # Print the real and imaginary parts of each source's current and of ob
    set names {}
    set measure {}
    foreach run {a b} {
        set lines {}
        foreach {vector quantity} {vsource i(vsource) vgate i(vgate) vo i(vo) ob v(ob)} {
            lappend names ${run}_${vector}_re ${run}_${vector}_im
            lappend lines "let ${run}_${vector}_re = real($quantity)" "let ${run}_${vector}_im = imag($quantity)" \
                "print ${run}_${vector}_re ${run}_${vector}_im"
        }
        dict set measure $run $lines
    }

    set deck [join [list "* core and buffer at the carrier" $header [bench::netlist] [blocks $code] \
        "vgate g 0 dc [dict get $transfer pair] ac 1" "vo o 0 dc [dict get $transfer buffer_trip]" \
        "vsource rfin 0 0" [bench::options] \
        ".control" "set num_threads=1" \
        "ac lin 1 $frequency $frequency" {*}[dict get $measure a] \
        "alter @vgate\[acmag\] = 0" "alter @vo\[acmag\] = 1" \
        "ac lin 1 $frequency $frequency" {*}[dict get $measure b] \
        ".endc" ".end"] \n]
    set figures [bench::figures_of carrier $deck $names]
    set driven_gate {}
    set driven_out {}
    foreach vector {vsource vgate vo} {
        dict set driven_gate $vector [list [dict get $figures a_${vector}_re] [dict get $figures a_${vector}_im]]
    }
    foreach vector {vgate vo ob} {
        dict set driven_out $vector [list [dict get $figures b_${vector}_re] [dict get $figures b_${vector}_im]]
    }
    set omega [expr {2 * acos(-1) * $frequency}]
    return [model::small_signal $omega $driven_gate $driven_out [dict get $transfer buffer_gain]]
}

# Sweep o with ob held at half the supply and return the buffer's knee
proc model::buffer_knee {header code transfer} {
    set trip [dict get $transfer buffer_trip]
    set span 0.12
    set deck [join [list "* buffer drive" $header [bench::netlist] [blocks $code] \
        "vgate g 0 dc [dict get $transfer pair]" "vo o 0 dc $trip" "vob ob 0 dc {vdd / 2}" "vsource rfin 0 0" \
        [bench::options] \
        ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "dc vo [expr {$trip - $span - 0.01}] [expr {$trip + $span + 0.01}] 2m" \
        "wrdata drive.txt i(vob)" \
        ".endc" ".end"] \n]
    bench::run drive $deck
    set waves [bench::waves drive]
    return [model::knee [dict get $waves v-sweep] [dict get $waves i(vob)] $trip $span]
}

# Feed a current into b with the BS-aid at vl and return the rails' source
proc model::rail_run {header code} {
    set lines {}
    foreach {name frequency} {low 1e4 middle 1e6 high 1e8} {
        lappend lines "ac lin 1 $frequency $frequency" \
            "let ${name}_re = real(v(b))" "let ${name}_im = imag(v(b))" "print ${name}_re ${name}_im"
    }
    set deck [join [list "* source impedance at b" $header [bench::netlist] [blocks $code] \
        "iinject 0 b dc 0 ac 1" "vsource rfin 0 0" [bench::options] \
        ".control" "set num_threads=1" {*}$lines ".endc" ".end"] \n]
    set figures [bench::figures_of rail $deck {low_re low_im middle_re middle_im high_re high_im}]
    set impedance {}
    foreach name {low middle high} {
        dict set impedance $name [list [dict get $figures ${name}_re] [dict get $figures ${name}_im]]
    }
    return [model::rail [dict get $impedance low] [dict get $impedance middle] [expr {2 * acos(-1) * 1e6}] \
        [dict get $impedance high]]
}

# Supplies and enable of the integrator run alone, with the nodes of its
# BS-aid kick cancellation held at mid-rail
proc model::integrator_supplies {} {
    return [join {
        "vmacro vdd 0 {vdd}" "vdigital vddd 0 {vdd}"
        "venin enin 0 {vdd}" "xenbuf en enin vddd 0 sg13g2_buf_1" "xenbinv enb en vddd 0 sg13g2_inv_1"
        "vrails rails 0 {vdd/2}"
    } \n]
}

# The integrator with x brought out as a pin, as a subcircuit bucs_integ_x
proc model::integrator_probe {} {
    set file [open [bench::env NETLIST]]
    set text [read $file]
    close $file
    if {![regexp {(?s)\n\.subckt bucs_integ ob dout doutb cd b vh vl en enb vdd vss\s*\n(.*?)\n\.ends bucs_integ} $text -> body]} {
        error "the netlist has no bucs_integ with the pins ob dout doutb cd b vh vl en enb vdd vss"
    }
    if {![regexp -line {^\S+ x } $body]} {
        error "bucs_integ has no device on x"
    }
    return ".subckt bucs_integ_x ob dout doutb cd b vh vl en enb vdd vss x\n$body\n.ends bucs_integ_x"
}

# Ramp x down and up through slicer D at 1 V/us with ob low, and return x
# where dout crosses half the supply each way: slicer_trip as x falls and
# slicer_release as x rises. At this rate x moves 1 mV in each nanosecond
# of the slicer's delay.
proc model::slicer_run {header} {
    set vdd [bench::header_vdd $header]
    set turn [expr {$vdd * 1e-6}]
    set deck [join [list "* slicer D trips" $header [bench::netlist] [model::integrator_probe] \
        [model::integrator_supplies] \
        "vob ob 0 0" "vx x 0 pwl(0 {vdd} $turn 0 [expr {2 * $turn}] {vdd})" \
        "xinteg ob dout doutb cd rails rails rails en enb vdd 0 x bucs_integ_x" \
        [bench::options] \
        ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "save v(x) v(dout)" \
        "tran 100p [expr {2 * $turn}] 0 100p" \
        "wrdata slicer.txt v(x) v(dout)" \
        ".endc" ".end"] \n]
    bench::run slicer $deck
    set waves [bench::waves slicer]
    set time [dict get $waves time]
    set x [dict get $waves v(x)]
    set dout [dict get $waves v(dout)]
    set half [expr {$vdd / 2.0}]
    set rise [bucs::first_crossing $time $dout $half 1 0]
    set fall [bucs::first_crossing $time $dout $half -1 $turn]
    return [dict create slicer_trip [bucs::Interpolate $time $x $rise] \
        slicer_release [bucs::Interpolate $time $x $fall]]
}

# Hold x at slicer D's trip, sweep ob, and fit the release and discharge
proc model::discharge_run {header level} {
    set vdd [bench::header_vdd $header]
    set deck [join [list "* integrator discharge" $header [bench::netlist] [model::integrator_probe] \
        [model::integrator_supplies] \
        "vob ob 0 0" "vx x 0 $level" "xinteg ob dout doutb cd rails rails rails en enb vdd 0 x bucs_integ_x" \
        [bench::options] \
        ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "dc vob 0 $vdd 10m" \
        "wrdata discharge.txt i(vx)" \
        ".endc" ".end"] \n]
    bench::run discharge $deck
    set waves [bench::waves discharge]
    return [model::discharge [dict get $waves v-sweep] [dict get $waves i(vx)] $vdd $level]
}

# Hold ob high for 1 us and then release it, and return the release time
# constant of x and the delay of cd behind dout
proc model::integrator {header} {
    set vdd [bench::header_vdd $header]
    set fall 1.02e-6
    set stop 3e-6
    set deck [join [list "* integrator release" $header [bench::netlist] \
        [model::integrator_supplies] \
        "vdrive drive 0 pwl(0 0 20n 0 21n {vdd} [expr {$fall - 1e-9}] {vdd} $fall 0)" \
        "rdrive drive ob 1k" \
        "xinteg ob dout doutb cd rails rails rails en enb vdd 0 bucs_integ" \
        "xwires o ob doutb dout cd rails rails rails 0 bucs_wires" \
        [bench::options] \
        ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "save v(xinteg.x) v(dout) v(cd)" \
        "tran 100p $stop 0 100p" \
        "wrdata integrator.txt v(xinteg.x) v(dout) v(cd)" \
        ".endc" ".end"] \n]
    bench::run integrator $deck
    set waves [bench::waves integrator]
    set time [dict get $waves time]
    set x [dict get $waves v(xinteg.x)]
    set half [expr {$vdd / 2.0}]
    set release [model::rise_time_constant $time $x $fall]
    set dout_fall [bucs::first_crossing $time [dict get $waves v(dout)] $half -1 $fall]
    set cd_fall [bucs::first_crossing $time [dict get $waves v(cd)] $half -1 $fall]
    return [dict create release_time $release \
        cd_delay [expr {($cd_fall - $dout_fall) / log(2)}]]
}

# Lines that load the compiled model and place it in the macro's position
proc model::instance {code parameters} {
    set card ".model bucs_model bucs"
    dict for {name value} $parameters {
        append card "\n+ $name=[format %.6g $value]"
    }
    return [join [list [swap [bench::macro $code high 0] \
        "ndut rfin en code4 code3 code2 code1 code0 dout cd vdd 0 bucs_model"] $card] \n]
}

# Corner header and the kit's cells, for the enable buffer
proc model::kit_lines {header} {
    return [join [list $header ".include \"$bench::stdcells\""] \n]
}

# Pin over source amplitude of the model from a small tone
proc model::model_pin {header osdi parameters} {
    return [bench::model_pin_ratio model_gain [join [list [kit_lines $header] \
        [instance $model::code $parameters]] \n] $osdi 100p]
}

# Return 1 when the model detects a steady tone within the trial, as
# bench::detects does for the transistors
proc model::detects {header osdi parameters code amplitude} {
    variable trials
    incr trials
    set stop [expr {$bench::trial_us * 1e-6}]
    set vdd [bench::header_vdd $header]
    set deck [join [list "* model detect trial" [kit_lines $header] [instance $code $parameters] \
        [bench::tone [list 0 0 20n 0 40n $amplitude $stop $amplitude]] [bench::options] \
        ".control" "pre_osdi $osdi" "set num_threads=1" \
        "stop when v(cd) > [expr {0.75 * $vdd}]" \
        "tran 50p $stop 0 50p" \
        "meas tran cd_max max v(cd)" \
        "echo \"trial_ok = 1\"" \
        ".endc" ".end"] \n]
    set figures [bench::figures_of model_trial_$trials $deck {cd_max trial_ok}]
    return [expr {[dict get $figures cd_max] > $vdd / 2.0 ? 1 : 0}]
}

# Release of the model after a 2 us burst at the given pin amplitude, from
# the burst's end to cd below half the supply
proc model::release {header osdi parameters code pin amplitude} {
    set vdd [bench::header_vdd $header]
    set on 0.1e-6
    set off 2.1e-6
    set stop 7e-6
    set level [expr {$amplitude / $pin}]
    set deck [join [list "* model release after a burst" [kit_lines $header] [instance $code $parameters] \
        [bench::tone [list 0 0 $on 0 [expr {$on + 10e-9}] $level $off $level [expr {$off + 10e-9}] 0 $stop 0]] \
        [bench::options] \
        ".control" "pre_osdi $osdi" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "tran 100p $stop 0 100p" \
        "wrdata model_release.txt v(cd)" \
        ".endc" ".end"] \n]
    bench::run model_release $deck
    set waves [bench::waves model_release]
    set fall [bucs::first_crossing [dict get $waves time] [dict get $waves v(cd)] [expr {$vdd / 2.0}] -1 $off]
    return [expr {$fall - $off}]
}

# bench::trial_at, answering an amplitude tried before from memory
proc model::transistor_detects {header code vl amplitude} {
    variable answers
    set key [format %.9g $amplitude]
    if {![dict exists $answers $key]} {
        dict set answers $key [bench::trial_at $header $code $vl model $amplitude]
    }
    return [dict get $answers $key]
}

# The argument records replaces the comparison with the transistors by the
# model's threshold at every code and its release after a 300 mV burst
set records [expr {[lindex $argv 0] eq "records"}]
if {[llength $argv] > 1 || ([llength $argv] == 1 && !$records)} {
    puts stderr "usage: tclsh benches/model.tcl ?records?"
    exit 1
}

bench::main {
    set header [bench::header]
    set vdd [bench::header_vdd $header]
    set code $model::code

    # Take the rails of every code from operating points
    set sweep [bench::sweep_codes $header model]
    set codes {}
    set distances {}
    set steps {}
    for {set index 0} {$index < 32} {incr index} {
        set point [dict get $sweep points $index]
        lappend codes $index
        lappend distances [expr {[dict get $point vm] - [dict get $point vl]}]
        lappend steps [expr {[dict get $point vh] - [dict get $point vl]}]
    }
    lassign [model::line_fit $codes $distances] code_step intercept
    set mid [dict get $sweep points $code]
    set vl [dict get $mid vl]
    set bs_step [lindex $steps $code]

    # Measure the input dividers at rest
    set ratios [bench::input_gain $header $code $vl model]
    set pin [dict get $ratios pin]
    set gate [dict get $ratios gate]

    # Measure the main amplifier and buffer, statically and at the carrier
    set transfer [model::static_transfer $header $code]
    set carrier [model::small_signal_run $header $code $transfer]
    set knee [model::buffer_knee $header $code $transfer]

    # Measure the rails' source at b
    set rails [model::rail_run $header $code]

    # Measure the integrator's release, discharge and slicers
    set slicer [model::slicer_run $header]
    set integrator [model::integrator $header]
    set discharge [model::discharge_run $header [dict get $slicer slicer_trip]]

    set parameters [dict create \
        vm [dict get $mid vm] rest_distance [expr {[dict get $mid vm] - $vl}] \
        code_step $code_step bs_step $bs_step]
    foreach name {cfb cg cgo gm gm_delay co buffer_time} {
        dict set parameters $name [dict get $carrier $name]
    }
    dict set parameters buffer_knee $knee
    foreach name {raid rrail crail} {
        dict set parameters $name [dict get $rails $name]
    }
    foreach name {trip gain tail_low tail_high buffer_trip buffer_gain buffer_tail_low buffer_tail_high} {
        dict set parameters $name [dict get $transfer $name]
    }
    foreach name {release_time cd_delay} {
        dict set parameters $name [dict get $integrator $name]
    }
    foreach name {slicer_trip slicer_release} {
        dict set parameters $name [dict get $slicer $name]
    }
    dict set parameters cx [expr {[dict get $integrator release_time] / [dict get $discharge rx]}]
    dict set parameters kdis [dict get $discharge kdis]
    dict set parameters vtdis [dict get $discharge vtdis]
    dict set parameters cd_trip [expr {$vdd / 2.0}]
    dict for {name value} $parameters {
        bench::figure param_$name $value
    }

    # Compile the model into the run folder
    set osdi [file join [bench::env DIR] bucs.osdi]
    set source [file join $bench::root model bucs.va]
    puts "bench: compiling $source"
    flush stdout
    exec openvaf $source -o $osdi 2>@1
    if {![file exists $osdi]} {
        error "openvaf left no $osdi"
    }

    # Bisect the model's threshold at the pin to 0.23 mV
    set model_pin [model::model_pin $header $osdi $parameters]
    set model::trials 0
    set command [list model::detects $header $osdi $parameters $code]
    set model_thr [model::model_threshold $command $model_pin]
    bench::figure model_thr_mv [expr {$model_thr * 1e3}]

    # Record every code and the release, or compare with the transistors
    if {$records} {
        for {set index 0} {$index < 32} {incr index} {
            set command [list model::detects $header $osdi $parameters $index]

            # A code whose rest bias detects with no carrier is recorded as 0 mV
            if {[{*}$command [expr {0.5e-3 / $model_pin}]]} {
                puts "bench: code $index detects 0.5 mV"
                bench::figure thr_code_${index}_mv 0
                continue
            }

            # Bisect in an 8 mV bracket around the step that the rails predict,
            # no lower than the 0.5 mV that was just missed
            set center [expr {$model_thr + ($index - $code) * $code_step / $gate}]
            set lo [expr {max(0.5e-3, $center - 0.004) / $model_pin}]
            set hi [expr {($center + 0.004) / $model_pin}]
            set floor [expr {0.5e-3 / $model_pin}]
            if {[catch {bucs::bisect $lo $hi 6 $command 4} found options]} {

                # Bisect down to the 0.5 mV miss when the code detects below the bracket
                if {![string match "detected at *would reach 0" $found]} {
                    error $found [dict get $options -errorinfo]
                }
                set found [bucs::bisect $floor [expr {max($lo, 2 * $floor)}] 6 $command 0]
            }
            bench::figure thr_code_${index}_mv [expr {$found * $model_pin * 1e3}]
        }
        bench::figure release_300mv_us [expr {[model::release $header $osdi $parameters $code $model_pin 0.3] * 1e6}]
    } else {
        # Bisect the transistors' threshold around the model's
        # (model::transistor_threshold)
        set bench::trials 0
        set command [list model::transistor_detects $header $code $vl]
        set thr [model::transistor_threshold $command $model_thr $pin]
        bench::figure transistor_thr_mv [expr {$thr * 1e3}]
        bench::figure thr_error_mv [expr {abs($model_thr - $thr) * 1e3}]
    }
}
