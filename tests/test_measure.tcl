# Measurement library tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {body pass skip error} {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts measure.tcl]
set cases [file join $here cases]

# Tolerant list comparison
proc Near {tolerance expected actual} {
    set expected [concat {*}$expected]
    set actual [concat {*}$actual]
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach e $expected a $actual {
        if {![string is double -strict $a] || abs($a - $e) > $tolerance} {
            return 0
        }
    }
    return 1
}
customMatch picosecond {Near 1e-12}
customMatch nanovolt {Near 1e-9}
customMatch femtoamp {Near 1e-15}

# Test signals
proc Sine {frequency cycles delay step} {
    set pi [expr {acos(-1)}]
    set count [expr {round($cycles / ($frequency * $step))}]
    set times {}
    set values {}
    for {set index 0} {$index <= $count} {incr index} {
        set time [expr {$index * $step}]
        lappend times $time
        lappend values [expr {sin(2 * $pi * $frequency * ($time - $delay))}]
    }
    return [list $times $values]
}

# Rings inside a 0.375 to 0.625 band on both edges, exact in binary
set ringTimes {0 1 2 3 4 5 6 7 8 9 10}
set ringValues {0 0.375 0.5625 0.4375 0.5625 1 1 0.5625 0.4375 0.53125 0}

lassign [Sine 1e6 5 0.1e-6 1e-9] sineTimes sineValues

# read_wrdata

test read-1.1 {ngspice divider output gives every column under its name} -body {
    dict keys [bucs::read_wrdata [file join $cases divider.data]]
} -result {time v(in) v(out)}

test read-1.2 {divider output keeps every row} -body {
    set data [bucs::read_wrdata [file join $cases divider.data]]
    list [dict get $data time] [dict get $data v(out)]
} -match nanovolt -result {{0 0.25e-6 0.5e-6 0.75e-6 1e-6} {0 0.225 0.45 0.675 0.9}}

test read-1.3 {divider output is three quarters of its input} -body {
    set data [bucs::read_wrdata [file join $cases divider.data]]
    set ratios {}
    foreach input [lrange [dict get $data v(in)] 1 end] \
            output [lrange [dict get $data v(out)] 1 end] {
        lappend ratios [expr {$output / $input}]
    }
    set ratios
} -match nanovolt -result {0.75 0.75 0.75 0.75}

test read-2.1 {missing file fails} -body {
    bucs::read_wrdata [file join $cases absent.data]
} -returnCodes error -match glob -result {no wrdata file at *absent.data}

test read-2.2 {row with a missing field fails} -body {
    bucs::read_wrdata [file join $cases short_row.data]
} -returnCodes error -match glob -result {*short_row.data:5: 2 fields, the header names 3}

test read-2.3 {field that is not a number fails} -body {
    bucs::read_wrdata [file join $cases bad_number.data]
} -returnCodes error -match glob -result {*bad_number.data:3: "nan" is not a number}

test read-2.4 {file without a header fails} -body {
    bucs::read_wrdata [file join $cases no_header.data]
} -returnCodes error -match glob -result {*no_header.data:1: no header of vector names}

test read-2.5 {header without rows fails} -body {
    bucs::read_wrdata [file join $cases no_rows.data]
} -returnCodes error -match glob -result {*no_rows.data: no data rows}

test read-2.6 {repeated vector name fails} -body {
    bucs::read_wrdata [file join $cases repeated_name.data]
} -returnCodes error -match glob -result {*repeated_name.data:1: repeated vector name in *}

# parse_figures

test figures-1.1 {ngspice log gives print, echo and meas figures} -body {
    set channel [open [file join $cases divider.log]]
    set text [read $channel]
    close $channel
    bucs::parse_figures $text
} -result {v_end 9.000000e-01 v_pp 4.449600e-01 t_half 5.000000e-07\
    t_delay 8.333333e-08 ratio 2.022654e+00 trial_ok 1}

test figures-1.2 {every float form is read as printed} -body {
    set figures [bucs::parse_figures "a = 1\n  b=-2.5E-3\nc = .5\r\nd.e = +3.\nf_1 = 1e6"]
    list $figures [tcl::mathop::+ {*}[dict values $figures]]
} -result {{a 1 b -2.5E-3 c .5 d.e +3. f_1 1e6} 1000004.4975}

