# Crossing corner table tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {body pass skip error} {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts crossings.tcl]

# Lay out one run folder as the crossings target leaves it
proc Run {folder name status log} {
    set run [file join $folder $name]
    file mkdir $run
    if {$status ne ""} {
        set file [open [file join $run status] w]
        puts $file $status
        close $file
    }
    if {$log ne ""} {
        set file [open [file join $run run.log] w]
        puts -nonewline $file $log
        close $file
    }
}

set printed "quiet fast_low_supply: trim_gain=0.82022, code=17, toggles=0, sim_s=340.05\nNot a sign-off. Schematic of bucs_mainamp\n"

# figures

test figures-1.1 {the line of one run gives every figure under its name} -body {
    crossings::figures $printed quiet fast_low_supply
} -result {trim_gain 0.82022 code 17 toggles 0 sim_s 340.05}

test figures-1.2 {another corner's line in the same text is passed over} -body {
    set text "quiet slow_best_passives: toggles=3\n$printed"
    dict get [crossings::figures $text quiet fast_low_supply] toggles
} -result 0

test figures-1.3 {exponents and signs are kept} -body {
    crossings::figures "standby fast_low_supply: standby_nw=8.34e+01, dout_v=-1.5e-06\n" standby fast_low_supply
} -result {standby_nw 8.34e+01 dout_v -1.5e-06}

test figures-2.1 {a run that printed no line of figures fails} -body {
    crossings::figures "Not a sign-off.\n" quiet fast_low_supply
} -returnCodes error -result {quiet at fast_low_supply: no line of figures}

test figures-2.2 {a garbled value fails} -body {
    crossings::figures "quiet fast_low_supply: toggles=nan, sim_s=3\n" quiet fast_low_supply
} -returnCodes error -result {quiet at fast_low_supply: unreadable figure "toggles=nan"}

test figures-2.3 {an empty line of figures fails} -body {
    crossings::figures "quiet fast_low_supply: \n" quiet fast_low_supply
} -returnCodes error -result {quiet at fast_low_supply: no figures}

# collect

test collect-1.1 {rows come bench by bench, corner by corner} -setup {
    set folder [makeDirectory collect1]
    Run $folder a_quiet 0 "quiet a: toggles=0\n"
    Run $folder b_quiet 0 "quiet b: toggles=2\n"
    Run $folder a_loop 0 "loop a: phase_margin_deg=96.2\n"
    Run $folder b_loop 0 "loop b: phase_margin_deg=107.4\n"
} -body {
    crossings::collect $folder {a b} {loop quiet}
} -cleanup {
    removeDirectory collect1
} -result {{{loop a phase_margin_deg 96.2} {loop b phase_margin_deg 107.4} {quiet a toggles 0} {quiet b toggles 2}} {}}

test collect-2.1 {a run that failed is listed as failed} -setup {
    set folder [makeDirectory collect2]
    Run $folder a_quiet 1 "quiet a: the command of bench quiet exited with 1\n"
    Run $folder b_quiet 0 "quiet b: toggles=0\n"
} -body {
    lassign [crossings::collect $folder {a b} quiet] rows failures
    list $rows [llength $failures] [string match {*status "1"*} [lindex $failures 0]]
} -cleanup {
    removeDirectory collect2
} -result {{{quiet a - failed} {quiet b toggles 0}} 1 1}

test collect-2.2 {a run that never finished fails} -setup {
    set folder [makeDirectory collect3]
    Run $folder a_quiet "" ""
} -body {
    lassign [crossings::collect $folder a quiet] rows failures
    list $rows [string match {no file *status*} [lindex $failures 0]]
} -cleanup {
    removeDirectory collect3
} -result {{{quiet a - failed}} 1}

test collect-2.3 {a run with status 0 but no figures fails} -setup {
    set folder [makeDirectory collect4]
    Run $folder a_quiet 0 "Not a sign-off.\n"
} -body {
    lassign [crossings::collect $folder a quiet] rows failures
    list $rows [string match {*no line of figures*} [lindex $failures 0]]
} -cleanup {
    removeDirectory collect4
} -result {{{quiet a - failed}} 1}

test collect-2.4 {no corners fails} -body {
    crossings::collect [temporaryDirectory] {} quiet
} -returnCodes error -result {no runs: corners "", benches "quiet"}

# print

test print-1.1 {columns line up under the header} -body {
    crossings::print {{quiet fast_low_supply toggles 0} {loop a phase_margin_deg 96.2}}
} -output "bench  corner           figure            value
quiet  fast_low_supply  toggles           0
loop   a                phase_margin_deg  96.2
"

# print with a header of its own

