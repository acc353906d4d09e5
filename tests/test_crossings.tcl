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

cleanupTests