test figures-1.3 {lines of another form are ignored} -body {
    bucs::parse_figures [join {
        {Doing analysis at TEMP = 27.000000 and TNOM = 27.000000}
        {v(out) = 3}
        {No. of Data Rows : 59}
        { meas tran t_never when v(out)=5 failed!}
    } \n]
} -result {}

test figures-1.4 {meas extras after the value are passed over} -body {
    bucs::parse_figures "t_delay =  8.3e-08 targ=  3.3e-07 trig=  2.5e-07\nv_pp = 0.4 from= 5e-07 to= 1e-06"
} -result {t_delay 8.3e-08 v_pp 0.4}

test figures-2.1 {figure that failed fails} -body {
    bucs::parse_figures "rows = 5\nthr_mid = failed\n"
} -returnCodes error -result {figure thr_mid is not a number: "failed"}

test figures-2.2 {NaN, hex, octal and units fail} -body {
    set messages {}
    foreach line {{x = nan} {x = 0x10} {x = 010} {x = 25m} {x = 1 mV} {x =}} {
        catch {bucs::parse_figures $line} message
        lappend messages $message
    }
    set messages
} -result {{figure x is not a number: "nan"} {figure x is not a number: "0x10"}\
    {figure x is not a number: "010"} {figure x is not a number: "25m"}\
    {figure x is not a number: "1 mV"} {figure x is not a number: ""}}

# elapsed_seconds

test elapsed-1.1 {the last elapsed time of a log is taken} -body {
    bucs::elapsed_seconds [join {
        {Total elapsed time (seconds) = 0.021 }
        {No. of Data Rows : 3011}
        {Total elapsed time (seconds) = 246.5 }
        {Total analysis time (seconds) = 240.1}
    } \n]
} -result 246.5

test elapsed-2.1 {a log without one fails} -body {
    bucs::elapsed_seconds "Total analysis time (seconds) = 240.1\n"
} -returnCodes error -result {no elapsed time in the log}

test elapsed-2.2 {a garbled time fails} -body {
    bucs::elapsed_seconds "Total elapsed time (seconds) = 1,5\n"
} -returnCodes error -result {elapsed time is not a number: "1,5"}

# crossings

test crossings-1.1 {five sine cycles cross zero ten times at known edges} -body {
    bucs::crossings $sineTimes $sineValues 0
} -match picosecond -result {
    {0.1e-6 1} {0.6e-6 -1} {1.1e-6 1} {1.6e-6 -1} {2.1e-6 1}
    {2.6e-6 -1} {3.1e-6 1} {3.6e-6 -1} {4.1e-6 1} {4.6e-6 -1}
}

test crossings-1.2 {sine crosses a raised level at arcsine times} -body {
    lrange [bucs::crossings $sineTimes $sineValues 0.5] 0 1
} -match picosecond -result {{0.18333333333e-6 1} {0.51666666667e-6 -1}}

test crossings-1.3 {ringing counts every pass without hysteresis} -body {
    bucs::crossings $ringTimes $ringValues 0.5
} -match nanovolt -result {
    {1.6666666667 1} {2.5 -1} {3.5 1} {7.5 -1} {8.6666666667 1} {9.0588235294 -1}
}

test crossings-1.4 {hysteresis keeps the last pass through level} -body {
    bucs::crossings $ringTimes $ringValues 0.5 0.25
} -match nanovolt -result {{3.5 1} {9.0588235294 -1}}

test crossings-1.5 {touching the level is no crossing} -body {
    list [bucs::crossings {0 1 2} {-1 0 -1} 0] [bucs::crossings {0 1 2} {0 1 -1} 0]
} -result {{} {{1.5 -1}}}

test crossings-2.1 {unequal lists fail} -body {
    bucs::crossings {0 1 2} {0 1} 0.5
} -returnCodes error -result {times and values differ in length (3 against 2)}

test crossings-2.2 {a single point fails} -body {
    bucs::crossings {0} {1} 0.5
} -returnCodes error -result {a waveform needs at least two points, got 1}

test crossings-2.3 {time that stalls fails} -body {
    bucs::crossings {0 1 1 2} {0 1 0 1} 0.5
} -returnCodes error -result {time does not increase at point 2 (1, then 1)}