test print-1.2 {any number of columns line up under their own header} -body {
    crossings::print {{tt_typ_low_cold tt 25.94} {ss_wcs_low_hot ss 30.5}} {corner process thr_mv}
} -output "corner           process  thr_mv
tt_typ_low_cold  tt       25.94
ss_wcs_low_hot   ss       30.5
"

test print-2.1 {a row with a missing cell fails} -body {
    crossings::print {{tt 25.94}} {corner process thr_mv}
} -returnCodes error -result {row "tt 25.94" has 2 cells under 3 columns}

# header_corner

set cases [file join $here cases]
set ssHeader [crossings::Slurp [file join $cases box_header_ss_wcs.spice]]

test header-1.1 {a run's header gives its process, passives, supply and temperature} -body {
    crossings::header_corner $ssHeader
} -result {process ss passives wcs vdd 1.08 temp 85}

test header-1.2 {passives that differ are listed as res, cap and hbt} -body {
    set text [string map {res_wcs res_bcs cap_wcs cap_bcs} $ssHeader]
    dict get [crossings::header_corner $text] passives
} -result bcs/bcs/wcs

test header-2.1 {a header without a temperature fails} -body {
    crossings::header_corner [string map {".temp 85" ""} $ssHeader]
} -returnCodes error -result {header sets 0 values of temp, not one}

test header-2.2 {a garbled or repeated supply fails} -body {
    list [catch {crossings::header_corner [string map {vdd=1.08 vdd=low} $ssHeader]} one] $one \
        [catch {crossings::header_corner "$ssHeader\n.param vdd=1.32\n"} two] $two
} -result {1 {header sets 0 values of vdd, not one} 1 {header sets 2 values of vdd, not one}}

# judge

test judge-1.1 {verdicts at and beyond the ends of the spare margin} -body {
    set verdicts {}
    foreach thr {25.5 21.5 29.5 21.4 29.6 19.9 31.2} {
        lappend verdicts [lindex [crossings::judge $thr 0] 0]
    }
    set verdicts
} -result {ok ok ok thin thin miss miss}

test judge-1.2 {the margin is to the nearer limit, on either side} -body {
    list [lindex [crossings::judge 22.25 0] 1] [lindex [crossings::judge 30.25 0] 1] \
        [lindex [crossings::judge 19.5 0] 1] [lindex [crossings::judge 31.75 0] 1]
} -result {2.25 0.75 -0.5 -0.75}

test judge-1.3 {a latched die reads latched whatever its threshold} -body {
    list [lindex [crossings::judge 25.5 1] 0] [lindex [crossings::judge 33 1] 0]
} -result {latched latched}

test judge-2.1 {a garbled threshold or latch count fails} -body {
    list [catch {crossings::judge nan 0} one] $one [catch {crossings::judge "" 0} two] $two \
        [catch {crossings::judge 25 yes} three] $three [catch {crossings::judge 25 -1} four] $four
} -result {1 {thr_mv is not a number: "nan"} 1 {thr_mv is not a number: ""} 1 {latched is not a count: "yes"} 1 {latched is not a count: "-1"}}

# least_margin

test least-1.1 {the two least margins come least first, in either order of the points} -body {
    list [crossings::least_margin {{a 25 0} {b 22 0} {c 30 0}} 2] \
        [crossings::least_margin {{c 30 0} {b 22 0} {a 25 0}} 2]
} -result {{{c 1.0} {b 2.0}} {{c 1.0} {b 2.0}}}

test least-1.2 {a latched point ranks below any margin, a miss below every pass} -body {
    list [crossings::least_margin {{a 19 0} {b 30.5 0} {c 25 1}} 2] \
        [crossings::least_margin {{c 25 1} {b 30.5 0} {a 19 0}} 2]
} -result {{{c latched} {a -1.0}} {{c latched} {a -1.0}}}

test least-2.1 {a point without its latch count or with a garbled threshold fails} -body {
    list [catch {crossings::least_margin {{a 25}} 2} one] $one \
        [catch {crossings::least_margin {{a 25.x 0}} 2} two] $two
} -result {1 {point "a 25" is not a name, thr_mv and latched} 1 {thr_mv is not a number: "25.x"}}

# box

# Lay out one box run with its header, as the box target leaves it
proc BoxRun {folder corner status log header} {
    Run $folder ${corner}_trim $status $log
    if {$header ne ""} {
        set spec [file join $folder ${corner}_trim spec trim $corner]
        file mkdir $spec
        set file [open [file join $spec header.spice] w]
        puts -nonewline $file $header
        close $file
    }
}

