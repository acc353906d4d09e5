# Bench plumbing tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {body pass skip error} {*}$argv

set here [file dirname [file normalize [info script]]]
if {![info exists ::env(PDK_ROOT)]} {set ::env(PDK_ROOT) /nonexistent}
lappend auto_path [file join $here .. scripts]
package require bucs::bench
set cases [file join $here cases]
set fixtures [file join $here fixtures]

proc Slurp {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

# check_output

test output-1.1 {a run ended by its stop breakpoint passes} -body {
    bench::check_output trial "cd_max = 1.2\n" [Slurp [file join $cases stopped.err]]
} -result {}

test output-1.2 {the same lines without the breakpoint fail} -body {
    bench::check_output trial "" [Slurp [file join $cases no_convergence.err]]
} -returnCodes error -match glob -result {*doAnalyses:*}

test output-1.3 {a real failure after a breakpoint still fails} -body {
    bench::check_output trial "" [Slurp [file join $cases stopped_then_failed.err]]
} -returnCodes error -match glob -result {ngspice reported*}

test output-1.4 {an error line in the output fails} -body {
    bench::check_output deck "Error on line 39 or its substitute:\n" ""
} -returnCodes error -match glob -result {*Error*}

test output-1.5 {a run paused by a breakpoint with two conditions passes} -body {
    bench::check_output trial "cd_max = 1.2\n" [Slurp [file join $cases stopped_paused.err]]
} -result {}

test output-1.6 {a co-simulation whose search vvp could not load fails} -body {
    bench::check_output search "done_end = 0\n" "/tmp/run/search.vvp: Unable to open input file.\n"
} -returnCodes error -result {ngspice reported 'Unable to open input file' on search, see search.log}

# header

test header-1.1 {the header moves to the trim conditions} -setup {
    set ::env(SIGNOFF_HEADER) [file join $fixtures header_tt.spice]
} -body {
    set text [bench::header -20 1.08]
    list [regexp -line {^\.temp -20$} $text] [bench::header_vdd $text] \
        [regexp -line {^\.temp 27$} $text] [regexp {mos_tt_mismatch} $text]
} -result {1 1.08 0 1}

test header-1.2 {without arguments the corner is kept} -setup {
    set ::env(SIGNOFF_HEADER) [file join $fixtures header_tt.spice]
} -body {
    bench::header_vdd [bench::header]
} -result 1.2

test header-2.1 {a header with no temperature line fails} -setup {
    set ::env(SIGNOFF_HEADER) [file join $cases header_no_temp.spice]
} -body {
    bench::header 27 1.2
} -returnCodes error -match glob -result {*has no .temp line}

test header-2.2 {a missing header variable fails} -setup {
    unset -nocomplain ::env(SIGNOFF_HEADER)
} -body {
    bench::header
} -returnCodes error -result {SIGNOFF_HEADER is not set: run this bench through signoff}

test header-2.3 {a header with no supply fails} -body {
    bench::header_vdd ".temp 27\n"
} -returnCodes error -result {header sets no vdd}


# Band setting

test setting-1.1 {a setting file gives its carrier and band} -body {
    list [bench::setting_of ".param carrier=915e6\n.param band=1\n" carrier] \
        [bench::setting_of ".param carrier=915e6\n.param band=1\n" band]
} -result {915e6 1}

test setting-1.2 {a setting without the name gives nothing} -body {
    bench::setting_of ".param band=1\n" carrier
} -result {}

test setting-1.3 {a garbled value fails} -body {
    bench::setting_of ".param carrier=fast\n" carrier
} -returnCodes error -match glob -result {*not a number*}

# Read a setting through a header that includes the given setting files
proc SettingOf {name settings} {
    set dir [makeDirectory setting]
    set lines {".temp 27" ".param vdd=1.2"}
    set index 0
    foreach text $settings {
        lappend lines ".include \"[makeFile $text setting$index.spice $dir]\""
        incr index
    }
    set ::env(SIGNOFF_HEADER) [makeFile [join $lines \n] header.spice $dir]
    try {
        return [bench::setting $name]
    } finally {
        unset ::env(SIGNOFF_HEADER)
        removeDirectory setting
    }
}

test setting-2.1 {the header's included setting is read} -body {
    SettingOf carrier [list ".param carrier=433.92e6\n.param band=0"]
} -result 433.92e6

test setting-2.2 {a header that includes no setting fails} -body {
    SettingOf carrier {}
} -returnCodes error -match glob -result {*0 values of carrier*}

test setting-2.3 {two settings in one header fail} -body {
    SettingOf carrier [list ".param carrier=433.92e6" ".param carrier=915e6"]
} -returnCodes error -match glob -result {*2 values of carrier*}

# Probe instances

test swap-1.1 {the product's instance line is swapped, other lines kept} -body {
    bench::swap_instance "vmacro vdd 0 {vdd}\nxdut rfin en band code4 code3 code2 code1 code0 dout cd vdd 0 bucs_top" "xdut rfin g en probe_top"
} -result "vmacro vdd 0 {vdd}\nxdut rfin g en probe_top"

test swap-1.2 {a macro without the product's instance fails} -body {
    bench::swap_instance "xdut rfin en dout cd vdd 0 other_top" "xdut rfin g en probe_top"
} -returnCodes error -match glob -result {*has no line*}

# Simulation options and the step under the carrier

test options-1.1 {gear at reltol 1e-4 unless asked} -body {
    list [bench::options] [bench::options 1e-3 trap]
} -result {{.option method=gear reltol=1e-4 abstol=1e-12 vntol=1e-6} {.option method=trap reltol=1e-3 abstol=1e-12 vntol=1e-6}}

test options-1.2 {an unknown method fails} -body {
    bench::options 1e-3 euler
} -returnCodes error -match glob -result {*expected gear or trap*}

# The step that puts a number of points in each period of the given
# setting's carrier, in picoseconds
proc StepOf {carrier points} {
    set dir [makeDirectory step]
    set setting [makeFile ".param carrier=$carrier\n.param band=0" setting.spice $dir]
    set ::env(SIGNOFF_HEADER) [makeFile ".temp 27\n.param vdd=1.2\n.include \"$setting\"" header.spice $dir]
    try {
        return [format %.2f [expr {[bench::carrier_step $points] * 1e12}]]
    } finally {
        unset ::env(SIGNOFF_HEADER)
        removeDirectory step
    }
}

test step-1.1 {twelve points a period of each carrier} -body {
    list [StepOf 433.92e6 12] [StepOf 915e6 12] [StepOf 433.92e6 23]
} -result {192.05 91.07 100.20}

test step-1.2 {too few points, or a garbled count, fail} -body {
    list [catch {StepOf 433.92e6 2} message] $message [catch {StepOf 433.92e6 twelve} message] $message
} -match glob -result {1 *at least 4* 1 *at least 4*}

# Shared trims

test key-1.1 {the key follows the text and each file's content} -setup {
    set dir [makeDirectory key]
    set a [makeFile "one" a.txt $dir]
    set b [makeFile "two" b.txt $dir]
} -body {
    set first [bench::key_of header [list $a $b]]
    set same [bench::key_of header [list $a $b]]
    set text [bench::key_of header2 [list $a $b]]
    makeFile "three" b.txt $dir
    set content [bench::key_of header [list $a $b]]
    list [expr {$first eq $same}] [expr {$first ne $text}] [expr {$first ne $content}] [string length $first]
} -cleanup {
    removeDirectory key
} -result {1 1 1 64}

test key-1.2 {a missing file fails} -body {
    bench::key_of header [list /nonexistent/cells.spice]
} -returnCodes error -match glob -result {*no file*}

test key-2.1 {comment lines do not count, other lines do} -body {
    list [bench::uncommented "* The cells of bench quiet\nx1 a b r\n* note\nr1 a b 1k"] \
        [expr {[bench::uncommented "r1 a b 1k"] ne [bench::uncommented "r1 a b 2k"]}]
} -result [list "x1 a b r\nr1 a b 1k" 1]

test key-2.2 {the same die from two benches has one key} -setup {
    set dir [makeDirectory key]
    set quiet [makeFile "* The cells of bench quiet\nr1 a b 1k" quiet.spice $dir]
    set ook [makeFile "* The cells of bench ook\nr1 a b 1k" ook.spice $dir]
    set other [makeFile "* The cells of bench ook\nr1 a b 2k" other.spice $dir]
    set saved [array get ::env SIGNOFF_NETLIST]
} -body {
    set keys {}
    foreach cells [list $quiet $ook $other] {
        set ::env(SIGNOFF_NETLIST) $cells
        lappend keys [bench::trim_key ".temp 27\n.param vdd=1.2"]
    }
    list [expr {[lindex $keys 0] eq [lindex $keys 1]}] [expr {[lindex $keys 1] ne [lindex $keys 2]}]
} -cleanup {
    unset -nocomplain ::env(SIGNOFF_NETLIST)
    array set ::env $saved
    removeDirectory key
} -result {1 1}

proc Counted {value} {
    incr ::calls
    return [dict create code $value]
}

test shared-1.1 {a key runs its command once and is then read} -setup {
    set saved $bench::shared_dir
    set bench::shared_dir [makeDirectory shared]
    set ::calls 0
} -body {
    set first [bench::shared k1 {Counted 12}]
    set second [bench::shared k1 {Counted 20}]
    list $first $second $::calls
} -cleanup {
    removeDirectory shared
    set bench::shared_dir $saved
} -result {{code 12} {code 12} 1}

test shared-1.2 {a failed command leaves no result and frees the key} -setup {
    set saved $bench::shared_dir
    set bench::shared_dir [makeDirectory shared]
    set ::calls 0
} -body {
    catch {bench::shared k2 {error "trial failed"}} message
    set next [bench::shared k2 {Counted 7}]
    list $message $next $::calls [glob -nocomplain -tails -directory $bench::shared_dir *.lock]
} -cleanup {
    removeDirectory shared
    set bench::shared_dir $saved
} -result {{trial failed} {code 7} 1 {}}

test shared-1.3 {a lock left by an ended run is taken over} -setup {
    set saved $bench::shared_dir
    set bench::shared_dir [makeDirectory shared]
    # a process that has ended: a child that was waited for
    set ended [exec sh -c {echo $$}]
    makeFile $ended k3.lock $bench::shared_dir
    set ::calls 0
} -body {
    list [bench::shared k3 {Counted 3}] $::calls
} -cleanup {
    removeDirectory shared
    set bench::shared_dir $saved
} -result {{code 3} 1}

test shared-1.4 {a lock held by a live run is waited for, by count} -setup {
    set saved [list $bench::shared_dir $bench::shared_polls]
    set bench::shared_dir [makeDirectory shared]
    set bench::shared_polls 1
    makeFile [pid] k4.lock $bench::shared_dir
    set ::calls 0
} -body {
    bench::shared k4 {Counted 4}
} -cleanup {
    removeDirectory shared
    lassign $saved bench::shared_dir bench::shared_polls
} -returnCodes error -match glob -result {*not ready after 1 polls*}

test shared-1.5 {a garbled entry fails} -setup {
    set saved $bench::shared_dir
    set bench::shared_dir [makeDirectory shared]
    makeFile "code \{" k5.result $bench::shared_dir
} -body {
    bench::shared k5 {Counted 5}
} -cleanup {
    removeDirectory shared
    set bench::shared_dir $saved
} -returnCodes error -match glob -result {*not a trim result*}

# main

# A bench script around the given body, run in a child tclsh
proc MainRun {body} {
    set script [file join [tcltest::temporaryDirectory] main_[clock clicks].tcl]
    set file [open $script w]
    puts $file "lappend auto_path [list [file join $::here .. scripts]]"
    puts $file "package require bucs::bench"
    puts $file "bench::main [list $body]"
    close $file
    set status [catch {exec tclsh $script 2>@1} output]
    file delete $script
    return [list $status [regexp -line {^sim_s = [0-9.]+$} $output]]
}

test main-1.1 {a bench that ends prints its time and exits 0} -body {
    MainRun {bench::figure answer 1}
} -result {0 1}

test main-1.2 {a bench that fails still prints its time, and exits non-zero} -body {
    MainRun {error "no crossing"}
} -result {1 1}

# Early stops of a detect trial

# Waveforms of a trial on a 50 ns grid to 1.2 us: x falls from 1.2 V at a
# slope, dout rises at t_dout and cd at t_cd (times in us, "" for never)
proc TrialWaves {slope t_dout t_cd} {
    set times {}
    set x {}
    set dout {}
    set cd {}
    for {set i 0} {$i <= 24} {incr i} {
        set t [expr {$i * 0.05}]
        lappend times [expr {$t * 1e-6}]
        lappend x [expr {max(0.0, 1.2 - $slope * $t)}]
        lappend dout [expr {$t_dout ne "" && $t >= $t_dout ? 1.2 : 0.0}]
        lappend cd [expr {$t_cd ne "" && $t >= $t_cd ? 1.2 : 0.0}]
    }
    return [list $times $x $dout $cd]
}

proc Early {slope t_dout t_cd} {
    lassign [TrialWaves $slope $t_dout $t_cd] times x dout cd
    lassign [bench::early_answer $times $x $dout $cd 1.2 0.8e-6 0.505e-6 0.7e-6 0.3e-6] answer rule at
    return [list $answer $rule [format %.2f [expr {$at * 1e6}]]]
}

test early-1.1 {cd rising stops a trial as detected} -body {
    Early 2.0 0.3 0.45
} -result {1 dout 0.30}

test early-1.2 {dout rising after the late time waits for cd} -body {
    Early 0.6 0.85 1.0
} -result {1 cd 1.00}

test early-1.3 {dout rising late with no cd by the end is a miss} -body {
    Early 0.6 0.85 ""
} -result {0 end 1.20}

test early-1.4 {x above 0.9 vdd at the check time is a miss} -body {
    Early 0.2 "" ""
} -result {0 quiet 0.55}

test early-1.8 {x above 0.98 vdd at the idle time is a miss} -body {
    Early 0.05 "" ""
} -result {0 idle 0.30}

test early-1.5 {x below 0.9 vdd at the check time and above 0.65 vdd with dout low later is still} -body {
    Early 0.4 "" ""
} -result {0 still 0.70}

test early-1.7 {x below 0.65 vdd at the still time runs to the end} -body {
    Early 0.7 "" ""
} -result {0 end 1.20}

test early-1.6 {cd before dout, as in a run with the edges swapped, reads cd} -body {
    Early 2.0 0.5 0.4
} -result {1 cd 0.40}

test early-2.1 {waveforms of unequal length fail} -body {
    lassign [TrialWaves 1.0 "" ""] times x dout cd
    bench::early_answer $times [lrange $x 1 end] $dout $cd 1.2 0.8e-6 0.505e-6 0.7e-6 0.3e-6
} -returnCodes error -match glob -result {times and values differ in length*}

test early-2.2 {a garbled value fails} -body {
    lassign [TrialWaves 1.0 "" ""] times x dout cd
    bench::early_answer $times $x [lreplace $dout 3 3 nan?] $cd 1.2 0.8e-6 0.505e-6 0.7e-6 0.3e-6
} -returnCodes error -match glob -result {*}

test stopped-1.1 {cd past half the supply is detected} -body {
    bench::stopped_answer {cd_max 0.9 dout_max 1.2 end_time 0.5e-6} 1.2 0.8e-6
} -result 1

test stopped-1.2 {dout high in a run that stopped before the late time is detected} -body {
    bench::stopped_answer {cd_max 0.0 dout_max 0.95 end_time 0.4e-6} 1.2 0.8e-6
} -result 1

test stopped-1.3 {dout high in a run that went past the late time, without cd, is a miss} -body {
    bench::stopped_answer {cd_max 0.5 dout_max 1.2 end_time 1.2e-6} 1.2 0.8e-6
} -result 0

test stopped-1.4 {dout below three quarters of the supply is a miss} -body {
    bench::stopped_answer {cd_max 0.0 dout_max 0.85 end_time 0.4e-6} 1.2 0.8e-6
} -result 0

test stopped-2.1 {a missing figure fails} -body {
    bench::stopped_answer {cd_max 0.0 end_time 0.4e-6} 1.2 0.8e-6
} -returnCodes error -result {trial has no number dout_max}

test stopped-2.2 {a garbled figure fails} -body {
    bench::stopped_answer {cd_max 0.0 dout_max x end_time 0.4e-6} 1.2 0.8e-6
} -returnCodes error -result {trial has no number dout_max}

test trials-1.1 {the trials' mode is early unless set} -setup {
    set saved [array get ::env BUCS_TRIALS]
    unset -nocomplain ::env(BUCS_TRIALS)
} -body {
    bench::full_trials
} -cleanup {
    array set ::env $saved
} -result 0

test trials-1.2 {full runs trials to their end} -setup {
    set saved [array get ::env BUCS_TRIALS]
    set ::env(BUCS_TRIALS) full
} -body {
    bench::full_trials
} -cleanup {
    unset ::env(BUCS_TRIALS)
    array set ::env $saved
} -result 1

test trials-1.3 {any other mode fails} -setup {
    set saved [array get ::env BUCS_TRIALS]
    set ::env(BUCS_TRIALS) fulll
} -body {
    bench::full_trials
} -cleanup {
    unset ::env(BUCS_TRIALS)
    array set ::env $saved
} -returnCodes error -result {BUCS_TRIALS is "fulll", expected full or early}

cleanupTests