test crossings-2.4 {negative hysteresis fails} -body {
    bucs::crossings {0 1} {0 1} 0.5 -0.1
} -returnCodes error -match glob -result {hysteresis must be *}

test crossings-2.5 {non-numeric value fails} -body {
    bucs::crossings {0 1 2} {0 high 1} 0.5
} -returnCodes error -result {value entry 1 is not a number: "high"}

# count_toggles

test toggles-1.1 {five sine cycles toggle ten times} -body {
    bucs::count_toggles $sineTimes $sineValues 0 0 0 5e-6
} -result 10

test toggles-1.2 {hysteresis removes the ringing} -body {
    list [bucs::count_toggles $ringTimes $ringValues 0.5 0 0 10] \
        [bucs::count_toggles $ringTimes $ringValues 0.5 0.25 0 10]
} -result {6 2}

test toggles-1.3 {window includes both ends} -body {
    list [bucs::count_toggles $ringTimes $ringValues 0.5 0 3.5 7.5] \
        [bucs::count_toggles $ringTimes $ringValues 0.5 0 3.5 7.4] \
        [bucs::count_toggles $ringTimes $ringValues 0.5 0 3.6 7.5]
} -result {2 1 1}

test toggles-2.1 {reversed window fails} -body {
    bucs::count_toggles $ringTimes $ringValues 0.5 0 5 1
} -returnCodes error -result {empty window [5, 1]}

# first_crossing

test first-1.1 {falling edge first, rising second} -body {
    set times {0 1 2 3 4}
    set values {1 0 0 1 1}
    list [bucs::first_crossing $times $values 0.5 1 0] \
        [bucs::first_crossing $times $values 0.5 -1 0]
} -result {2.5 0.5}

test first-1.2 {rising edge first, falling second} -body {
    set times {0 1 2 3 4}
    set values {0 1 1 0 0}
    list [bucs::first_crossing $times $values 0.5 1 0] \
        [bucs::first_crossing $times $values 0.5 -1 0]
} -result {0.5 2.5}

test first-1.3 {start time skips an earlier edge} -body {
    list [bucs::first_crossing $sineTimes $sineValues 0 1 0] \
        [bucs::first_crossing $sineTimes $sineValues 0 1 0.2e-6] \
        [bucs::first_crossing $sineTimes $sineValues 0 -1 0.7e-6]
} -match picosecond -result {0.1e-6 1.1e-6 1.6e-6}

test first-2.1 {no edge after the start fails} -body {
    bucs::first_crossing $sineTimes $sineValues 0 1 4.2e-6
} -returnCodes error -match glob -result {no crossing *}

test first-2.2 {direction other than 1 or -1 fails} -body {
    bucs::first_crossing {0 1} {0 1} 0.5 2 0
} -returnCodes error -result {direction must be +1 or -1, got "2"}

# ramp_threshold

test ramp-1.1 {6 mV/us ramp from 5 mV detected after 4 us reads 29 mV} -body {
    # A glitch before t0 must be passed over
    set times {0 1.0e-6 1.1e-6 1.5e-6 1.6e-6 5.995e-6 6.005e-6 8e-6}
    set values {0 0 1.2 1.2 0 0 1.2 1.2}
    bucs::ramp_threshold $times $values 0.6 2e-6 5e-3 6e3
} -match nanovolt -result 0.029

test ramp-1.2 {a rise just later than the least time reads as usual} -body {
    bucs::ramp_threshold {0 2.79e-6 2.81e-6 4e-6} {0 0 1.2 1.2} 0.6 2e-6 10e-3 6e3 0.8e-6
} -match nanovolt -result 0.0148

test ramp-2.2 {a rise sooner than the least time fails} -body {
    bucs::ramp_threshold {0 2.69e-6 2.71e-6 4e-6} {0 0 1.2 1.2} 0.6 2e-6 10e-3 6e3 0.8e-6
} -returnCodes error -result {rise 0.7 us after the ramp start, sooner than 0.8 us}

test ramp-2.1 {ramp that is never detected fails} -body {
    bucs::ramp_threshold {0 1e-6} {0 0} 0.6 0 5e-3 6e3
} -returnCodes error -match glob -result {no crossing *}

# bisect

proc FakeDetector {threshold amplitude} {
    lappend ::detectorCalls $amplitude
    expr {$amplitude >= $threshold}
}