test box-1.1 {one row a corner with its conditions, figures and verdict} -setup {
    set folder [makeDirectory box1]
    BoxRun $folder a 0 "trim a: trim_gain=0.82, code=16, thr_mv=25.94, latched=0, sim_s=118\n" $ssHeader
    BoxRun $folder b 0 "trim b: code=13, thr_mv=30.25, latched=0, sim_s=150\n" [string map {mos_ss mos_ff res_wcs res_bcs cap_wcs cap_bcs hbt_wcs hbt_bcs} $ssHeader]
    BoxRun $folder c 0 "trim c: code=12, thr_mv=28.5, latched=1, sim_s=140\n" $ssHeader
} -body {
    crossings::box $folder {a b c} trim
} -cleanup {
    removeDirectory box1
} -result {{{a ss wcs 1.08 85 16 25.94 0 ok} {b ff bcs 1.08 85 13 30.25 0 thin} {c ss wcs 1.08 85 12 28.5 1 latched}} {{c latched} {b 0.75}} {}}

test box-2.1 {a failed run is listed as failed and ranks nowhere} -setup {
    set folder [makeDirectory box2]
    BoxRun $folder a 1 "trim a: the command of bench trim exited with 1\n" $ssHeader
    BoxRun $folder b 0 "trim b: code=13, thr_mv=30.25, latched=0, sim_s=150\n" $ssHeader
} -body {
    lassign [crossings::box $folder {a b} trim] table least failures
    list $table $least [llength $failures] [string match {*status "1"*} [lindex $failures 0]]
} -cleanup {
    removeDirectory box2
} -result {{{a - - - - - - - failed} {b ss wcs 1.08 85 13 30.25 0 thin}} {{b 0.75}} 1 1}

test box-2.2 {a run without its latch figure or its header fails} -setup {
    set folder [makeDirectory box3]
    BoxRun $folder a 0 "trim a: code=16, thr_mv=25.94, sim_s=118\n" $ssHeader
    BoxRun $folder b 0 "trim b: code=16, thr_mv=25.94, latched=0, sim_s=118\n" ""
} -body {
    lassign [crossings::box $folder {a b} trim] table least failures
    list $table $least [string match {trim at a: no latched*} [lindex $failures 0]] \
        [string match {no file *header.spice*} [lindex $failures 1]]
} -cleanup {
    removeDirectory box3
} -result {{{a - - - - - - - failed} {b - - - - - - - failed}} {} 1 1}

test box-3.1 {the table command lists a failed run and exits with 1} -setup {
    set folder [makeDirectory box4]
    BoxRun $folder a 0 "trim a: code=16, thr_mv=25.94, latched=0, sim_s=118\n" $ssHeader
    BoxRun $folder b 2 "" ""
} -body {
    set exited [catch {exec [info nameofexecutable] [file join $here .. scripts crossings.tcl] --box $folder {a b} trim 2>@1} output]
    list $exited [string match "*\na *ss *ok\nb *- *failed\nleast margin: a (5.06 mV)\nfailed: trim at b: *" $output]
} -cleanup {
    removeDirectory box4
} -result {1 1}

# samples

test sample-1.1 {a finished sample's log gives every figure} -body {
    crossings::sample_figures [crossings::Slurp [file join $cases trim_sample.log]]
} -result {trim_gain 0.861727 trim_step_mv 1.08163 code 13 thr_mv 21.75 thr_lo_mv 21.5 thr_hi_mv 22 latched 0 sim_s 219.766}

test sample-2.1 {a sample that stopped on an error fails} -body {
    crossings::sample_figures [crossings::Slurp [file join $cases trim_sample_failed.log]]
} -returnCodes error -result {no sim_s: the run did not finish}

test sample-2.2 {a garbled figure fails} -body {
    crossings::sample_figures "thr_mv = 2x5\nsim_s = 3\n"
} -returnCodes error -result {thr_mv is not a number: "2x5"}

# Lay out one sample's folder as signoff sim leaves it
proc Sample {folder number log} {
    set run [file join $folder spec trim ss_wcs_low_hot_sample_$number]
    file mkdir $run
    set file [open [file join $run command.log] w]
    puts -nonewline $file $log
    close $file
}

test samples-1.1 {every sample is read, and a missing or failed one is listed} -setup {
    set folder [makeDirectory samples1]
    Sample $folder 1 "thr_mv = 25.5\nlatched = 0\nsim_s = 100\n"
    Sample $folder 2 [crossings::Slurp [file join $cases trim_sample_failed.log]]
    Sample $folder 4 "thr_mv = 31.5\nlatched = 0\nsim_s = 100\n"
} -body {
    lassign [crossings::samples $folder trim ss_wcs_low_hot 4] samples failures
    list $samples [llength $failures] [string match {sample 2: no sim_s*} [lindex $failures 0]] \
        [string match {sample 3: no file*} [lindex $failures 1]]
} -cleanup {
    removeDirectory samples1
} -result {{{1 {thr_mv 25.5 latched 0 sim_s 100}} {4 {thr_mv 31.5 latched 0 sim_s 100}}} 2 1 1}

