# Carrier record tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {body pass skip error} {*}$argv

set here [file dirname [file normalize [info script]]]
if {![info exists ::env(PDK_ROOT)]} {set ::env(PDK_ROOT) /nonexistent}
lappend auto_path [file join $here .. scripts]
source [file join $here .. benches carrier.tcl]
source [file join $here .. scripts carrier_record.tcl]
set cases [file join $here cases]
set work [makeDirectory carrier]

# A detector with its threshold at thr (mV) that notes its trials
proc Detector {thr amplitude} {
    lappend ::tried $amplitude
    return [expr {$amplitude >= $thr ? 1 : 0}]
}

proc Search {thr expected {known {}}} {
    set ::tried {}
    set found [carrier::search $expected [list Detector $thr] $known]
    dict unset found answers
    return [list $found [llength $::tried]]
}

# search
puts "testing the threshold search"

test search-1.1 {threshold inside the first bracket} -body {
    Search 25.3 25.5
} -result {{thr 25.25 lo 25.0 hi 25.5} 3}

test search-1.2 {threshold above the first bracket, stepping up} -body {
    Search 31.7 25.5
} -result {{thr 31.75 lo 31.5 hi 32.0} 7}

test search-1.3 {threshold below the first bracket, stepping down} -body {
    Search 12.2 25.5
} -result {{thr 12.25 lo 12.0 hi 12.5} 9}

test search-1.4 {a known miss is not asked again} -body {
    list [Search 25.4 25.0 {25.0 0}] $::tried
} -result {{{thr 25.25 lo 25 hi 25.5} 2} {26.0 25.5}}

test search-1.5 {the final bracket is at most the resolution wide at every threshold} -body {
    set wide {}
    foreach thr {3.1 9.99 17.3 24.01 25.0 26.6 33.3 47.2 59.9} {
        set found [lindex [Search $thr 25.5] 0]
        set lo [dict get $found lo]
        set hi [dict get $found hi]
        if {!($lo < $thr && $thr <= $hi && $hi - $lo <= 0.5)} {
            lappend wide $thr
        }
    }
    set wide
} -result {}

test search-1.6 {undetected at the ceiling gives the threshold as above it} -body {
    Search 70 55
} -result {{above 60.0 lo 60} 4}

test search-2.1 {detection at the floor fails} -body {
    Search 1 25.5
} -returnCodes error -result {detected at 2 mV, the floor of the search}

test search-2.2 {a detection below a miss fails} -body {
    carrier::search 25.5 [list Detector 25.3] {24 1 24.5 0}
} -returnCodes error -result {detected at 24 mV but not at 24.5 mV}

test search-2.3 {a detector that answers neither 0 nor 1 fails} -body {
    carrier::search 25.5 {expr 2 +}
} -returnCodes error -match glob -result {detector returned "*" at 25.5 mV, expected 0 or 1}

test search-2.4 {a garbled expected value fails} -body {
    carrier::search 25,5 [list Detector 25.3]
} -returnCodes error -result {expected threshold is not a number: "25,5"}

test search-2.5 {too few steps out fails} -body {
    set carrier::moves 2
    Search 59.9 25
} -cleanup {
    set carrier::moves 8
} -returnCodes error -result {no threshold within 2 trials of 25 mV}

# order and label
puts "testing the carrier order"

test order-1.1 {from the setting's carrier down and then up} -body {
    carrier::order {500 300 433.92 315 600 400} 433.92
} -result {{433.92 {}} {400 433.92} {315 400} {300 315} {500 433.92} {600 500}}

test order-1.2 {from the carrier next to the setting's, here the highest} -body {
    carrier::order {300 315 400 433.92 500 600} 915
} -result {{600 {}} {500 600} {433.92 500} {400 433.92} {315 400} {300 315}}

test order-1.3 {from the carrier next to the setting's, here the lowest} -body {
    carrier::order {700 800 868 900 915 1000} 433.92
} -result {{700 {}} {800 700} {868 800} {900 868} {915 900} {1000 915}}

test label-1.1 {whole MHz of a carrier} -body {
    list [carrier::label 433.92] [carrier::label 868] [carrier::label 1000]
} -result {433 868 1000}

test label-2.1 {garbled carrier fails} -body {
    carrier::label 433,92
} -returnCodes error -result {carrier is not a frequency in MHz: "433,92"}

# verdicts and the record
puts "testing the record table"

test verdict-1.1 {inside, on and outside the limits, and above the ceiling} -body {
    lmap threshold {19.9 20 25 31 31.1 NaN} {carrier_record::verdict $threshold 20 31}
} -result {out in in in out above}

test verdict-2.1 {garbled threshold fails} -body {
    carrier_record::verdict 2x 20 31
} -returnCodes error -result {threshold is not a number: "2x"}

test within-1.1 {carriers within the limits in each setting's column} -body {
    set rows {{300 23 22.75 23.25 17 16.75 17.25} {433.92 26 25.75 26.25 19.5 19.25 19.75}
        {915 42 41.75 42.25 25 24.75 25.25} {1000 NaN 60 NaN 31.5 31.25 31.75}}
    list [carrier_record::within $rows 0 20 31] [carrier_record::within $rows 1 20 31]
} -result {{300 433.92} 915}

test record-1.1 {table, times and data file from the cases' runs} -body {
    set folder [file join $work runs]
    file copy [file join $cases carrier_runs] $folder
    set data [file join $work out threshold_carrier.dat]
    carrier_record::main $folder $data [file join $cases limits.toml]
    set channel [open $data r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set channel [open [file join $folder table.txt] r]
    set table [split [string trim [read $channel]] \n]
    close $channel
    list [lrange $lines 1 3] [lindex $lines end] [lrange $table end-3 end]
} -output {*} -match glob -result [list {{# limits 20 31} {# carrier_mhz thr_433 lo_433 hi_433 thr_915 lo_915 hi_915} {300 23.4417 23.1917 23.6917 17 16.75 17.25}} \
    {1000 NaN 60 NaN 26.75 26.5 27} \
    [list "433.92 MHz setting: within 20 to 31 mV at 300, 315, 400, 433.92, 500, 600 MHz" \
        "915 MHz setting: sim_s 873 in $work/runs/915_high/command.log" \
        "915 MHz setting: sim_s 951.2 in $work/runs/915_low/command.log" \
        "915 MHz setting: within 20 to 31 mV at 500, 600, 700, 800, 868, 900, 915, 1000 MHz"]]

test record-1.2 {a carrier above the ceiling reads as above in the table} -body {
    set channel [open [file join $work runs table.txt] r]
    set table [split [read $channel] \n]
    close $channel
    regsub -all {\s+} [lindex $table 12] { }
} -result {1000 above 60 60 to - above 26.75 26.50 to 27.00 in }

test record-2.1 {missing limits file fails} -body {
    carrier_record::main [file join $cases carrier_runs] [file join $work none.dat] [file join $cases absent.toml]
} -returnCodes error -match glob -result {no limits file at *absent.toml}

cleanupTests