test bisect-1.1 {27.3 mV inside the bracket takes one trial a step and no end trial} -body {
    set ::detectorCalls {}
    set found [bucs::bisect 0.022 0.034 5 {FakeDetector 0.0273}]
    list [expr {abs($found - 0.0273) <= 0.012 / 2**6}] [llength $::detectorCalls]
} -result {1 5}

test bisect-1.2 {the answer is the middle of the last bracket} -body {
    bucs::bisect 0.0 0.1 2 {FakeDetector 0.0273}
} -match nanovolt -result 0.0375

test bisect-1.3 {just above the lower end, the end itself is tried} -body {
    set ::detectorCalls {}
    set found [bucs::bisect 0.022 0.034 5 {FakeDetector 0.0221}]
    list $found [lindex $::detectorCalls end] [llength $::detectorCalls]
} -match nanovolt -result {0.0221875 0.022 6}

test bisect-1.4 {below the bracket, the search moves down by its width} -body {
    set ::detectorCalls {}
    set found [bucs::bisect 0.022 0.034 5 {FakeDetector 0.0180}]
    list [expr {abs($found - 0.0180) <= 0.012 / 2**6}] [llength $::detectorCalls]
} -result {1 11}

test bisect-1.5 {above the bracket, the search moves up by its width} -body {
    set ::detectorCalls {}
    set found [bucs::bisect 0.022 0.034 5 {FakeDetector 0.0371}]
    list [expr {abs($found - 0.0371) <= 0.012 / 2**6}] [llength $::detectorCalls]
} -result {1 11}

test bisect-1.6 {an end already tried after a move is not tried again} -body {
    set ::detectorCalls {}
    set found [bucs::bisect 0.022 0.034 5 {FakeDetector 0.0219}]
    list $found [llength $::detectorCalls] [llength [lsort -unique -real $::detectorCalls]]
} -match nanovolt -result {0.0218125 11 11}

test bisect-2.1 {a threshold beyond the allowed moves fails} -body {
    bucs::bisect 0.022 0.034 5 {FakeDetector 0.080}
} -returnCodes error -match glob -result {no threshold within 2 moves of the bracket*}

test bisect-2.2 {a search that would go below zero fails} -body {
    bucs::bisect 0.010 0.030 4 {FakeDetector 0.001}
} -returnCodes error -result {detected at 0.010, and a bracket below it would reach 0}

test bisect-2.3 {swapped or garbled ends fail} -body {
    list [catch {bucs::bisect 0.034 0.022 5 {FakeDetector 0.0273}} one] $one \
        [catch {bucs::bisect low 0.034 5 {FakeDetector 0.0273}} two] $two
} -result {1 {bad bracket: lo 0.034 is not below hi 0.022} 1 {bad bracket: lo low is not below hi 0.034}}

test bisect-2.4 {zero steps fail} -body {
    bucs::bisect 0.022 0.034 0 {FakeDetector 0.0273}
} -returnCodes error -result {steps must be a whole number of at least 1, got "0"}

test bisect-2.5 {detector answer other than 0 or 1 fails} -body {
    bucs::bisect 0 0.1 8 {apply {amplitude {return yes}}}
} -returnCodes error -result {detector returned "yes" at 0.05, expected 0 or 1}

test ceiling-1.1 {a bracket moved wholly above the ceiling stops the search} -body {
    set ::detectorCalls {}
    set stopped [catch {bucs::bisect 0.022 0.034 3 {FakeDetector 0.080} 2 0.046} stopMessage stopOptions]
    list $stopped [lrange [dict get $stopOptions -errorcode] 0 1] \
        [lmap value [lrange [dict get $stopOptions -errorcode] 2 3] {format %.3f $value}] \
        [llength $::detectorCalls] $stopMessage
} -result {1 {BUCS ABOVE} {0.046 0.058} 8 {not detected at 0.046, at or above the ceiling 0.046}}

test ceiling-1.2 {a threshold just above the ceiling inside a bracket that starts below it is found} -body {
    set found [bucs::bisect 0.022 0.034 3 {FakeDetector 0.0405} 2 0.040]
    format %.4f $found
} -result 0.0408

test ceiling-1.3 {a threshold found before any move ignores the ceiling} -body {
    format %.5f [bucs::bisect 0.022 0.034 3 {FakeDetector 0.0273} 2 0.023]
} -result 0.02725