test samples-2.1 {a count that is not a whole number fails} -body {
    crossings::samples [temporaryDirectory] trim ss_wcs_low_hot 0
} -returnCodes error -result {sample count must be a whole number of at least 1, got "0"}

test summary-1.1 {counts, range and misses of the samples} -body {
    set summary [crossings::sample_summary {{1 {thr_mv 25.5 latched 0}} {2 {thr_mv 31.5 latched 0}}
        {3 {thr_mv 20.5 latched 0}} {4 {thr_mv 24 latched 1}} {5 {thr_mv 19.5 latched 0}}}]
    list [dict get $summary inside] [dict get $summary latched] [dict get $summary min] [dict get $summary max] \
        [lmap entry [dict get $summary misses] {lindex $entry 0}]
} -result {2 1 19.5 31.5 {2 4 5}}

test summary-1.2 {the range is the same in either order of the samples} -body {
    set first [crossings::sample_summary {{1 {thr_mv 22 latched 0}} {2 {thr_mv 28 latched 0}}}]
    set second [crossings::sample_summary {{2 {thr_mv 28 latched 0}} {1 {thr_mv 22 latched 0}}}]
    list [dict get $first min] [dict get $first max] [dict get $second min] [dict get $second max]
} -result {22 28 22 28}

test summary-2.1 {no samples, or one without its threshold, fails} -body {
    list [catch {crossings::sample_summary {}} one] $one \
        [catch {crossings::sample_summary {{1 {latched 0 sim_s 3}}}} two] $two
} -result {1 {no sample gave figures} 1 {sample 1: no thr_mv}}

# code_table

test codes-1.1 {codes in order down the table, one column a corner, other figures below, a failed run marked} -body {
    crossings::code_table {
        {steps tt thr_c09_mv 12.5} {steps tt thr_c10_mv 14.0} {steps tt span_mv 46.5}
        {steps slow thr_c08_mv 11.0} {steps slow thr_c09_mv 12.75} {steps slow span_mv 52.1}
        {steps fast - failed}
    } {tt slow fast}
} -result {{8 - 11.0 failed} {9 12.5 12.75 failed} {10 14.0 - failed} {span_mv 46.5 52.1 failed}}

test codes-2.1 {runs without any code's threshold fail} -body {
    crossings::code_table {{steps tt - failed} {steps slow span_mv 3}} {tt slow}
} -returnCodes error -result {no thr_cNN_mv figure in any run}

test samples-3.1 {the summary command counts, lists each miss and exits with 1 on a failed sample} -setup {
    set folder [makeDirectory samples2]
    Sample $folder 1 "code = 13\nthr_mv = 25.5\nlatched = 0\nsim_s = 100\n"
    Sample $folder 2 "code = 12\nthr_mv = 31.5\nlatched = 0\nsim_s = 100\n"
    Sample $folder 3 [crossings::Slurp [file join $cases trim_sample_failed.log]]
} -body {
    set exited [catch {exec [info nameofexecutable] [file join $here .. scripts crossings.tcl] --samples $folder trim ss_wcs_low_hot 3 2>@1} output]
    list $exited [lrange [split $output \n] 1 end]
} -cleanup {
    removeDirectory samples2
} -match glob -result {1 {{inside 20 to 31 mV: 1 of 3} {latched: 0 of 3} {failed: 1 of 3} {thr_mv: 25.5 to 31.5} {missed sample 2: code=12, thr_mv=31.5, latched=0, sim_s=100} {failed: sample 3: no sim_s*}}}

test codes-3.1 {the code table command prints one column a corner} -setup {
    set folder [makeDirectory codes1]
    Run $folder tt_steps 0 "steps tt: code=16, thr_c15_mv=24.2, thr_c16_mv=25.6, sim_s=1500\n"
    Run $folder slow_steps 0 "steps slow: code=13, thr_c13_mv=25.3, sim_s=1700\n"
} -body {
    exec [info nameofexecutable] [file join $here .. scripts crossings.tcl] --codes $folder {tt slow} steps
} -cleanup {
    removeDirectory codes1
} -result {reading steps at 2 corners under */codes1
code   tt    slow
13     -     25.3
15     24.2  -
16     25.6  -
code   16    13
sim_s  1500  1700} -match glob

cleanupTests
