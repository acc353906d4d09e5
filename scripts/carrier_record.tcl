# Threshold against carrier record

package require Tcl 8.6
lappend auto_path [file dirname [file normalize [info script]]]
package require bucs::plots

namespace eval carrier_record {}

# Verdict of one threshold against the limits: "in", "out", or "above" for a
# carrier left undetected at the search's ceiling
proc carrier_record::verdict {threshold low high} {
    if {$threshold eq "NaN"} {
        return above
    }
    if {![string is double -strict $threshold]} {
        error "threshold is not a number: \"$threshold\""
    }
    return [expr {$low <= $threshold && $threshold <= $high ? "in" : "out"}]
}

# Carriers of one setting's column (0 for the first setting) within the limits
proc carrier_record::within {rows column low high} {
    set carriers {}
    foreach row $rows {
        set threshold [lindex $row [expr {1 + 3 * $column}]]
        if {[verdict $threshold $low $high] eq "in"} {
            lappend carriers [lindex $row 0]
        }
    }
    return $carriers
}

# Lines of the table: carrier, and in each setting the threshold, its final
# bracket and its verdict
proc carrier_record::table {rows settings low high} {
    set header [list "carrier (MHz)"]
    foreach setting $settings {
        lappend header "$setting setting (mV)" bracket verdict
    }
    set lines [list [join [lmap field $header {format %-20s $field}] ""]]
    foreach row $rows {
        set fields [list [lindex $row 0]]
        foreach {threshold lo hi} [lrange $row 1 end] {
            set verdict [verdict $threshold $low $high]
            if {$verdict eq "above"} {
                lappend fields "above $lo" "$lo to -" $verdict
            } else {
                lappend fields [format %.2f $threshold] [format "%.2f to %.2f" $lo $hi] $verdict
            }
        }
        lappend lines [join [lmap field $fields {format %-20s $field}] ""]
    }
    return $lines
}

proc carrier_record::main {folder data limits} {
    set settings $plots::settings
    lassign [plots::spec_limits $limits thr_trimmed] low high
    set runs [plots::carrier_runs $folder]
    set rows [plots::carrier_rows $runs]

    # Print the table with each run's time and the carriers within the limits
    set lines [table $rows $settings $low $high]
    lappend lines ""
    set column 0
    foreach setting $settings {
        foreach log [dict get $runs $setting logs] seconds [dict get $runs $setting sim_s] {
            lappend lines "$setting MHz setting: sim_s $seconds in $log"
        }
        set inside [within $rows $column $low $high]
        lappend lines "$setting MHz setting: within $low to $high mV at [expr {[llength $inside] ? [join $inside {, }] : "no carrier"}] MHz"
        incr column
    }
    set channel [open [file join $folder table.txt] w]
    puts $channel [join $lines \n]
    close $channel
    puts [join $lines \n]

    # Write the plot's data
    set columns [list carrier_mhz]
    foreach setting $settings {
        set name [expr {int($setting)}]
        lappend columns thr_$name lo_$name hi_$name
    }
    plots::write_data $data [list "source $folder" "limits $low $high"] $columns $rows
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh scripts/carrier_record.tcl RUNS_FOLDER OUTPUT LIMITS_TOML"
        exit 2
    }
    if {[catch {carrier_record::main {*}$argv} message]} {
        puts stderr "carrier record: $message"
        exit 1
    }
}