test ceiling-2.1 {a garbled ceiling fails} -body {
    bucs::bisect 0.022 0.034 3 {FakeDetector 0.0273} 2 high
} -returnCodes error -result {ceiling is not a number: "high"}

# walk_code

proc FakeCode {answer code} {
    lappend ::codeCalls $code
    expr {$code < $answer}
}

test walk-1.1 {a start that detects steps up to the first code that does not} -body {
    set ::codeCalls {}
    list [bucs::walk_code 16 3 {FakeCode 18}] $::codeCalls
} -result {18 {16 17 18}}

test walk-1.2 {the start itself is the answer} -body {
    set ::codeCalls {}
    list [bucs::walk_code 16 3 {FakeCode 16}] $::codeCalls
} -result {16 {16 13 14 15}}

test walk-1.3 {a jump that lands on a code that detects steps up from it} -body {
    set ::codeCalls {}
    list [bucs::walk_code 16 3 {FakeCode 14}] $::codeCalls
} -result {14 {16 13 14}}

test walk-1.4 {two jumps down, then steps up} -body {
    set ::codeCalls {}
    list [bucs::walk_code 16 3 {FakeCode 13}] $::codeCalls
} -result {13 {16 13 10 11 12}}

test walk-1.5 {the jumps stop at code 0} -body {
    set ::codeCalls {}
    list [bucs::walk_code 16 3 {FakeCode 1}] $::codeCalls
} -result {1 {16 13 10 7 4 1 0}}

test walk-2.1 {no code that detects fails} -body {
    bucs::walk_code 16 3 {FakeCode 0}
} -returnCodes error -result {not detected at any code from 16 down to 0}

test walk-2.2 {every code detecting fails} -body {
    bucs::walk_code 16 3 {FakeCode 32}
} -returnCodes error -result {detected at every code from 16 up to 31}

test walk-2.3 {a start outside the codes, a zero jump or a garbled answer fails} -body {
    list [catch {bucs::walk_code 32 3 {FakeCode 16}} one] $one \
        [catch {bucs::walk_code 16 0 {FakeCode 16}} two] $two \
        [catch {bucs::walk_code 16 3 {apply {code {return maybe}}}} three] $three
} -result {1 {start must be a code from 0 to 31, got "32"} 1 {jump must be a whole number of at least 1, got "0"} 1 {detector returned "maybe" at 16, expected 0 or 1}}

# sample_levels and bit_errors

test levels-1.1 {sine samples at its peaks and troughs} -body {
    bucs::sample_levels $sineTimes $sineValues {0.35e-6 0.85e-6 1.35e-6 2.85e-6} 0
} -result {1 0 1 0}

test levels-1.2 {samples are interpolated between points} -body {
    bucs::sample_levels {0 1} {0 1} {0.2 0.49 0.51 1} 0.5
} -result {0 0 1 1}

test levels-2.1 {sample outside the data fails} -body {
    bucs::sample_levels {0 1} {0 1} {0.5 1.5} 0.5
} -returnCodes error -result {time 1.5 lies outside the data [0, 1]}

test bits-1.1 {differing positions are counted} -body {
    list [bucs::bit_errors {1 0 1} {1 0 1}] [bucs::bit_errors {1 0 1} {0 0 0}] \
        [bucs::bit_errors {0 1 0 1} {1 0 1 0}]
} -result {0 2 4}

test bits-2.1 {unequal lengths fail} -body {
    bucs::bit_errors {1 0 1} {1 0}
} -returnCodes error -result {bit lists differ in length (3 against 2)}

test bits-2.2 {a value other than 0 or 1 fails} -body {
    bucs::bit_errors {1 2} {1 0}
} -returnCodes error -result {bits must be 0 or 1, got "2" and "0"}

# worst and stats

test worst-1.1 {largest and smallest in either order} -body {
    list [bucs::worst {3 -7 5} max] [bucs::worst {5 -7 3} max] \
        [bucs::worst {-7 3 5} min] [bucs::worst {5 3 -7} min]
} -result {5 5 -7 -7}

test worst-2.1 {empty list fails} -body {
    bucs::worst {} max
} -returnCodes error -result {no values}

test worst-2.2 {unknown mode fails} -body {
    bucs::worst {1 2} mean
} -returnCodes error -result {mode must be max or min, got "mean"}

