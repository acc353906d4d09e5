# Datasheet plot data

package require Tcl 8.6
lappend auto_path [file dirname [file normalize [info script]]]
package require bucs::measure
package provide bucs::plots 1.0

namespace eval plots {
    variable corners {tt slow fast}
    variable codes 32
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

proc plots::ReadText {path what} {
    if {![file isfile $path]} {
        error "no $what at $path"
    }
    set channel [open $path r]
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

# Figures that a bench printed as "name = value"
proc plots::read_figures {path} {
    variable number
    set figures [dict create]
    set lineNumber 0
    foreach line [split [ReadText $path "command log"] \n] {
        incr lineNumber
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$} $line -> name value]} {
            continue
        }
        if {![regexp "^$number\$" $value]} {
            error "$path:$lineNumber: $name is not a number: \"$value\""
        }
        if {[dict exists $figures $name]} {
            error "$path:$lineNumber: $name printed twice"
        }
        dict set figures $name $value
    }
    return $figures
}

# The one command log under a corner's records folder
proc plots::record_log {folder corner} {
    set directory [file join $folder $corner]
    if {![file isdirectory $directory]} {
        error "no model records for $corner at $directory (run make model-records)"
    }
    set found [FindFiles $directory command.log]
    if {[llength $found] == 0} {
        error "no command.log under $directory"
    }
    if {[llength $found] > 1} {
        error "[llength $found] command logs under $directory: [join $found {, }]"
    }
    return [lindex $found 0]
}

proc plots::FindFiles {directory name} {
    set found [glob -nocomplain -types f -directory $directory $name]
    foreach child [lsort [glob -nocomplain -types d -directory $directory *]] {
        lappend found {*}[FindFiles $child $name]
    }
    return $found
}

# Threshold of every trim code, in mV, from one command log
proc plots::code_thresholds {path} {
    variable codes
    set figures [read_figures $path]
    set thresholds {}
    for {set code 0} {$code < $codes} {incr code} {
        set name thr_code_${code}_mv
        if {![dict exists $figures $name]} {
            error "$path: no $name"
        }
        lappend thresholds [dict get $figures $name]
    }
    return $thresholds
}

# Rows of code and threshold at each corner
proc plots::threshold_code_rows {folder} {
    variable corners
    variable codes
    foreach corner $corners {
        set log [record_log $folder $corner]
        puts "plots: reading $log"
        set column($corner) [code_thresholds $log]
    }
    set rows {}
    for {set code 0} {$code < $codes} {incr code} {
        set row [list $code]
        foreach corner $corners {
            lappend row [lindex $column($corner) $code]
        }
        lappend rows $row
    }
    return $rows
}

