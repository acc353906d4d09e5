# Plot data tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {body pass skip error} {*}$argv

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. scripts]
package require bucs::plots
set cases [file join $here cases]
set records [file join $cases model_records]
set work [makeDirectory plots]

# Copy the records into a scratch folder, with one substitution in a corner's log
proc Records {corner pattern replacement} {
    set folder [file join $::work records_[incr ::scratch]]
    file copy $::records $folder
    Substitute [plots::record_log $folder $corner] $pattern $replacement
    return $folder
}

# Replace each line that matches a pattern in a log
proc Substitute {log pattern replacement} {
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set channel [open $log w]
    puts -nonewline $channel [regsub -line $pattern $text $replacement]
    close $channel
}
set scratch 0

proc WriteCase {name text} {
    return [makeFile $text $name $::work]
}

# threshold_code_rows
puts "testing the model records"

test codes-1.1 {every code at every corner, in code order} -body {
    set rows [plots::threshold_code_rows $records]
    list [llength $rows] [lindex $rows 0] [lindex $rows 1] [lindex $rows 31]
} -output {*} -match glob -result {32 {0 0 0 0} {1 13.3125 15.53125 11.21875} {31 45.1875 46.46875 44.03125}}

test codes-1.2 {figures other than the codes are read too} -body {
    dict get [plots::read_figures [plots::record_log $records slow]] release_300mv_us
} -result 0.41

test codes-2.1 {missing records folder fails} -body {
    plots::threshold_code_rows [file join $cases absent_records]
} -returnCodes error -match glob -result {no model records for tt at *absent_records/tt (run make model-records)}

test codes-2.2 {missing corner fails} -body {
    set folder [Records fast {^$} {}]
    file delete -force [file join $folder fast]
    plots::threshold_code_rows $folder
} -output {*} -match glob -returnCodes error -result {no model records for fast at *}

test codes-2.3 {missing code fails} -body {
    plots::code_thresholds [plots::record_log [Records slow {^thr_code_17_mv.*$} {}] slow]
} -returnCodes error -match glob -result {*command.log: no thr_code_17_mv}

test codes-2.4 {garbled value fails with its line} -body {
    plots::code_thresholds [plots::record_log [Records tt {^thr_code_5_mv = .*$} {thr_code_5_mv = 17.5.2}] tt]
} -returnCodes error -match glob -result {*command.log:9: thr_code_5_mv is not a number: "17.5.2"}

test codes-2.5 {repeated code fails} -body {
    plots::code_thresholds [plots::record_log [Records tt {^release_300mv_us} "thr_code_3_mv = 15\nrelease_300mv_us"] tt]
} -returnCodes error -match glob -result {*command.log:*: thr_code_3_mv printed twice}

test codes-2.6 {folder with no command log fails} -body {
    set folder [Records tt {^$} {}]
    file delete [plots::record_log $folder tt]
    plots::record_log $folder tt
} -returnCodes error -match glob -result {no command.log under *tt}

# trimmed_thresholds
puts "testing the trimmed threshold table"

test trimmed-1.1 {samples sorted at each corner, other rows ignored} -body {
    plots::trimmed_thresholds [file join $cases values_trimmed.csv]
} -result {tt {27.0625 24.8125} slow {28.25 27.75} fast {27.25 26.75}}

test trimmed-1.2 {one row for each sample} -body {
    plots::trimmed_rows [file join $cases values_trimmed.csv]
} -result {{1 27.0625 28.25 27.25} {2 24.8125 27.75 26.75}}

test trimmed-1.3 {quoted field keeps its comma} -body {
    plots::SplitCsv {thr_sigma,"tt, sigma of 20 samples",0.9,mV,schematic}
} -result {thr_sigma {tt, sigma of 20 samples} 0.9 mV schematic}

test trimmed-2.1 {missing table fails} -body {
    plots::trimmed_thresholds [file join $cases absent.csv]
} -returnCodes error -match glob -result {no values table at *absent.csv}

test trimmed-2.2 {missing corner fails} -body {
    plots::trimmed_thresholds [WriteCase no_fast.csv [join {
        row,where,value,unit,netlist
        {thr_trimmed,tt sample 1,27,mV,schematic}
        {thr_trimmed,slow sample 1,28,mV,schematic}
    } \n]]
} -returnCodes error -match glob -result {*no_fast.csv: no thr_trimmed at fast}