test stats-1.1 {sample sigma divides by n - 1} -body {
    set result [bucs::stats {2 4 4 4 5 5 7 9}]
    list [dict get $result mean] [dict get $result sigma]
} -match nanovolt -result {5.0 2.1380899353}

test stats-2.1 {a single value fails} -body {
    bucs::stats {0.025}
} -returnCodes error -result {sigma needs at least two values, got 1}

# pulse_edges

set pulseTimes {0 1 1.2 3 3.2 10}
set pulseValues {0 0 1.2 1.2 0 0}

test pulse-1.1 {a pulse rising at 1.1 and falling at 3.1 gives both edges} -body {
    bucs::pulse_edges $pulseTimes $pulseValues 0.6 0.12 0.5 2 5
} -match nanovolt -result {1.1 3.1}

test pulse-1.2 {ringing inside the hysteresis moves the edges, adds none} -body {
    bucs::pulse_edges $ringTimes $ringValues 0.5 0.25 0 5 10
} -match nanovolt -result [list 3.5 [expr {9 + 0.03125 / 0.53125}]]

test pulse-1.3 {a pulse before the start is passed over} -body {
    set times {0 1 1.2 3 3.2 5 5.2 7 7.2 10}
    set values {0 0 1.2 1.2 0 0 1.2 1.2 0 0}
    bucs::pulse_edges $times $values 0.6 0.12 4 6 9
} -match nanovolt -result {5.1 7.1}

test pulse-2.1 {an inverted pulse fails, its fall is no rise} -body {
    bucs::pulse_edges {0 1 1.2 3 3.2 10} {1.2 1.2 0 0 1.2 1.2} 0.6 0.12 0.5 2 5
} -returnCodes error -result {no rise between 0.5 and 2}

test pulse-2.2 {a rise after the burst's stop fails} -body {
    bucs::pulse_edges $pulseTimes $pulseValues 0.6 0.12 0.5 1 5
} -returnCodes error -result {no rise between 0.5 and 1}

test pulse-2.3 {a fall after until fails} -body {
    bucs::pulse_edges $pulseTimes $pulseValues 0.6 0.12 0.5 2 3
} -returnCodes error -match glob -result {no fall between the rise at 1.1* and 3}

test pulse-2.4 {an output that never moves fails} -body {
    bucs::pulse_edges {0 10} {0 0} 0.6 0.12 0.5 2 5
} -returnCodes error -result {no rise between 0.5 and 2}

test pulse-2.5 {an output that stays high fails} -body {
    bucs::pulse_edges {0 1 1.2 10} {0 0 1.2 1.2} 0.6 0.12 0.5 2 5
} -returnCodes error -match glob -result {no fall between the rise at 1.1* and 5}

test pulse-2.6 {windows out of order fail} -body {
    bucs::pulse_edges $pulseTimes $pulseValues 0.6 0.12 2 0.5 5
} -returnCodes error -result {windows out of order: start 2, stop 0.5, until 5}

test pulse-2.7 {a garbled value fails} -body {
    bucs::pulse_edges {0 1 2} {0 high 0} 0.6 0.12 0.5 1.5 2
} -returnCodes error -result {value entry 1 is not a number: "high"}

test pulse-2.8 {a missing window fails} -body {
    bucs::pulse_edges $pulseTimes $pulseValues 0.6 0.12 0.5 {} 5
} -returnCodes error -result {window entry 1 is not a number: ""}

# range_after

test range-1.1 {extremes after a time, with larger values before it} -body {
    bucs::range_after {0 1 2 3 4} {9 -9 4 2 3} 1.5
} -result {2 4}

test range-1.2 {the highest comes before the lowest} -body {
    bucs::range_after {0 1 2 3} {0 5 1 2} 0.5
} -result {1 5}

test range-1.3 {no point after the time fails} -body {
    bucs::range_after {0 1 2} {1 2 3} 2
} -returnCodes error -result {no point after 2}

test range-1.4 {a garbled value fails} -body {
    bucs::range_after {0 1 2} {1 x 3} 0.5
} -returnCodes error -result {value entry 1 is not a number: "x"}

# envelope_at

# Up 10 mV a unit from 10 to 40, then down 4 mV a unit to 4
set rampEnvelope {0 10 3 40 12 4}

