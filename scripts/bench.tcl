# BUCS bench plumbing
package provide bucs::bench 1.0
package require bucs::measure
package require bucs::logic

namespace eval bench {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable stdcells [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
}

# Read one variable that the sign-off tool sets for a command bench
proc bench::env {name} {
    if {![info exists ::env(SIGNOFF_$name)]} {
        error "SIGNOFF_$name is not set: run this bench through signoff"
    }
    return $::env(SIGNOFF_$name)
}

# Return the corner's header, optionally moved to another temperature and supply
proc bench::header {{temp ""} {vdd ""}} {
    set path [env HEADER]
    set file [open $path]
    set text [read $file]
    close $file
    set lines {}
    set seen {}
    foreach line [split $text \n] {
        if {$temp ne "" && [regexp -nocase {^\.temp\s} $line]} {
            set line ".temp $temp"
            lappend seen temp
        }
        if {$vdd ne "" && [regexp -nocase {^\.param\s+vdd\s*=} $line]} {
            set line ".param vdd=$vdd"
            lappend seen vdd
        }
        lappend lines $line
    }
    if {$temp ne "" && "temp" ni $seen} {error "header $path has no .temp line"}
    if {$vdd ne "" && "vdd" ni $seen} {error "header $path has no .param vdd line"}
    return [join $lines \n]
}

# Return a parameter of the configuration's band setting: the file that the
# header includes with a .param line of that name (signoff/band433.spice or
# signoff/band915.spice)
proc bench::setting {name} {
    set found {}
    foreach path [includes [Slurp [env HEADER]]] {
        lappend found {*}[setting_of [Slurp $path] $name]
    }
    if {[llength $found] != 1} {
        error "the header's setting has [llength $found] values of $name, expected one"
    }
    return [lindex $found 0]
}

# Paths of the files that a header's .include lines name
proc bench::includes {header} {
    set paths {}
    foreach {- path} [regexp -all -inline -line -nocase {^\.include\s+"?([^"\s]+)"?\s*$} $header] {
        lappend paths $path
    }
    return $paths
}

# Carrier of the tones in Hz, when not the setting's (the frequency record)
namespace eval bench {
    variable tone_carrier ""
}

# Carrier of the tones in Hz: the frequency record's when set, else the setting's
proc bench::carrier {} {
    variable tone_carrier
    return [expr {$tone_carrier eq "" ? [setting carrier] : $tone_carrier}]
}

# Values of a numeric .param NAME= line in a setting file's text
proc bench::setting_of {text name} {
    set values {}
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\.param\\s+$name\\s*=\\s*(\\S+)\\s*\$" $line -> value]} {
            if {![string is double -strict $value]} {
                error "setting $name is not a number: \"$value\""
            }
            lappend values $value
        }
    }
    return $values
}

# Return the supply voltage that a header sets
proc bench::header_vdd {text} {
    if {![regexp -line -nocase {^\.param\s+vdd\s*=\s*([0-9.eE+-]+)} $text -> vdd]} {
        error "header sets no vdd"
    }
    return $vdd
}

# Return the lines that bring in the cells, the levels above them and the kit's cells
proc bench::netlist {} {
    variable root
    variable stdcells
    return [join [list \
        ".include \"[env NETLIST]\"" \
        ".include \"$stdcells\"" \
        ".include \"$root/ip/bucs_top.spice\""] \n]
}

# Write a deck into the run folder, run ngspice on one thread and return its output
proc bench::run {name deck} {
    set dir [env DIR]
    set path [file join $dir $name.sp]
    set file [open $path w]
    puts $file $deck
    close $file
    puts "bench: running $name"
    flush stdout
    set here [pwd]
    cd $dir
    # Keep ngspice's notes on stderr apart, so they can't split a printed line
    set status [catch {exec ngspice -b $path > $name.log 2> $name.err} message]
    cd $here
    set log [Slurp [file join $dir $name.log]]
    set notes [Slurp [file join $dir $name.err]]
    if {$status} {
        error "ngspice failed on $name: $message [string range $notes end-800 end]"
    }
    check_output $name $log $notes
    return $log
}