test trimmed-2.3 {missing sample fails} -body {
    plots::trimmed_thresholds [WriteCase gap.csv [join {
        row,where,value,unit,netlist
        {thr_trimmed,tt sample 1,27,mV,schematic}
        {thr_trimmed,tt sample 2,26,mV,schematic}
        {thr_trimmed,slow sample 1,28,mV,schematic}
        {thr_trimmed,slow sample 3,28,mV,schematic}
        {thr_trimmed,fast sample 1,27,mV,schematic}
        {thr_trimmed,fast sample 2,27,mV,schematic}
    } \n]]
} -returnCodes error -match glob -result {*gap.csv: no thr_trimmed at slow sample 2}

test trimmed-2.4 {garbled value fails with its line} -body {
    plots::trimmed_thresholds [WriteCase garbled.csv [join {
        row,where,value,unit,netlist
        {thr_trimmed,tt sample 1,27,mV,schematic}
        {thr_trimmed,slow sample 1,2 8,mV,schematic}
    } \n]]
} -returnCodes error -match glob -result {*garbled.csv:3: thr_trimmed is not a number: "2 8"}

test trimmed-2.5 {short line fails} -body {
    plots::trimmed_thresholds [WriteCase short.csv [join {
        row,where,value,unit,netlist
        {thr_trimmed,tt sample 1,27}
    } \n]]
} -returnCodes error -match glob -result {*short.csv:2: 3 fields, the header names 5}

test trimmed-2.6 {other header fails} -body {
    plots::trimmed_thresholds [WriteCase header.csv "row,value,unit\nthr_trimmed,27,mV"]
} -returnCodes error -match glob -result {*header.csv:1: header is not "row,where,value,unit,netlist"}

# spec_limits
puts "testing the limits file"

test limits-1.1 {minimum and maximum of the named row} -body {
    plots::spec_limits [file join $cases limits.toml] thr_trimmed
} -result {20 31}

test limits-2.1 {absent row fails} -body {
    plots::spec_limits [file join $cases limits.toml] thr_sigma
} -returnCodes error -match glob -result {*limits.toml: no spec named thr_sigma}

test limits-2.2 {row with one bar fails} -body {
    plots::spec_limits [file join $cases limits.toml] detect
} -returnCodes error -match glob -result {*limits.toml: spec detect has no numeric min}

# timing_rows
puts "testing the timing waveform"

test timing-1.1 {time in us, cd and dout in V} -body {
    plots::timing_rows [plots::timing_wave [file join $cases timing_run]]
} -result {{0 0 0} {0.1 0 0} {0.2 0.6 1.2} {0.3 1.2 1.2} {2.5 0 0}}

test timing-2.1 {missing run fails} -body {
    plots::timing_wave [file join $cases absent_run]
} -returnCodes error -match glob -result {no timing run at *absent_run}

test timing-2.2 {run with no waveform fails} -body {
    plots::timing_wave $records
} -returnCodes error -match glob -result {0 timing.txt files under *model_records, expected one}

test timing-2.3 {missing column fails} -body {
    plots::timing_rows [WriteCase no_dout.txt " time v(cd)\n 0 0\n 1e-7 1.2\n"]
} -returnCodes error -match glob -result {*no_dout.txt: no v(dout) column}

test timing-2.4 {garbled row fails} -body {
    plots::timing_rows [WriteCase garbled.txt " time v(cd) v(dout)\n 0 0 0\n 1e-7 x 1.2\n"]
} -returnCodes error -match glob -result {*garbled.txt:3: "x" is not a number}

# write_data
puts "testing the data files"

test write-1.1 {comments, column names and rows} -body {
    set path [file join $work output sample.dat]
    plots::write_data $path {{source run}} {code tt} {{0 1.5} {1 2.5}}
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set text
} -output "plots: wrote 2 rows to *\n" -match glob -result "# source run\n# code tt\n0 1.5\n1 2.5\n"

# carrier_thresholds, carrier_runs, carrier_rows
puts "testing the carrier record"
set carrierRuns [file join $cases carrier_runs]

# Copy the carrier runs into a scratch folder, with one substitution in a run's log
proc CarrierRuns {run pattern replacement} {
    set folder [file join $::work carrier_[incr ::scratch]]
    file copy $::carrierRuns $folder
    Substitute [file join $folder $run command.log] $pattern $replacement
    return $folder
}