test envelope-1.1 {values on both slopes and at the corners} -body {
    set values {}
    foreach time {0 1.5 3 7.5 12} {
        lappend values [bucs::envelope_at $rampEnvelope $time]
    }
    set values
} -match nanovolt -result {10 25 40 22 4}

test envelope-1.2 {a silent lead-in before the ramp} -body {
    list [bucs::envelope_at {0 0 1 0 1.5 10 4.5 40} 1] [bucs::envelope_at {0 0 1 0 1.5 10 4.5 40} 3]
} -match nanovolt -result {0 25}

test envelope-2.1 {a time outside the envelope fails} -body {
    bucs::envelope_at $rampEnvelope 12.5
} -returnCodes error -result {time 12.5 lies outside the data [0, 12]}

test envelope-2.2 {an odd list fails} -body {
    bucs::envelope_at {0 10 3 40 12} 1
} -returnCodes error -result {an envelope needs two or more time and amplitude pairs, got "0 10 3 40 12"}

test envelope-2.3 {a single pair fails} -body {
    bucs::envelope_at {0 10} 0
} -returnCodes error -match glob -result {an envelope needs two or more *}

test envelope-2.4 {times that go back fail} -body {
    bucs::envelope_at {0 10 3 40 2 4} 1
} -returnCodes error -result {time does not increase at point 2 (3, then 2)}

test envelope-2.5 {a garbled amplitude or time fails} -body {
    set messages {}
    foreach {envelope time} {{0 10 3 40m 12 4} 1 {0 10 3 40 12 4} {}} {
        catch {bucs::envelope_at $envelope $time} message
        lappend messages $message
    }
    set messages
} -result {{value entry 1 is not a number: "40m"} {time entry 0 is not a number: ""}}

# ramp_edges

# Rises at 1.6 (26 on the envelope) and falls at 7.5 (22)
set rampTimes {0 1.55 1.65 7.45 7.55 12}
set rampValues {0 0 1 1 0 0}

test edges-1.1 {detect and release amplitudes of a known output} -body {
    lassign [bucs::ramp_edges $rampTimes $rampValues 0.5 0.1 0 3 12] rise fall
    set detect [bucs::envelope_at $rampEnvelope $rise]
    set release [bucs::envelope_at $rampEnvelope $fall]
    list $rise $fall $detect $release [expr {$detect - $release}]
} -match nanovolt -result {1.6 7.5 26 22 4}

test edges-1.2 {the first rise going up and the first fall coming down are taken} -body {
    bucs::ramp_edges {0 1 2 2.2 2.4 4 5 6 7 8} {0 0 1 0 1 1 0 1 0 0} 0.5 0.1 0 3 8
} -match nanovolt -result {1.5 4.5}

test edges-1.3 {a fall ahead of the rise and a rise ahead of the fall are passed over} -body {
    bucs::ramp_edges {0 1 2 3 4 6 7 8 9} {1 1 0 0 1 1 1 0 0} 0.5 0.1 0 5 9
} -match nanovolt -result {3.5 7.5}

test edges-1.4 {ringing inside the hysteresis adds no edge} -body {
    bucs::ramp_edges $ringTimes $ringValues 0.5 0.25 0 6 10
} -match nanovolt -result {3.5 9.0588235294}

test edges-2.1 {an output that falls going up and rises coming down fails} -body {
    bucs::ramp_edges {0 1 2 3 4 5} {1 0 0 0 1 1} 0.5 0.1 0 2.5 5
} -returnCodes error -result {no rise between 0 and 2.5}

test edges-2.2 {an output that never rises fails} -body {
    bucs::ramp_edges {0 6 12} {0 0 0} 0.5 0.1 0 3 12
} -returnCodes error -result {no rise between 0 and 3}

test edges-2.3 {an output that stays high fails} -body {
    bucs::ramp_edges {0 1 2 12} {0 0 1 1} 0.5 0.1 0 3 12
} -returnCodes error -result {no fall between 3 and 12}

test edges-2.4 {a release before the turn is not read as the fall} -body {
    bucs::ramp_edges {0 1 2 2.5 12} {0 1 1 0 0} 0.5 0.1 0 3 12
} -returnCodes error -result {no fall between 3 and 12}

