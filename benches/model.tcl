# Model against transistors at the mid code
lappend auto_path [file join [file dirname [info script]] .. scripts]
package require bucs::bench
package require bucs::model

namespace eval model {
    variable code 16
    variable instance "xdut rfin en code4 code3 code2 code1 code0 dout cd vdd 0 bucs_top"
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
        "xcore rfin g b o doutb vh vl vm code0 code1 code2 code3 code4 en enb vdd 0 bucs_core"
        "xbuffer o ob en enb vdd 0 bucs_buffer"
        "xinteg ob dout spare cd en enb vdd 0 bucs_integ"
        "xwires o ob doutb dout cd 0 bucs_wires"
        "vhold doutb 0 {vdd}"
    } \n]]
}

# Sweep g and return the static transfer of the main amplifier and buffer
proc model::static_transfer {header code} {
    set deck [join [list "* static transfer of the core and buffer" $header [bench::netlist] [blocks $code] \
        "vgate g 0 0.5" "vsource rfin 0 0" [bench::options] \
        ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "dc vgate 0.3 0.9 0.1m" \
        "wrdata transfer.txt v(g) v(o) v(ob)" \
        ".endc" ".end"] \n]
    bench::run transfer $deck
    set waves [bench::waves transfer]
    return [model::transfer [dict get $waves v(g)] [dict get $waves v(o)] [dict get $waves v(ob)] [bench::header_vdd $header]]
}

# Ramp a tone at rfin and return the pin amplitude at which ob first reaches
# half the supply
proc model::ob_crossing {header code vl pin start} {
    set vdd [bench::header_vdd $header]
    set settle 0.15e-6
    set length 1e-6
    set rate 40e-3
    set stop [expr {$settle + $length}]
    set end [expr {$start + $rate * $length * 1e6}]
    set deck [join [list "* tone ramp into the core and buffer" $header [bench::netlist] [blocks $code] \
        [bench::tone [list 0 0 20n [expr {$start / $pin}] $settle [expr {$start / $pin}] $stop [expr {$end / $pin}]]] \
        ".nodeset v(g)=$vl v(b)=$vl" [bench::options] \
        ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "save v(ob)" \
        "tran 50p $stop 0 50p" \
        "wrdata ramp.txt v(ob)" \
        ".endc" ".end"] \n]
    bench::run ramp $deck
    set waves [bench::waves ramp]
    return [bucs::ramp_threshold [dict get $waves time] [dict get $waves v(ob)] [expr {$vdd / 2.0}] \
        $settle $start [expr {$rate * 1e6}] 10e-9]
}

# Hold ob high for 1 us and then release it, and return the release time
# constant of x, slicer D's trip and the delay of cd behind dout
proc model::integrator {header} {
    set vdd [bench::header_vdd $header]
    set fall 1.02e-6
    set stop 3e-6
    set deck [join [list "* integrator release" $header [bench::netlist] \
        "vmacro vdd 0 {vdd}" "vdigital vddd 0 {vdd}" \
        "venin enin 0 {vdd}" "xenbuf en enin vddd 0 sg13g2_buf_1" "xenbinv enb en vddd 0 sg13g2_inv_1" \
        "vdrive drive 0 pwl(0 0 20n 0 21n {vdd} [expr {$fall - 1e-9}] {vdd} $fall 0)" \
        "rdrive drive ob 1k" \
        "xinteg ob dout doutb cd en enb vdd 0 bucs_integ" \
        "xwires o ob doutb dout cd 0 bucs_wires" \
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
    return [dict create release_time $release slicer_trip [bucs::Interpolate $time $x $dout_fall] \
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
    set amplitude 0.005
    set stop 0.3e-6
    set deck [join [list "* model input divider" [kit_lines $header] [instance $model::code $parameters] \
        [bench::tone [list 0 $amplitude $stop $amplitude]] [bench::options] \
        ".control" "pre_osdi $osdi" "set num_threads=1" \
        "tran 100p $stop 0 100p" \
        "meas tran pin_pp pp v(rfin) from=0.2u to=$stop" \
        "meas tran source_pp pp v(source) from=0.2u to=$stop" \
        ".endc" ".end"] \n]
    set figures [bench::figures_of model_gain $deck {pin_pp source_pp}]
    return [expr {[dict get $figures pin_pp] / [dict get $figures source_pp]}]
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
    set start [expr {max(1e-3, 0.9 * ([dict get $transfer pair] - $vl) / $gate)}]
    set crossing [model::ob_crossing $header $code $vl $pin $start]
    set overdrive [model::overdrive [expr {$gate * $crossing}] $vl $transfer $vdd]

    # Measure the integrator's release and slicers
    set integrator [model::integrator $header]

    set parameters [dict create \
        gate_gain $gate vm [dict get $mid vm] \
        rest_distance [expr {[dict get $mid vm] - $vl}] code_step $code_step bs_step $bs_step \
        trip [dict get $transfer trip] gain [dict get $transfer gain] overdrive $overdrive \
        buffer_trip [dict get $transfer buffer_trip] buffer_gain [dict get $transfer buffer_gain] \
        release_time [dict get $integrator release_time] slicer_trip [dict get $integrator slicer_trip] \
        cd_delay [dict get $integrator cd_delay] cd_trip [expr {$vdd / 2.0}]]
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

    # Bisect the model's threshold at the pin
    set model_pin [model::model_pin $header $osdi $parameters]
    set model::trials 0
    set command [list model::detects $header $osdi $parameters $code]
    set model_thr [expr {[bucs::bisect [expr {0.005 / $model_pin}] [expr {0.065 / $model_pin}] 9 $command] * $model_pin}]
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

            # Bisect in an 8 mV bracket around the step that the rails predict
            set center [expr {$model_thr + ($index - $code) * $code_step / $gate}]
            set lo [expr {max(1e-3, $center - 0.004) / $model_pin}]
            set hi [expr {($center + 0.004) / $model_pin}]
            bench::figure thr_code_${index}_mv [expr {[bucs::bisect $lo $hi 6 $command 4] * $model_pin * 1e3}]
        }
        bench::figure release_300mv_us [expr {[model::release $header $osdi $parameters $code $model_pin 0.3] * 1e6}]
    } else {
        # Bisect the transistors' threshold in a 6 mV bracket around the
        # model's, which leaves 0.375 mV and moves when it lies outside
        set lo [expr {($model_thr - 0.003) / $pin}]
        set hi [expr {($model_thr + 0.003) / $pin}]
        set thr [expr {[bench::threshold $header $code $vl model $lo $hi 3] * $pin}]
        bench::figure transistor_thr_mv [expr {$thr * 1e3}]
        bench::figure thr_error_mv [expr {abs($model_thr - $thr) * 1e3}]
    }
}
