# CPU record tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {body pass skip error} {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts cpu_record.tcl]
set work [makeDirectory cpu]

# Lay out one run's log as signoff leaves it
proc Log {run bench point name text} {
    set folder [file join $run spec $bench $point]
    file mkdir $folder
    set file [open [file join $folder $name] w]
    puts -nonewline $file $text
    close $file
}

set run [file join $work run]
Log $run trim tt_sample_1 command.log "bench: running sweep_trim\nthr_mv = 25.9\nsim_s = 240\n"
Log $run trim tt_sample_2 command.log "sim_s = 120\n"
Log $run settle tt post.log "sim_s = 30.5\n"
Log $run settle tt run.log "settle_us = 2.18\n"

test collect-1.1 {command and post logs give each run's time under its bench} -body {
    cpu::collect $run
} -result {settle 30.5 trim {240 120}}

test print-1.1 {the table sums each bench and the run} -body {
    set text [exec [info nameofexecutable] [file join $here .. scripts cpu_record.tcl] $run 52]
    list [regexp {trim\n     - 2\n     - 4.0\n     - 6.0} $text] \
        [regexp {settle\n     - 1\n     - 0.5\n     - 0.5} $text] \
        [regexp {all benches\n     -\n     -\n     - 6.5} $text]
} -result {1 1 1}

test collect-1.2 {two configurations name each bench after its own} -body {
    set core [file join $work bucs_core]
    Log $core coresettle tt post.log "sim_s = 28\n"
    cpu::collect [list $run $core]
} -result {{run settle} 30.5 {run trim} {240 120} {bucs_core coresettle} 28}

test collect-1.3 {a planted fault's rerun is named after the fault} -body {
    set faulted [file join $work faulted]
    Log $faulted model tt command.log "sim_s = 100\n"
    Log [file join $faulted faults release_short run] model slow command.log "sim_s = 60\n"
    Log [file join $faulted faults release_short run] model fast command.log "sim_s = 50\n"
    cpu::collect $faulted
} -result {{fault release_short} {50 60} model 100}

test collect-2.3 {a second folder without logs fails} -body {
    cpu::collect [list $run [file join $work empty]]
} -returnCodes error -match glob -result {no command or post logs under *empty}

test collect-2.1 {a log without sim_s fails} -body {
    set broken [file join $work broken]
    Log $broken ook tt command.log "bit_errors = 0\n"
    cpu::collect $broken
} -returnCodes error -match glob -result {no sim_s in *ook/tt/command.log}

test collect-2.2 {a folder without logs fails} -body {
    cpu::collect [file join $work empty]
} -returnCodes error -match glob -result {no command or post logs under *empty}

# steps

proc CiLog {name text} {
    set path [file join $::work $name]
    set file [open $path w]
    puts -nonewline $file $text
    close $file
    return $path
}

test steps-1.1 {step lines and each configuration's check times, in order} -body {
    cpu::steps [CiLog ci.log [join {
        "ci: installing packages"
        "ci: step packages took 41 s"
        "ci: step unit tests took 95 s"
        "== signoff run signoff/bucs_core.toml"
        "PASS  drc          12 of 12 items passed, 30 s"
        "PASS  lvs          1 of 1 items passed, 7 s"
        "N/A   goals        no \[\[goal\]\] has a bound"
        "ci: step signoff run signoff/bucs_core.toml took 190 s"
    } \n]]
} -result {packages 41 {unit tests} 95 {bucs_core check drc} 30 {bucs_core check lvs} 7 {signoff run signoff/bucs_core.toml} 190}

test steps-1.2 {check lines before any configuration are not counted} -body {
    cpu::steps [CiLog ci2.log "PASS  drc  1 of 1 items passed, 3 s\nci: step layout took 8 s\n"]
} -result {layout 8}

test steps-2.1 {a garbled step line fails} -body {
    cpu::steps [CiLog ci3.log "ci: step unit tests took a while\n"]
} -returnCodes error -result {unreadable step line: "ci: step unit tests took a while"}

test steps-2.2 {a log with no step fails} -body {
    cpu::steps [CiLog ci4.log "ci: installing packages\n"]
} -returnCodes error -match glob -result {no step times in *}

test steps-2.3 {a missing log fails} -body {
    cpu::steps [file join $work nolog.log]
} -returnCodes error -match glob -result {no CI log *}

test print-1.2 {the record lists the steps} -body {
    set log [CiLog ci5.log "ci: step packages took 41 s\n"]
    set text [exec [info nameofexecutable] [file join $here .. scripts cpu_record.tcl] $run 52 "" $log]
    regexp {packages\n     - 41} $text
} -result 1

cleanupTests