test edges-2.5 {windows out of order fail} -body {
    bucs::ramp_edges $rampTimes $rampValues 0.5 0.1 3 0 12
} -returnCodes error -result {windows out of order: start 3, turn 0, stop 12}

test edges-2.6 {a garbled value or a missing window fails} -body {
    set messages {}
    catch {bucs::ramp_edges {0 1 2} {0 high 0} 0.5 0.1 0 1 2} message
    lappend messages $message
    catch {bucs::ramp_edges $rampTimes $rampValues 0.5 0.1 0 {} 12} message
    lappend messages $message
} -result {{value entry 1 is not a number: "high"} {window entry 1 is not a number: ""}}

# code_steps

test steps-1.1 {steps, span and falls of a rising list} -body {
    set steps [bucs::code_steps {10.0 11.5 13.0 14.0 16.0}]
    list [dict get $steps step_max] [dict get $steps step_min] [dict get $steps span] [dict get $steps nonmonotonic]
} -match nanovolt -result {2.0 1.0 46.5 0}

test steps-1.2 {the largest and smallest step are found in either order} -body {
    set first [bucs::code_steps {10 12 13}]
    set second [bucs::code_steps {10 11 13}]
    list [dict get $first step_max] [dict get $first step_min] [dict get $second step_max] [dict get $second step_min]
} -match nanovolt -result {2 1 2 1}

test steps-1.3 {a threshold that falls as the code rises is counted and kept} -body {
    set steps [bucs::code_steps {10 12 11.5 13 12.9}]
    list [dict get $steps step_max] [dict get $steps step_min] [dict get $steps nonmonotonic]
} -match nanovolt -result {2 -0.5 2}

test steps-1.4 {an equal pair is a zero step, not a fall} -body {
    set steps [bucs::code_steps {10 10 11}]
    list [dict get $steps step_min] [dict get $steps nonmonotonic]
} -result {0 0}

test steps-2.1 {fewer than two codes fail} -body {
    list [catch {bucs::code_steps {10}} one] $one [catch {bucs::code_steps {}} two] $two
} -result {1 {steps need thresholds at two codes at least, got 1} 1 {steps need thresholds at two codes at least, got 0}}

test steps-2.2 {a garbled threshold fails} -body {
    bucs::code_steps {10 nan 12}
} -returnCodes error -result {threshold entry 1 is not a number: "nan"}

# bracket_end

test bracket-1.1 {an answer of bisect inside its bracket reads inside} -body {
    set found [bucs::bisect 0.021 0.025 6 {FakeDetector 0.0231}]
    bucs::bracket_end 0.021 0.025 6 $found
} -result inside

test bracket-1.2 {answers at either edge read as that edge} -body {
    set low [bucs::bisect 0.021 0.025 6 {FakeDetector 0.02101}]
    set high [bucs::bisect 0.021 0.025 6 {FakeDetector 0.02498}]
    list [bucs::bracket_end 0.021 0.025 6 $low] [bucs::bracket_end 0.021 0.025 6 $high]
} -result {low high}

test bracket-1.3 {answers from a moved bracket read below or above} -body {
    set below [bucs::bisect 0.021 0.025 6 {FakeDetector 0.0195}]
    set above [bucs::bisect 0.021 0.025 6 {FakeDetector 0.0262}]
    list [bucs::bracket_end 0.021 0.025 6 $below] [bucs::bracket_end 0.021 0.025 6 $above]
} -result {below above}

test bracket-1.4 {half a last bracket from an edge is the edge, one and a half is inside} -body {
    list [bucs::bracket_end 0.021 0.025 6 0.02103125] [bucs::bracket_end 0.021 0.025 6 0.02109375] \
        [bucs::bracket_end 0.021 0.025 6 0.02496875] [bucs::bracket_end 0.021 0.025 6 0.02490625]
} -result {low inside high inside}

test bracket-2.1 {a swapped bracket, no steps or a garbled answer fail} -body {
    list [catch {bucs::bracket_end 0.025 0.021 6 0.023} one] $one \
        [catch {bucs::bracket_end 0.021 0.025 0 0.023} two] $two \
        [catch {bucs::bracket_end 0.021 0.025 6 {}} three] $three
} -result {1 {bad bracket: lo 0.025 is not below hi 0.021} 1 {steps must be a whole number of at least 1, got "0"} 1 {bracket entry 2 is not a number: ""}}

cleanupTests
