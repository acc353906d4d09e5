# Crossing corner table

package require Tcl 8.6

namespace eval crossings {}

# Read the figures from the line that signoff sim prints for one run
proc crossings::figures {text bench corner} {
    set prefix "$bench $corner: "
    foreach line [split $text \n] {
        if {[string first $prefix $line] != 0} {
            continue
        }
        set figures [dict create]
        foreach field [split [string range $line [string length $prefix] end] ,] {
            set field [string trim $field]
            if {![regexp {^([A-Za-z0-9_.]+)=([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)$} $field -> name value]} {
                error "$bench at $corner: unreadable figure \"$field\""
            }
            dict set figures $name $value
        }
        if {[dict size $figures] == 0} {
            error "$bench at $corner: no figures"
        }
        return $figures
    }
    error "$bench at $corner: no line of figures"
}

# Collect every run's figures, or the reason that it has none
proc crossings::collect {folder corners benches} {
    if {[llength $corners] == 0 || [llength $benches] == 0} {
        error "no runs: corners \"$corners\", benches \"$benches\""
    }
    set rows {}
    set failures {}
    foreach bench $benches {
        foreach corner $corners {
            set run [file join $folder ${corner}_$bench]
            set log [file join $run run.log]
            if {[catch {
                set status [string trim [Slurp [file join $run status]]]
                if {$status ne "0"} {
                    error "$bench at $corner: signoff sim ended with status \"$status\""
                }
                set figures [figures [Slurp $log] $bench $corner]
            } message]} {
                lappend rows [list $bench $corner - failed]
                lappend failures "$message (see $log)"
                continue
            }
            dict for {name value} $figures {
                lappend rows [list $bench $corner $name $value]
            }
        }
    }
    return [list $rows $failures]
}

proc crossings::Slurp {path} {
    if {![file isfile $path]} {
        error "no file $path"
    }
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

# Print the rows under a header, in columns
proc crossings::print {rows {header {bench corner figure value}}} {
    set rows [linsert $rows 0 $header]
    set widths [lrepeat [llength $header] 0]
    foreach row $rows {
        if {[llength $row] != [llength $header]} {
            error "row \"$row\" has [llength $row] cells under [llength $header] columns"
        }
        set index 0
        foreach cell $row {
            lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
            incr index
        }
    }
    foreach row $rows {
        set cells {}
        foreach cell [lrange $row 0 end-1] width [lrange $widths 0 end-1] {
            lappend cells [format %-*s $width $cell]
        }
        lappend cells [lindex $row end]
        puts [join $cells "  "]
    }
}

# Operating box

namespace eval crossings {
    # Decimal numbers only, as the benches print them
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}

    # Trimmed threshold limits and the margin that a verdict of ok needs (mV)
    variable thr_min 20.0
    variable thr_max 31.0
    variable spare 1.5
}

proc crossings::Number {what value} {
    variable number
    if {![regexp "^$number\$" $value]} {
        error "$what is not a number: \"$value\""
    }
    return $value
}

# Process, passives, supply and temperature that a run's header sets. The
# passives read as one word where res, cap and hbt agree, else as the three
# joined by slashes.
proc crossings::header_corner {text} {
    variable number
    set found [dict create]
    foreach {key pattern} [list \
            process {^\.lib\s+\S*cornerMOSlv\.lib\s+mos_(\w+)\s*$} \
            res {^\.lib\s+\S*cornerRES\.lib\s+res_(\w+)\s*$} \
            cap {^\.lib\s+\S*cornerCAP\.lib\s+cap_(\w+)\s*$} \
            hbt {^\.lib\s+\S*cornerHBT\.lib\s+hbt_(\w+)\s*$} \
            vdd "^\\.param\\s+vdd\\s*=\\s*($number)\\s*\$" \
            temp "^\\.temp\\s+($number)\\s*\$"] {
        set values [regexp -all -inline -line -nocase $pattern $text]
        if {[llength $values] != 2} {
            error "header sets [expr {[llength $values] / 2}] values of $key, not one"
        }
        dict set found $key [lindex $values 1]
    }
    set passives [lsort -unique [list [dict get $found res] [dict get $found cap] [dict get $found hbt]]]
    if {[llength $passives] != 1} {
        set passives [join [list [dict get $found res] [dict get $found cap] [dict get $found hbt]] /]
    }
    return [dict create process [dict get $found process] passives $passives \
        vdd [dict get $found vdd] temp [dict get $found temp]]
}

# Verdict of one trimmed die and its margin (mV) to the nearer limit.
# Only a die that is not latched and has the spare margin on both sides
# reads ok. The others read latched, miss (outside the limits) or thin.
proc crossings::judge {thr latched} {
    variable thr_min
    variable thr_max
    variable spare
    Number thr_mv $thr
    if {![string is integer -strict $latched] || $latched < 0} {
        error "latched is not a count: \"$latched\""
    }
    set margin [expr {min($thr - $thr_min, $thr_max - $thr)}]
    if {$latched > 0} {
        set verdict latched
    } elseif {$thr < $thr_min || $thr > $thr_max} {
        set verdict miss
    } elseif {$thr < $thr_min + $spare || $thr > $thr_max - $spare} {
        set verdict thin
    } else {
        set verdict ok
    }
    return [list $verdict $margin]
}

# The count points (name, thr_mv, latched) with the least margin, least
# first, each as its name and its margin in mV or "latched". A latched point
# ranks below every margin, and equal margins keep their order.
proc crossings::least_margin {points count} {
    set latched {}
    set judged {}
    foreach point $points {
        if {[llength $point] != 3} {
            error "point \"$point\" is not a name, thr_mv and latched"
        }
        lassign $point name thr stuck
        lassign [judge $thr $stuck] verdict margin
        if {$verdict eq "latched"} {
            lappend latched [list $name latched]
        } else {
            lappend judged [list $name $margin]
        }
    }
    set ranked [concat $latched [lsort -real -index 1 $judged]]
    return [lrange $ranked 0 [expr {$count - 1}]]
}

# One row a corner of the box: its conditions from the run's header, the
# trim bench's figures and the verdict. Returns the rows, the two corners
# with the least margin and the failures.
proc crossings::box {folder corners bench} {
    lassign [collect $folder $corners $bench] rows failures
    set table {}
    set points {}
    foreach corner $corners {
        set figures [dict create]
        foreach row $rows {
            lassign $row - at name value
            if {$at eq $corner && $name ne "-"} {
                dict set figures $name $value
            }
        }
        if {[dict size $figures] == 0} {
            lappend table [list $corner - - - - - - - failed]
            continue
        }
        set run [file join $folder ${corner}_$bench]
        if {[catch {
            set conditions [header_corner [Slurp [file join $run spec $bench $corner header.spice]]]
            foreach name {code thr_mv latched} {
                if {![dict exists $figures $name]} {
                    error "$bench at $corner: no $name"
                }
            }
            set verdict [lindex [judge [dict get $figures thr_mv] [dict get $figures latched]] 0]
        } message]} {
            lappend table [list $corner - - - - - - - failed]
            lappend failures "$message (see $run)"
            continue
        }
        set row [list $corner]
        foreach name {process passives vdd temp} {
            lappend row [dict get $conditions $name]
        }
        foreach name {code thr_mv latched} {
            lappend row [dict get $figures $name]
        }
        lappend table [linsert $row end $verdict]
        lappend points [list $corner [dict get $figures thr_mv] [dict get $figures latched]]
    }
    return [list $table [least_margin $points 2] $failures]
}

# Mismatch samples

# Figures of one sample from its command log: every "name = number" line.
# Only a log that ends with sim_s, which bench::main prints last, is a
# finished run.
proc crossings::sample_figures {text} {
    variable number
    set figures [dict create]
    foreach line [split $text \n] {
        if {![regexp {^([A-Za-z0-9_.]+) = (.*)$} $line -> name value]} {
            continue
        }
        dict set figures $name [Number $name [string trim $value]]
    }
    if {![dict exists $figures sim_s]} {
        error "no sim_s: the run did not finish"
    }
    return $figures
}

# Read every sample's figures from the folders that signoff sim leaves
# (spec/BENCH/CORNER_sample_N), as a list of sample and figures, and the
# samples that failed
proc crossings::samples {folder bench corner count} {
    if {![string is integer -strict $count] || $count < 1} {
        error "sample count must be a whole number of at least 1, got \"$count\""
    }
    set samples {}
    set failures {}
    for {set sample 1} {$sample <= $count} {incr sample} {
        set log [file join $folder spec $bench ${corner}_sample_$sample command.log]
        if {[catch {sample_figures [Slurp $log]} figures]} {
            lappend failures "sample $sample: $figures (see $log)"
            continue
        }
        lappend samples [list $sample $figures]
    }
    return [list $samples $failures]
}

# Counts of the samples inside the limits and latched, the range of thr_mv,
# and the missed samples (outside the limits or latched) with their figures
proc crossings::sample_summary {samples} {
    if {[llength $samples] == 0} {
        error "no sample gave figures"
    }
    set inside 0
    set stuck 0
    set misses {}
    set values {}
    foreach entry $samples {
        lassign $entry sample figures
        foreach name {thr_mv latched} {
            if {![dict exists $figures $name]} {
                error "sample $sample: no $name"
            }
        }
        set verdict [lindex [judge [dict get $figures thr_mv] [dict get $figures latched]] 0]
        lappend values [dict get $figures thr_mv]
        if {$verdict eq "latched"} {
            incr stuck
        }
        if {$verdict in {ok thin}} {
            incr inside
        } else {
            lappend misses $entry
        }
    }
    return [dict create inside $inside latched $stuck \
        min [tcl::mathfunc::min {*}$values] max [tcl::mathfunc::max {*}$values] misses $misses]
}

# Code steps

# Threshold against code, one column a corner, from the figures thr_cNN_mv,
# then each other figure of the runs. A failed run's column reads failed.
proc crossings::code_table {rows corners} {
    set codes [dict create]
    set others [dict create]
    set failed {}
    foreach row $rows {
        lassign $row - corner name value
        if {$name eq "-"} {
            lappend failed $corner
        } elseif {[regexp {^thr_c([0-9]{2})_mv$} $name -> digits]} {
            dict set codes [scan $digits %d] $corner $value
        } else {
            dict set others $name $corner $value
        }
    }
    if {[dict size $codes] == 0} {
        error "no thr_cNN_mv figure in any run"
    }
    set table {}
    foreach code [lsort -integer [dict keys $codes]] {
        lappend table [CodeRow $code [dict get $codes $code] $corners $failed]
    }
    dict for {name values} $others {
        lappend table [CodeRow $name $values $corners $failed]
    }
    return $table
}

proc crossings::CodeRow {label values corners failed} {
    set cells [list $label]
    foreach corner $corners {
        if {$corner in $failed} {
            lappend cells failed
        } elseif {[dict exists $values $corner]} {
            lappend cells [dict get $values $corner]
        } else {
            lappend cells -
        }
    }
    return $cells
}

proc crossings::Usage {} {
    puts stderr "usage: tclsh scripts/crossings.tcl FOLDER CORNERS BENCHES
       tclsh scripts/crossings.tcl --box FOLDER CORNERS BENCH
       tclsh scripts/crossings.tcl --samples FOLDER BENCH CORNER COUNT
       tclsh scripts/crossings.tcl --codes FOLDER CORNERS BENCH"
    exit 2
}

proc crossings::Report {failures} {
    flush stdout
    foreach failure $failures {
        puts stderr "failed: $failure"
    }
    exit [expr {[llength $failures] > 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set mode [lindex $argv 0]
    if {$mode eq "--box" && [llength $argv] == 4} {
        lassign $argv - folder corners bench
        puts "reading $bench at [llength $corners] corners under $folder"
        lassign [crossings::box $folder $corners $bench] table least failures
        crossings::print $table {corner process passives vdd temp code thr_mv latched verdict}
        set names {}
        foreach point $least {
            lassign $point name margin
            lappend names [expr {$margin eq "latched" ? "$name (latched)" : "$name ([format %.2f $margin] mV)"}]
        }
        puts "least margin: [expr {[llength $names] ? [join $names {, }] : {none, no run gave figures}}]"
        crossings::Report $failures
    } elseif {$mode eq "--samples" && [llength $argv] == 5} {
        lassign $argv - folder bench corner count
        puts "reading $count samples of $bench at $corner under $folder"
        lassign [crossings::samples $folder $bench $corner $count] samples failures
        if {[llength $samples] == 0} {
            crossings::Report [linsert $failures end "no sample gave figures"]
        }
        set summary [crossings::sample_summary $samples]
        puts "inside 20 to 31 mV: [dict get $summary inside] of $count"
        puts "latched: [dict get $summary latched] of $count"
        puts "failed: [llength $failures] of $count"
        puts "thr_mv: [dict get $summary min] to [dict get $summary max]"
        foreach entry [dict get $summary misses] {
            lassign $entry sample figures
            set fields {}
            dict for {name value} $figures {
                lappend fields $name=$value
            }
            puts "missed sample $sample: [join $fields {, }]"
        }
        crossings::Report $failures
    } elseif {$mode eq "--codes" && [llength $argv] == 4} {
        lassign $argv - folder corners bench
        puts "reading $bench at [llength $corners] corners under $folder"
        lassign [crossings::collect $folder $corners $bench] rows failures
        crossings::print [crossings::code_table $rows $corners] [linsert $corners 0 code]
        crossings::Report $failures
    } elseif {[string match --* $mode] || [llength $argv] != 3} {
        crossings::Usage
    }
    lassign $argv folder corners benches
    puts "reading [llength $benches] benches at [llength $corners] corners under $folder"
    lassign [crossings::collect $folder $corners $benches] rows failures
    crossings::print $rows
    crossings::Report $failures
}