test carrier-1.1 {thresholds, brackets and the ceiling of one run} -body {
    set run [plots::carrier_thresholds [file join $carrierRuns 433_high command.log]]
    list [dict get $run setting] [dict get $run sim_s] [dict keys [dict get $run thresholds]] \
        [dict get $run thresholds 700] [dict get $run thresholds 1000]
} -result {433.92 1104.9 {700 800 868 900 915 1000} {lo 32.5 thr 32.75 hi 33} {lo 60 above 60}}

test carrier-1.2 {every carrier in carrier order, each setting in its own columns} -body {
    set rows [plots::carrier_rows [plots::carrier_runs $carrierRuns]]
    list [llength $rows] [lindex $rows 0] [lindex $rows 3] [lindex $rows 10] [lindex $rows 11]
} -output {*} -match glob -result {12 {300 23.4417 23.1917 23.6917 17 16.75 17.25} {433.92 26.1917 25.9417 26.4417 19.25 19 19.5} {915 42.25 42 42.5 25.6917 25.4417 25.9417} {1000 NaN 60 NaN 26.75 26.5 27}}

test carrier-1.3 {the runs' times by setting} -body {
    set runs [plots::carrier_runs $carrierRuns]
    list [dict get $runs 433.92 sim_s] [dict get $runs 915 sim_s]
} -output {*} -match glob -result {{1104.9 812.4} {873 951.2}}

test carrier-2.1 {missing folder fails} -body {
    plots::carrier_runs [file join $cases absent_carrier_runs]
} -returnCodes error -match glob -result {no carrier runs at *absent_carrier_runs (run make carrier-record)}

test carrier-2.2 {missing run fails with the setting and carrier} -body {
    set folder [CarrierRuns 915_high {^$} {}]
    file delete -force [file join $folder 915_high]
    plots::carrier_runs $folder
} -output {*} -match glob -returnCodes error -result {*: no threshold at 700 MHz in the 915 MHz setting}

test carrier-2.3 {garbled threshold fails with its line} -body {
    plots::carrier_thresholds [file join [CarrierRuns 915_low {^thr_400_mv = .*$} {thr_400_mv = 18.7.5}] 915_low command.log]
} -returnCodes error -match glob -result {*command.log:*: thr_400_mv is not a number: "18.7.5"}

test carrier-2.4 {missing upper end of a bracket fails} -body {
    plots::carrier_thresholds [file join [CarrierRuns 433_low {^thr_500_hi_mv = .*$} {}] 433_low command.log]
} -returnCodes error -match glob -result {*command.log: no thr_500_hi_mv}

test carrier-2.5 {threshold outside its bracket fails} -body {
    plots::carrier_thresholds [file join [CarrierRuns 433_low {^thr_315_mv = .*$} {thr_315_mv = 24.5}] 433_low command.log]
} -returnCodes error -match glob -result {*command.log: threshold at 315 MHz lies outside its final bracket}

test carrier-2.6 {a run that did not finish fails} -body {
    plots::carrier_thresholds [file join [CarrierRuns 915_high {^sim_s = .*$} {}] 915_high command.log]
} -returnCodes error -match glob -result {*command.log: no sim_s}

test carrier-2.7 {a carrier in two runs of one setting fails} -body {
    set folder [CarrierRuns 433_high {^thr_700_lo_mv} "thr_600_lo_mv = 30\nthr_600_mv = 30.25\nthr_600_hi_mv = 30.5\nthr_700_lo_mv"]
    plots::carrier_runs $folder
} -output {*} -match glob -returnCodes error -result {*433_low/command.log: 600 MHz in the 433.92 MHz setting is in an earlier run too}

test carrier-2.8 {a run of another setting fails} -body {
    plots::carrier_runs [CarrierRuns 915_low {^setting_mhz = .*$} {setting_mhz = 868}]
} -output {*} -match glob -returnCodes error -result {*915_low/command.log: setting of 868 MHz is none of 433.92, 915}

test carrier-2.9 {a threshold beside the ceiling fails} -body {
    plots::carrier_thresholds [file join [CarrierRuns 433_high {^above_1000_mv = 60$} "above_1000_mv = 60\nthr_1000_mv = 61"] 433_high command.log]
} -returnCodes error -match glob -result {*command.log: 1000 MHz has a threshold and lies above the ceiling}

test carrier-2.10 {a figure of no recorded carrier fails} -body {
    plots::carrier_thresholds [file join [CarrierRuns 433_high {^thr_800_mv} {thr_810_mv}] 433_high command.log]
} -returnCodes error -match glob -result {*command.log: thr_810_mv is of no recorded carrier}

cleanupTests