# Fields of one CSV line, where a quoted field may hold commas
proc plots::SplitCsv {line} {
    set fields {}
    set rest $line
    while 1 {
        if {[regexp {^"((?:[^"]|"")*)"(,|$)(.*)$} $rest -> field separator rest]} {
            lappend fields [string map {{""} {"}} $field]
        } elseif {[regexp {^([^,"]*)(,|$)(.*)$} $rest -> field separator rest]} {
            lappend fields $field
        } else {
            error "unbalanced quote in \"$line\""
        }
        if {$separator eq ""} {
            return $fields
        }
    }
}

# Trimmed threshold of each mismatch sample, by corner, from values.csv
proc plots::trimmed_thresholds {path} {
    variable corners
    variable number
    set lines [split [string trimright [ReadText $path "values table"] \n] \n]
    set header row,where,value,unit,netlist
    if {[string trim [lindex $lines 0]] ne $header} {
        error "$path:1: header is not \"$header\""
    }

    set samples [dict create]
    set lineNumber 1
    foreach line [lrange $lines 1 end] {
        incr lineNumber
        set fields [SplitCsv [string trim $line]]
        if {[llength $fields] != 5} {
            error "$path:$lineNumber: [llength $fields] fields, the header names 5"
        }
        lassign $fields row where value unit
        if {$row ne "thr_trimmed"} {
            continue
        }
        if {![regexp {^(\S+) sample ([0-9]+)$} $where -> corner sample]} {
            error "$path:$lineNumber: unreadable place \"$where\""
        }
        if {![regexp "^$number\$" $value]} {
            error "$path:$lineNumber: thr_trimmed is not a number: \"$value\""
        }
        if {$unit ne "mV"} {
            error "$path:$lineNumber: thr_trimmed in \"$unit\", not mV"
        }
        if {[dict exists $samples $corner $sample]} {
            error "$path:$lineNumber: $where listed twice"
        }
        dict set samples $corner $sample $value
    }

    # Demand samples 1 to N at every corner
    set result [dict create]
    set count ""
    foreach corner $corners {
        if {![dict exists $samples $corner]} {
            error "$path: no thr_trimmed at $corner"
        }
        set found [dict get $samples $corner]
        if {$count eq ""} {
            set count [dict size $found]
        }
        set values {}
        for {set sample 1} {$sample <= $count} {incr sample} {
            if {![dict exists $found $sample]} {
                error "$path: no thr_trimmed at $corner sample $sample"
            }
            lappend values [dict get $found $sample]
        }
        if {[dict size $found] != $count} {
            error "$path: [dict size $found] samples at $corner, $count at [lindex $corners 0]"
        }
        dict set result $corner $values
    }
    return $result
}

proc plots::trimmed_rows {path} {
    variable corners
    set thresholds [trimmed_thresholds $path]
    set rows {}
    set count [llength [dict get $thresholds [lindex $corners 0]]]
    for {set index 0} {$index < $count} {incr index} {
        set row [list [expr {$index + 1}]]
        foreach corner $corners {
            lappend row [lindex [dict get $thresholds $corner] $index]
        }
        lappend rows $row
    }
    return $rows
}

# Minimum and maximum of one spec row in a limits file
proc plots::spec_limits {path name} {
    variable number
    set blocks {}
    set inSpec 0
    foreach line [split [ReadText $path "limits file"] \n] {
        set line [string trim $line]
        if {[string index $line 0] eq "\["} {
            if {$inSpec} {
                lappend blocks $block
            }
            set inSpec [expr {$line eq {[[spec]]}}]
            set block [dict create]
            continue
        }
        if {$inSpec && [regexp {^(\w+)\s*=\s*([^#]*)} $line -> key value]} {
            dict set block $key [string trim [string trim $value] \"]
        }
    }
    if {$inSpec} {
        lappend blocks $block
    }

    foreach block $blocks {
        if {![dict exists $block name] || [dict get $block name] ne $name} {
            continue
        }
        set limits {}
        foreach key {min max} {
            if {![dict exists $block $key] || ![regexp "^$number\$" [dict get $block $key]]} {
                error "$path: spec $name has no numeric $key"
            }
            lappend limits [dict get $block $key]
        }
        return $limits
    }
    error "$path: no spec named $name"
}

# The timing bench's waveform file in a run folder
proc plots::timing_wave {folder} {
    if {![file isdirectory $folder]} {
        error "no timing run at $folder"
    }
    set found [FindFiles $folder timing.txt]
    if {[llength $found] != 1} {
        error "[llength $found] timing.txt files under $folder, expected one"
    }
    return [lindex $found 0]
}

# Rows of time in us, cd and dout in V
proc plots::timing_rows {path} {
    set waves [bucs::read_wrdata $path]
    foreach name {time v(cd) v(dout)} {
        if {![dict exists $waves $name]} {
            error "$path: no $name column"
        }
    }
    set rows {}
    foreach time [dict get $waves time] cd [dict get $waves v(cd)] dout [dict get $waves v(dout)] {
        lappend rows [list [format %.6g [expr {$time * 1e6}]] [format %.6g $cd] [format %.6g $dout]]
    }
    return $rows
}

# Write rows under comment lines that name the source and the columns
proc plots::write_data {path comments columns rows} {
    file mkdir [file dirname $path]
    set channel [open $path.new w]
    try {
        foreach comment $comments {
            puts $channel "# $comment"
        }
        puts $channel "# [join $columns { }]"
        foreach row $rows {
            puts $channel [join $row { }]
        }
    } finally {
        close $channel
    }
    file rename -force $path.new $path
    puts "plots: wrote [llength $rows] rows to $path"
}

proc plots::main {arguments} {
    variable corners
    lassign $arguments kind output source limits
    switch -- $kind {
        codes {
            set rows [threshold_code_rows $source]
            write_data $output [list "source $source"] [list code {*}$corners] $rows
        }
        trimmed {
            set rows [trimmed_rows $source]
            lassign [spec_limits $limits thr_trimmed] low high
            write_data $output [list "source $source" "limits $low $high"] \
                [list sample {*}$corners] $rows
        }
        timing {
            set wave [timing_wave $source]
            puts "plots: reading $wave"
            set rows [timing_rows $wave]
            write_data $output [list "source $source"] {time_us cd dout} $rows
        }
        default {
            error "unknown plot data \"$kind\""
        }
    }
}

# Threshold against carrier frequency

namespace eval plots {
    variable carriers {300 315 400 433.92 500 600 700 800 868 900 915 1000}
    variable settings {433.92 915}
}

# Figures of one carrier run (benches/carrier.tcl): the setting's carrier in
# MHz, the run's simulator seconds, and by carrier in MHz either thr, lo and
# hi (the final bracket) or above (the search's ceiling) and lo, in mV
proc plots::carrier_thresholds {path} {
    variable carriers
    set figures [read_figures $path]
    foreach name {setting_mhz sim_s} {
        if {![dict exists $figures $name]} {
            error "$path: no $name"
        }
    }

    # Group the carrier figures by the carrier's whole MHz
    set byName [dict create]
    foreach mhz $carriers {
        dict set byName [expr {int($mhz)}] $mhz
    }
    set found [dict create]
    dict for {figure value} $figures {
        if {![regexp {^(thr|above)_([0-9]+)(_lo|_hi)?_mv$} $figure -> kind name end]} {
            continue
        }
        if {![dict exists $byName $name]} {
            error "$path: $figure is of no recorded carrier"
        }
        switch -- $kind$end {
            thr {set key thr}
            thr_lo {set key lo}
            thr_hi {set key hi}
            above {set key above}
            default {error "$path: unknown figure $figure"}
        }
        dict set found [dict get $byName $name] $key $value
    }
    if {[dict size $found] == 0} {
        error "$path: no carrier thresholds"
    }

    # Demand a whole bracket, or the ceiling with the miss below it
    set thresholds [dict create]
    foreach mhz $carriers {
        if {![dict exists $found $mhz]} {
            continue
        }
        set entry [dict get $found $mhz]
        set name [expr {int($mhz)}]
        if {[dict exists $entry above]} {
            if {[dict exists $entry thr] || [dict exists $entry hi]} {
                error "$path: $name MHz has a threshold and lies above the ceiling"
            }
            if {![dict exists $entry lo] || [dict get $entry lo] > [dict get $entry above]} {
                error "$path: $name MHz above the ceiling without its miss at the ceiling"
            }
        } else {
            foreach key {thr lo hi} {
                if {![dict exists $entry $key]} {
                    error "$path: no thr_${name}[expr {$key eq "thr" ? "" : "_$key"}]_mv"
                }
            }
            if {!([dict get $entry lo] < [dict get $entry thr] && [dict get $entry thr] < [dict get $entry hi])} {
                error "$path: threshold at $name MHz lies outside its final bracket"
            }
        }
        dict set thresholds $mhz $entry
    }
    return [dict create setting [dict get $figures setting_mhz] sim_s [dict get $figures sim_s] \
        thresholds $thresholds]
}

# Every carrier run under a folder, by setting in MHz, each with its logs,
# simulator seconds and thresholds. Each setting must hold every carrier
# exactly once.
proc plots::carrier_runs {folder} {
    variable carriers
    variable settings
    if {![file isdirectory $folder]} {
        error "no carrier runs at $folder (run make carrier-record)"
    }
    set found [lsort [FindFiles $folder command.log]]
    if {[llength $found] == 0} {
        error "no command.log under $folder"
    }
    set runs [dict create]
    foreach setting $settings {
        dict set runs $setting [dict create logs {} sim_s {} thresholds {}]
    }
    foreach log $found {
        puts "plots: reading $log"
        set run [carrier_thresholds $log]
        set setting ""
        foreach known $settings {
            if {abs([dict get $run setting] - $known) < 1e-6} {
                set setting $known
            }
        }
        if {$setting eq ""} {
            error "$log: setting of [dict get $run setting] MHz is none of [join $settings {, }]"
        }
        dict with runs $setting {
            lappend logs $log
            lappend sim_s [dict get $run sim_s]
            dict for {mhz entry} [dict get $run thresholds] {
                if {[dict exists $thresholds $mhz]} {
                    error "$log: $mhz MHz in the $setting MHz setting is in an earlier run too"
                }
                dict set thresholds $mhz $entry
            }
        }
    }
    foreach setting $settings {
        foreach mhz $carriers {
            if {![dict exists $runs $setting thresholds $mhz]} {
                error "$folder: no threshold at $mhz MHz in the $setting MHz setting"
            }
        }
    }
    return $runs
}

# Rows of carrier in MHz with, in each setting, the threshold and its final
# bracket in mV. A carrier above the ceiling has NaN for its threshold and
# upper end, and the ceiling as its lower end.
proc plots::carrier_rows {runs} {
    variable carriers
    variable settings
    set rows {}
    foreach mhz $carriers {
        set row [list $mhz]
        foreach setting $settings {
            set entry [dict get $runs $setting thresholds $mhz]
            if {[dict exists $entry above]} {
                lappend row NaN [dict get $entry lo] NaN
            } else {
                lappend row [dict get $entry thr] [dict get $entry lo] [dict get $entry hi]
            }
        }
        lappend rows $row
    }
    return $rows
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set usage [join {
        "usage: tclsh scripts/plots.tcl codes OUTPUT RECORDS_FOLDER"
        "       tclsh scripts/plots.tcl trimmed OUTPUT VALUES_CSV LIMITS_TOML"
        "       tclsh scripts/plots.tcl timing OUTPUT RUN_FOLDER"} \n]
    set counts {codes 3 trimmed 4 timing 3}
    set kind [lindex $argv 0]
    if {![dict exists $counts $kind] || [llength $argv] != [dict get $counts $kind]} {
        puts stderr $usage
        exit 2
    }
    if {[catch {plots::main $argv} message]} {
        puts stderr "plots: $message"
        exit 1
    }
}