# Fail on any error that ngspice printed in its output or notes
proc bench::check_output {name log notes} {
    # A breakpoint set with 'stop when' ends the run with these three lines,
    # which ngspice prints for a real failure too, so drop them only there.
    # The middle line depends on where in the time step the condition was met.
    regsub {(?m)^\d+ : condition met: stop[^\n]*\ndoAnalyses: (?:Too many iterations without convergence|pause requested)\n\s*\ntran simulation interrupted\n?} $notes {} notes
    # The last pattern is vvp's, in a co-simulation whose search could not
    # load: its bridges then sit at 0 and nothing else says so.
    foreach pattern {{(?m)^Error[: ]} {(?m)^ERROR} {(?i)timestep too small} {(?m)simulation\(s\) aborted} {(?m)^\s*doAnalyses:} {(?m)simulation interrupted} {Unable to open input file}} {
        if {[regexp $pattern "$log\n$notes" match]} {
            error "ngspice reported '$match' on $name, see $name.log"
        }
    }
}

proc bench::Slurp {path} {
    if {![file exists $path]} {return ""}
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

# Run a deck and return its printed figures, failing when a named one is missing
proc bench::figures_of {name deck names} {
    set figures [bucs::parse_figures [run $name $deck]]
    foreach figure $names {
        if {![dict exists $figures $figure]} {error "$name: no $figure in the output"}
    }
    return $figures
}

# Read the waveforms that a deck wrote with wrdata
proc bench::waves {name} {
    return [bucs::read_wrdata [file join [env DIR] $name.txt]]
}

# Print one figure the way the sign-off tool reads it
proc bench::figure {name value} {
    puts [format "%s = %.6g" $name $value]
    flush stdout
}

# Print the CPU time of every simulator run that the bench waited for
proc bench::report_time {} {
    figure sim_s [logic::children_seconds]
}

# Run a bench body, print its time, and exit non-zero on any error. The
# time is printed for a failed body too, so that the CPU record counts it.
proc bench::main {body} {
    set failed [expr {[catch {uplevel #0 $body} message options] != 0}]
    if {$failed} {
        puts stderr "bench failed: $message"
        puts stderr [dict get $options -errorinfo]
    }
    report_time
    exit $failed
}

# The macro under test, its pins driven as in the product
#   code   trim code 0..31, static pins through 1 kohm to a rail
#   en     "high", "low", or a list of {time level} pairs
#   loads  add the flip-flops on dout and cd
proc bench::macro {code en {loads 1}} {
    set lines {}
    lappend lines "* supplies: the macro alone on vdd"
    lappend lines "vmacro vdd 0 {vdd}"
    lappend lines "vdigital vddd 0 {vdd}"

    lappend lines "* trim code through 1 kohm from a rail"
    for {set bit 0} {$bit < 5} {incr bit} {
        set level [expr {($code >> $bit) & 1 ? "{vdd}" : "0"}]
        lappend lines "vrail$bit rail$bit 0 $level"
        lappend lines "rcode$bit code$bit rail$bit 1k"
    }

    lappend lines "* enable through a kit buffer"
    if {$en eq "high"} {
        lappend lines "venin enin 0 {vdd}"
    } elseif {$en eq "low"} {
        lappend lines "venin enin 0 0"
    } else {
        set points {}
        foreach {time level} $en {
            lappend points $time [expr {$level ? "{vdd}" : "0"}]
        }
        lappend lines "venin enin 0 pwl([join $points { }])"
    }
    lappend lines "xenbuf en enin vddd 0 sg13g2_buf_1"

    lappend lines "* band pin through 1 kohm from a rail, level from the configuration's setting"
    lappend lines "vbandrail bandrail 0 {vdd*band}"
    lappend lines "rband band bandrail 1k"

    lappend lines "xdut rfin en band code4 code3 code2 code1 code0 dout cd vdd 0 bucs_top"

    if {$loads} {
        lappend lines "* outputs into flip-flop D pins, clocked by a kit buffer"
        lappend lines "xffdout qdout qdoutn clk dout vddd vddd 0 sg13g2_dfrbp_1"
        lappend lines "xffcd qcd qcdn clk cd vddd vddd 0 sg13g2_dfrbp_1"
        lappend lines "xclkbuf clk clkin vddd 0 sg13g2_buf_1"
    }
    return [join $lines \n]
}

# Lines of one subcircuit of a netlist's text, from its .subckt line to its
# .ends line
proc bench::subckt_lines {text name} {
    set lines [split $text \n]
    set start [lsearch -regexp $lines "^\\.subckt\\s+$name\\s"]
    set end [lsearch -regexp $lines "^\\.ends\\s+$name\\s*$"]
    if {$start < 0 || $end < $start} {
        error "no subcircuit $name in the text"
    }
    return [lrange $lines $start $end]
}

# The macro's lines with the product's instance of bucs_top swapped for the
# given instance line, for probes that bring out inner nodes or supplies
proc bench::swap_instance {macro line} {
    set old "xdut rfin en band code4 code3 code2 code1 code0 dout cd vdd 0 bucs_top"
    if {[string first $old $macro] < 0} {
        error "the macro has no line \"$old\""
    }
    return [string map [list $old $line] $macro]
}

# A tone at the carrier behind 500 ohm whose amplitude follows a piecewise-linear envelope
#   envelope  list of {time amplitude} pairs, volts at the rfin pin's open-circuit source
proc bench::tone {envelope} {
    set carrier [carrier]
    set points {}
    foreach {time amplitude} $envelope {
        lappend points $time $amplitude
    }
    return [join [list \
        "venvelope envelope 0 pwl([join $points { }])" \
        "bsource source 0 v = v(envelope)*sin(6.283185307*$carrier*time)" \
        "rsource source rfin 500"] \n]
}

# A clock for the flip-flops, rising edges at the given times
proc bench::clock_edges {times} {
    set points {0 0}
    foreach time $times {
        lappend points [expr {$time - 1e-9}] 0 $time "{vdd}" [expr {$time + 20e-9}] "{vdd}" [expr {$time + 21e-9}] 0
    }
    return "vclkin clkin 0 pwl([join $points { }])"
}

# Simulation settings shared by every transient of the macro: gear
# integration at reltol 1e-4 unless a bench asks for another
proc bench::options {{reltol 1e-4} {method gear}} {
    if {$method ni {gear trap}} {
        error "integration method is \"$method\", expected gear or trap"
    }
    return ".option method=$method reltol=$reltol abstol=1e-12 vntol=1e-6"
}

# Longest time step, in seconds, that puts the given number of points in
# each period of the carrier. Under the carrier a step of theta radians
# makes each capacitor's current at the carrier (1 + theta^2/12) times too
# large with trapezoidal integration and (1 + theta^2/3) times, plus a
# loss, with gear's: 12 points give theta = 0.52 and 2.3% with trapezoidal
# steps, about what gear's 50 ps step gives at 915 MHz (2.8%).
proc bench::carrier_step {points} {
    if {![string is double -strict $points] || $points < 4} {
        error "points per carrier period is \"$points\", expected a number of at least 4"
    }
    return [expr {1.0 / ([carrier] * $points)}]
}

# Trim conditions of the search
namespace eval bench {
    variable trim_temp 27
    variable trim_vdd 1.2
    variable mid_code 16
    variable target 0.025
    variable trial_us 1.2
    # Upper limit of the rows on the trimmed threshold in both bands
    # (thr_trimmed, worst_high and worst_low), in mV at the pin
    variable ceiling_mv 31
}

# Return t(code) for codes 0..31, with vh, vl and vm of each, from operating points
proc bench::sweep_codes {header tag} {
    set vdd [header_vdd $header]
    set body {}
    for {set code 0} {$code < 32} {incr code} {
        for {set bit 0} {$bit < 5} {incr bit} {
            set level [expr {($code >> $bit) & 1 ? $vdd : 0}]
            lappend body "alter vrail$bit dc = $level"
        }
        lappend body "op"
        lappend body "echo \"code_$code = $code\""
        lappend body "print v(xdut.vh) v(xdut.vl) v(xdut.vm)"
    }
    set deck [join [list "* generator sweep, $tag" $header [netlist] [macro 0 high 0] \
        "vsource rfin 0 0" [options] ".control" {*}$body ".endc" ".end"] \n]
    set log [run sweep_$tag $deck]

    set result {}
    set code -1
    foreach line [split $log \n] {
        if {[regexp {^code_(\d+) = } $line -> code]} {continue}
        if {[regexp {^v\(xdut\.(vh|vl|vm)\)\s*=\s*(\S+)} $line -> node value]} {
            if {![string is double -strict $value]} {error "sweep_$tag: unreadable $node '$value'"}
            dict set result $code $node $value
        }
    }
    set tlist {}
    for {set code 0} {$code < 32} {incr code} {
        if {![dict exists $result $code] || [dict size [dict get $result $code]] != 3} {
            error "sweep_$tag: no operating point for code $code"
        }
        set point [dict get $result $code]
        lappend tlist [expr {([dict get $point vh] + [dict get $point vl]) / 2.0 - [dict get $point vm]}]
    }
    return [dict create t $tlist points $result]
}

# Return 1 when a steady tone of the given amplitude is detected (cd rises past
# half the supply within the trial), from rest. A trial stops as soon as its
# answer is plain (bench::early_answer gives the rules), and with
# BUCS_TRIALS=full it runs its whole length and prints what the rules would
# have answered beside the full-length answer, which it returns. The trial
# runs at reltol 1e-3: the trim bench at tt gave the same code, threshold and
# bracket as at 1e-4 in both band settings (doc/cpu.rst).
proc bench::detects {header code vl amplitude tag} {
    variable trial_us
    variable dout_late_us
    variable quiet_check_us
    variable still_check_us
    variable idle_check_us
    variable early
    set stop [expr {$trial_us * 1e-6}]
    set late [expr {$dout_late_us * 1e-6}]
    set check [expr {$quiet_check_us * 1e-6}]
    set still [expr {$still_check_us * 1e-6}]
    set idle [expr {$idle_check_us * 1e-6}]
    set vdd [header_vdd $header]
    set full [full_trials]
    if {$full} {
        set control [list "set wr_singlescale" "set wr_vecnames" "tran 50p $stop 0 50p" \
            "wrdata trial_$tag.txt v(xdut.xinteg.x) v(dout) v(cd)"]
    } else {
        set control [list \
            "stop when v(cd) > [expr {[dict get $early high] * $vdd}]" \
            "stop when v(dout) > [expr {[dict get $early high] * $vdd}] when v(late) < 0.5" \
            "stop when v(idle) > 0.5 when v(xdut.xinteg.x) > [expr {[dict get $early idle_x] * $vdd}]" \
            "stop when v(check) > 0.5 when v(xdut.xinteg.x) > [expr {[dict get $early quiet_x] * $vdd}]" \
            "stop when v(still) > 0.5 when v(xdut.xinteg.x) > [expr {[dict get $early still_x] * $vdd}] when v(dout) < [expr {[dict get $early still_dout] * $vdd}]" \
            "tran 50p $stop 0 50p"]
    }
    set deck [join [list "* detect trial, $tag" $header [netlist] [macro $code high 0] \
        [tone [list 0 0 20n 0 40n $amplitude $stop $amplitude]] \
        [Gate late $late] [Gate check $check] [Gate idle $idle] [Gate still $still] \
        ".nodeset v(xdut.g)=$vl v(xdut.b)=$vl" \
        [options 1e-3] \
        ".control" {*}$control \
        "meas tran cd_max max v(cd)" \
        "meas tran dout_max max v(dout)" \
        "let end_time = time\[length(time) - 1\]" \
        "echo \"end_time = \$&end_time\"" \
        "echo \"trial_ok = 1\"" \
        ".endc" ".end"] \n]
    set figures [figures_of trial_$tag $deck {cd_max dout_max end_time trial_ok}]
    if {!$full} {
        return [stopped_answer $figures $vdd $late]
    }
    set waves [waves trial_$tag]
    set answer [expr {[dict get $figures cd_max] > $vdd / 2.0 ? 1 : 0}]
    lassign [early_answer [dict get $waves time] [dict get $waves v(xdut.xinteg.x)] \
        [dict get $waves v(dout)] [dict get $waves v(cd)] $vdd $late $check $still $idle] early rule at
    puts [format "trial_check: %s full %d early %d rule %s at %.4f us" $tag $answer $early $rule [expr {$at * 1e6}]]
    return $answer
}

# A source on a node of the given name that steps from 0 to 1 across the
# given time, so that a stop condition can test v(name) > 0.5 for "at or
# after the time"
proc bench::Gate {name time} {
    return "v$name $name 0 pwl(0 0 [expr {$time - 5e-9}] 0 [expr {$time + 5e-9}] 1)"
}

# Trials run their whole length when BUCS_TRIALS is full, and stop early
# when it is unset or early
proc bench::full_trials {} {
    set mode [expr {[info exists ::env(BUCS_TRIALS)] ? $::env(BUCS_TRIALS) : "early"}]
    switch -- $mode {
        full {return 1}
        early {return 0}
        default {error "BUCS_TRIALS is \"$mode\", expected full or early"}
    }
}

# Early stops of a detect trial
namespace eval bench {
    # dout latched high (x past slicer D) reads as detected when it happens
    # before this time: cd then follows through the z filter, whose lag was
    # 0.13 us at tt, well within the 0.4 us left of the trial
    variable dout_late_us 0.8
    # x still above 0.9 vdd at this time reads as not detected: x falls
    # towards its level under the tone with a time constant of at most the
    # 0.3 us release constant, so that level lies above 0.87 vdd, far above
    # slicer D's detect trip, and the BS-aid can't act before dout rises
    variable quiet_check_us 0.505
    # x still above 0.98 vdd at this time reads as not detected, by the same
    # bound one time constant in: its level under the tone then lies above
    # 0.968 vdd
    variable idle_check_us 0.3
    # x still above 0.65 vdd with dout below 0.01 vdd at this time reads as
    # not detected: in the full-length trials at tt and slow the misses that
    # came nearest (dout at mid-rail by the end) had x at 0.54 to 0.63 vdd
    # or dout at 0.02 vdd and more here, and every hit had dout high
    variable still_check_us 0.7
    # Levels of the rules above as fractions of the supply, shared by the
    # trial's stop conditions and bench::early_answer: cd or dout high, x at
    # the idle, quiet and still times, and dout at the still time
    variable early [dict create high 0.75 idle_x 0.98 quiet_x 0.9 still_x 0.65 still_dout 0.01]
}

# Answer of a trial that ran with the early stops: cd past half the supply,
# or dout past three quarters of it in a run that ended before the late time
proc bench::stopped_answer {figures vdd late} {
    variable early
    foreach name {cd_max dout_max end_time} {
        if {![dict exists $figures $name] || ![string is double -strict [dict get $figures $name]]} {
            error "trial has no number $name"
        }
    }
    if {[dict get $figures cd_max] > $vdd / 2.0} {
        return 1
    }
    if {[dict get $figures dout_max] > [dict get $early high] * $vdd && [dict get $figures end_time] < $late} {
        return 1
    }
    return 0
}

# Answer, rule and time of the first early stop that a whole trial's
# waveforms meet, as the trial's stop conditions test them at each time
# point: cd above 0.75 vdd (1, rule cd), dout above 0.75 vdd before the late
# time (1, rule dout), x above 0.98 vdd at or after the idle time (0, rule
# idle), x above 0.9 vdd at or after the check time (0, rule quiet), x above
# 0.65 vdd with dout below 0.01 vdd at or after the still time (0, rule
# still), with the levels of bench::early. With none met, the answer is cd's
# maximum against half the supply at the end (rule end).
proc bench::early_answer {times x dout cd vdd late check still idle} {
    variable early
    bucs::CheckWave $times $x
    bucs::CheckWave $times $dout
    bucs::CheckWave $times $cd
    set high [expr {[dict get $early high] * $vdd}]
    set idle_x [expr {[dict get $early idle_x] * $vdd}]
    set quiet_x [expr {[dict get $early quiet_x] * $vdd}]
    set still_x [expr {[dict get $early still_x] * $vdd}]
    set still_dout [expr {[dict get $early still_dout] * $vdd}]
    foreach time $times xv $x dv $dout cv $cd {
        if {$cv > $high} {return [list 1 cd $time]}
        if {$dv > $high && $time < $late} {return [list 1 dout $time]}
        if {$time >= $idle && $xv > $idle_x} {return [list 0 idle $time]}
        if {$time >= $check && $xv > $quiet_x} {return [list 0 quiet $time]}
        if {$time >= $still && $xv > $still_x && $dv < $still_dout} {return [list 0 still $time]}
    }
    set answer [expr {[tcl::mathfunc::max {*}$cd] > $vdd / 2.0 ? 1 : 0}]
    return [list $answer end [lindex $times end]]
}

# Small-signal ratios at rest from a tone well below threshold
#   pin   rfin pin amplitude over the source's open-circuit amplitude
#   gate  g amplitude over the rfin pin amplitude
proc bench::input_gain {header code vl tag} {
    set amplitude 0.005
    set stop 0.3e-6
    set deck [join [list "* input gain, $tag" $header [netlist] [macro $code high 0] \
        [tone [list 0 $amplitude $stop $amplitude]] \
        ".nodeset v(xdut.g)=$vl v(xdut.b)=$vl" \
        [options] \
        ".control" \
        "tran 100p $stop 0 100p" \
        "meas tran g_pp pp v(xdut.g) from=0.2u to=$stop" \
        "meas tran pin_pp pp v(rfin) from=0.2u to=$stop" \
        "meas tran source_pp pp v(source) from=0.2u to=$stop" \
        ".endc" ".end"] \n]
    set figures [figures_of gain_$tag $deck {g_pp pin_pp source_pp}]
    set pin [expr {[dict get $figures pin_pp] / [dict get $figures source_pp]}]
    set gate [expr {[dict get $figures g_pp] / [dict get $figures pin_pp]}]
    return [dict create pin $pin gate $gate]
}

# Pin over source amplitude of a compiled model, placed by the given lines,
# from a small tone at the given step
proc bench::model_pin_ratio {name lines osdi step} {
    set amplitude 0.005
    set stop 0.3e-6
    set deck [join [list "* model input divider" $lines \
        [tone [list 0 $amplitude $stop $amplitude]] [options] \
        ".control" "pre_osdi $osdi" "set num_threads=1" \
        "tran $step $stop 0 $step" \
        "meas tran pin_pp pp v(rfin) from=0.2u to=$stop" \
        "meas tran source_pp pp v(source) from=0.2u to=$stop" \
        ".endc" ".end"] \n]
    set figures [figures_of $name $deck {pin_pp source_pp}]
    return [expr {[dict get $figures pin_pp] / [dict get $figures source_pp]}]
}

# Bisect the detect threshold of one code under one header, the bracket in
# source volts
proc bench::threshold {header code vl tag lo hi steps} {
    variable trials 0
    set command [list ::bench::trial_at $header $code $vl $tag]
    return [bucs::bisect $lo $hi $steps $command]
}

proc bench::trial_at {header code vl tag amplitude} {
    variable trials
    incr trials
    return [detects $header $code $vl $amplitude ${tag}_$trials]
}

proc bench::walk_trial {header sweep amplitude code} {
    return [detects $header $code [dict get $sweep points $code vl] $amplitude walk_$code]
}

# Apply the search's rule at 27 C and 1.2 V at this process and sample: the
# result is the smallest code at which the 25 mV reference tone is not
# detected. The walk starts at the mid code. A start predicted from a
# mid-code threshold cost more trials than it saved, and read low besides
# (see doc/failures.rst). Besides the code, the result holds the header, the
# sweep, the pin ratio at the mid code and the walk's source amplitude, which
# the code did not detect.
proc bench::trim {} {
    variable trim_temp
    variable trim_vdd
    set header [header $trim_temp $trim_vdd]
    set result [shared [trim_key $header] [list ::bench::trim_at $header]]
    foreach {name key} {trim_gain gain trim_step_mv step_mv code code} {
        figure $name [dict get $result $key]
    }
    return $result
}

# The trim of one die under its trim header, run in this run folder
proc bench::trim_at {header} {
    variable mid_code
    variable target
    set sweep [sweep_codes $header trim]
    set tlist [dict get $sweep t]
    set vl_mid [dict get $sweep points $mid_code vl]
    set ratios [input_gain $header $mid_code $vl_mid trim]
    set gain [dict get $ratios gate]
    set pin [dict get $ratios pin]

    # Walk the code to where the tone is just not detected
    set amplitude [expr {$target / $pin}]
    set command [list ::bench::walk_trial $header $sweep $amplitude]
    set code [bucs::walk_code $mid_code 3 $command]
    return [dict create code $code gain $gain t $tlist \
        step_mv [expr {([lindex $tlist 15] - [lindex $tlist 16]) * 1e3}] \
        header $header sweep $sweep pin $pin amplitude $amplitude]
}

# Shared trims

# Rows at another temperature or supply of the same corner, and the other
# benches at a corner, trim the same die under the same trim header: the trim
# condition replaces the corner's temperature and supply. The first run to
# reach a die trims it and keeps the result under a key of every input of the
# trim's decks, and the others read it. A run that finds the die being
# trimmed waits for the result, or trims it itself when that run has ended
# without one.
namespace eval bench {
    variable shared_dir [file join $root build trim_cache]
    # polls of 2 s each: one hour, three times a trim's 20 minutes
    variable shared_polls 1800
}

# Key of a trim: the trim header and the cells without their comment lines
# (the cells' first line names the bench), the trials' mode, with the text of
# every file that the header includes, the circuit files and the bench
# scripts
proc bench::trim_key {header} {
    variable root
    set text [uncommented "$header\n[Slurp [env NETLIST]]"]
    append text "\nfull trials [full_trials]"
    set files [includes $header]
    lappend files {*}[lsort [glob -directory [file join $root ip] *.spice]]
    lappend files {*}[lsort [glob -directory [file join $root scripts] *.tcl]]
    return [key_of $text $files]
}

# A netlist's text without its comment lines
proc bench::uncommented {text} {
    set lines {}
    foreach line [split $text \n] {
        if {![string match {\**} $line]} {lappend lines $line}
    }
    return [join $lines \n]
}

# SHA-256 of a text followed by the digests of some files, every file needed
proc bench::key_of {text files} {
    foreach path $files {
        if {![file isfile $path]} {error "trim key: no file $path"}
    }
    set digests [exec sha256sum -- {*}$files]
    set material "$text\n$digests"
    return [lindex [exec sha256sum << $material] 0]
}

# Run a command once for a key among all runs of the project, or read what
# another run left under the key
proc bench::shared {key command} {
    variable shared_dir
    variable shared_polls
    file mkdir $shared_dir
    set result [file join $shared_dir $key.result]
    set lock [file join $shared_dir $key.lock]
    for {set poll 0} {$poll <= $shared_polls} {incr poll} {
        if {[file exists $result]} {
            set found [Slurp $result]
            if {[catch {dict size $found}] || ![dict exists $found code]} {
                error "trim cache entry $result is not a trim result"
            }
            puts "bench: trim read from [file tail $result]"
            return $found
        }
        if {![catch {open $lock {WRONLY CREAT EXCL}} file]} {
            puts $file [pid]
            close $file
            set status [catch {uplevel #0 $command} value options]
            if {!$status} {
                set temporary $result.[pid]
                set file [open $temporary w]
                puts -nonewline $file $value
                close $file
                file rename -force $temporary $result
            }
            file delete $lock
            if {$status} {
                return -options $options $value
            }
            return $value
        }
        # Another run holds the lock: wait while it lives
        set holder [string trim [Slurp $lock]]
        if {[string is integer -strict $holder] && ![file exists /proc/$holder]} {
            file delete $lock
            continue
        }
        after 2000
    }
    error "trim of $key was not ready after $shared_polls polls"
}

# Source amplitude that gives the wanted amplitude at the rfin pin at the corner
proc bench::source_amplitude {pin_amplitude code vl tag} {
    set ratios [input_gain [header] $code $vl $tag]
    return [expr {$pin_amplitude / [dict get $ratios pin]}]
}

# Trim by the search's rule from the mid code, then find the rest point and the
# source amplitude that puts the given amplitude on the rfin pin at the corner
proc bench::trimmed {pin_amplitude} {
    set code [dict get [trim] code]
    set vl [corner_vl $code corner]
    set amplitude [source_amplitude $pin_amplitude $code $vl corner]
    return [dict create code $code vl $vl amplitude $amplitude]
}

# Rest values of some nodes of the macro for one code at the corner itself,
# or under another header, optionally with the flip-flop loads on the outputs
proc bench::rest_point {code nodes tag {loads 0} {header ""}} {
    if {$header eq ""} {
        set header [header]
    }
    set probes {}
    foreach node $nodes {lappend probes "v(xdut.$node)"}
    set clock [expr {$loads ? [clock_edges {}] : ""}]
    set deck [join [list "* rest point, $tag" $header [netlist] [macro $code high $loads] $clock \
        "vsource rfin 0 0" [options] ".control" "op" "print [join $probes]" ".endc" ".end"] \n]
    set log [run rest_$tag $deck]
    set values {}
    foreach node $nodes {
        if {![regexp -line "^v\\(xdut\\.$node\\)\\s*=\\s*(\\S+)" $log -> value] || ![string is double -strict $value]} {
            error "rest_$tag: no $node in the output"
        }
        dict set values $node $value
    }
    return $values
}

proc bench::corner_rails {code tag} {
    return [rest_point $code {vl vh} $tag]
}

proc bench::corner_vl {code tag} {
    return [dict get [corner_rails $code $tag] vl]
}

# Return 1 when the core stays latched after a start in the detected state
# (bias at vh, integrator discharged, dout and cd high) with no carrier: cd
# still high, or g away from vl, after 2 us. The run stops early once cd is
# below a tenth of the supply and g within 1 mV of vl, which is the rest state
# and reads as not latched. The 1 mV band is tighter than the figure's 5 mV
# and than the BS-aid step (3 mV), so g has left vh when the run stops.
proc bench::latches {header code vl vh tag} {
    set stop 2e-6
    set vdd [header_vdd $header]

    # No carrier, so the step may grow to 1 ns (it reads the same levels as 100 ps)
    set deck [join [list "* release from the high bias point, $tag" $header [netlist] [macro $code high 0] \
        "vsource rfin 0 0" \
        ".ic v(xdut.g)=$vh v(xdut.b)=$vh v(xdut.xinteg.x)=0 v(dout)={vdd} v(xdut.doutb)=0 v(xdut.xinteg.z)={vdd} v(cd)={vdd}" \
        [options] \
        ".control" \
        "stop when v(cd) < [expr {0.1 * $vdd}] when v(xdut.g) < [expr {$vl + 1e-3}] when v(xdut.g) > [expr {$vl - 1e-3}]" \
        "tran 100p $stop 0 1n" \
        "let last = length(time) - 1" \
        "let cd_end = v(cd)\[last\]" \
        "let g_end = v(xdut.g)\[last\]" \
        "let end_time = time\[last\]" \
        "echo \"cd_end = \$&cd_end\"" \
        "echo \"g_end = \$&g_end\"" \
        "echo \"end_time = \$&end_time\"" \
        "meas tran cd_start find v(cd) at=10n" \
        ".endc" ".end"] \n]
    set figures [figures_of release_$tag $deck {cd_end g_end cd_start end_time}]
    if {[dict get $figures cd_start] < $vdd / 2} {
        error "release_$tag: the run did not start in the detected state"
    }
    set stuck [expr {[dict get $figures cd_end] > $vdd / 2 || abs([dict get $figures g_end] - $vl) > 5e-3}]
    return [expr {$stuck ? 1 : 0}]
}

# Trimmed setup at the corner

# Rails and pin ratio at the corner for the code that bench::trim returned.
# At the trim condition the trim's sweep holds the same operating point, and
# for the mid code its input gain run is the same run, so both are reused.
proc bench::corner_setup {trim tag} {
    variable mid_code
    set header [header]
    set code [dict get $trim code]
    set at_trim [expr {$header eq [dict get $trim header]}]
    if {$at_trim} {
        set point [dict get $trim sweep points $code]
        set rails [dict create vl [dict get $point vl] vh [dict get $point vh]]
    } else {
        set rails [corner_rails $code $tag]
    }
    if {$at_trim && $code == $mid_code} {
        set pin [dict get $trim pin]
    } else {
        set pin [dict get [input_gain $header $code [dict get $rails vl] $tag] pin]
    }
    return [dict merge $rails [dict create pin $pin]]
}

# Threshold with its final bracket

# Bisect as bucs::bisect does, answering the amplitudes in known from memory,
# and return the threshold with the ends of the final bracket, every answer
# and above 0. With a ceiling, a search that moved its bracket wholly above
# it stops there and returns that bracket's middle as the threshold, with
# its ends and above 1.
proc bench::bracket_search {lo hi steps known command {ceiling ""}} {
    variable answers [dict create]
    dict for {amplitude answer} $known {
        dict set answers [format %.12g $amplitude] $answer
    }
    if {[catch {bucs::bisect $lo $hi $steps [list ::bench::Remembered $command] 2 $ceiling} found options]} {
        set code [dict get $options -errorcode]
        if {[lrange $code 0 1] ne {BUCS ABOVE}} {
            return -options $options $found
        }
        lassign [lrange $code 2 3] low high
        return [dict create thr [expr {0.5 * ($low + $high)}] lo $low hi $high answers $answers above 1]
    }
    lassign [final_bracket $answers] low high
    if {!($low < $found && $found < $high)} {
        error "threshold $found lies outside its final bracket \[$low, $high\]"
    }
    return [dict create thr $found lo $low hi $high answers $answers above 0]
}

proc bench::Remembered {command amplitude} {
    variable answers
    set key [format %.12g $amplitude]
    if {![dict exists $answers $key]} {
        dict set answers $key [{*}$command $amplitude]
    }
    return [dict get $answers $key]
}

# Final bracket of a threshold search as a list of two: the highest amplitude
# not detected and the lowest detected. A detection below a miss fails,
# because the threshold is then not one amplitude.
proc bench::final_bracket {answers} {
    if {[catch {dict size $answers}]} {
        error "answers are not a list of amplitudes and answers: \"$answers\""
    }
    set misses {}
    set hits {}
    dict for {amplitude answer} $answers {
        if {![bucs::IsNumber $amplitude]} {
            error "amplitude is not a number: \"$amplitude\""
        }
        switch -- $answer {
            0 {lappend misses $amplitude}
            1 {lappend hits $amplitude}
            default {error "answer at $amplitude is \"$answer\", expected 0 or 1"}
        }
    }
    if {[llength $misses] == 0} {error "no amplitude was left undetected"}
    if {[llength $hits] == 0} {error "no amplitude was detected"}
    set low [tcl::mathfunc::max {*}$misses]
    set high [tcl::mathfunc::min {*}$hits]
    if {$high <= $low} {
        error "detected at $high but not at $low above it"
    }
    return [list $low $high]
}

# Bisect the detect threshold of one code under one header, as
# bench::threshold does, with known answers reused and the bracket returned
proc bench::threshold_bracket {header code vl tag lo hi steps {known {}} {ceiling ""}} {
    variable trials 0
    set command [list ::bench::trial_at $header $code $vl $tag]
    return [bracket_search $lo $hi $steps $known $command $ceiling]
}
