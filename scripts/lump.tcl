# Extracted core for simulation
#
# tclsh scripts/lump.tcl IN OUT GROUND NET ...
#
# IN is Magic's netlist of the drawn core. A coupling capacitor that touches
# one of the named nets is kept, and any other one goes to GROUND at both of
# its ends, because ngspice runs the whole macro eight times slower with all
# 1,700 couplings of the ladder and its tracks. Parallel fingers of a MOS
# device become one instance with ng, as in the schematic, so that the
# device draws one mismatch sample.
#
# A run of 1 um rppd strips in series, whose inner nodes touch nothing but
# capacitors, becomes one strip of the summed length, as LVS merges it. Its
# head resistance (the kit's rzspec, 35e-6 ohm m) is multiplied by the number
# of strips, so that it keeps the run's resistance at every corner and
# temperature. The kit draws rppd mismatch per unit area, so the long strip
# has the spread of the run. Each inner node's capacitance goes half to
# either end. Dummy strips with every terminal on GROUND are left out, and
# parallel capacitors are summed. The r3 resistors cost two thirds of a
# run's time when every strip is simulated.

proc Fail {message} {
    puts stderr "lump: $message"
    exit 1
}

proc Value {text} {
    if {![regexp {^([-+0-9.eE]+)([a-z]?)$} $text -> number suffix]} {
        Fail "cannot read the value '$text'"
    }
    set scale [dict create {} 1 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18]
    if {![dict exists $scale $suffix]} {
        Fail "cannot read the value '$text'"
    }
    return [expr {$number * [dict get $scale $suffix]}]
}

proc Parameters {words} {
    set result [dict create]
    foreach word $words {
        if {![regexp {^([a-z_]+)=(.+)$} $word -> name value]} {
            Fail "cannot read the parameter '$word'"
        }
        dict set result $name $value
    }
    return $result
}

lassign $argv input output ground
set kept [lrange $argv 3 end]
if {$output eq "" || $ground eq "" || ![llength $kept]} {
    Fail "usage: lump.tcl IN OUT GROUND NET ..."
}
if {[catch {open $input} file]} {
    Fail "cannot open $input"
}
set lines [split [read $file] \n]
close $file

# Sort the lines of the core
set head {}
set body {}
set devices [dict create]
set inside 0
set seen_end 0
set coupled 0
set grounded 0
set dummies 0
set strips [dict create]
set ports {}
foreach line $lines {
    set words [regexp -all -inline {\S+} $line]
    set first [string index $line 0]
    if {$line eq "" || $first eq "*"} {
        lappend [expr {$inside ? "body" : "head"}] $line
    } elseif {[lindex $words 0] eq ".subckt"} {
        set inside 1
        set ports [lrange $words 2 end]
        lappend head $line
    } elseif {[lindex $words 0] eq ".ends"} {
        set inside 0
        set seen_end 1
        set tail $line
    } elseif {!$inside} {
        Fail "line outside the subcircuit: $line"
    } elseif {$first eq "C" && [llength $words] == 4} {
        lassign $words name a b value
        Value $value
        if {$a in $kept || $b in $kept || $a eq $ground || $b eq $ground} {
            lappend body $line
            incr coupled
        } else {
            lappend body "${name}a $a $ground $value" "${name}b $b $ground $value"
            incr grounded
        }
    } elseif {$first eq "R" && [llength $words] == 4} {
        lappend body $line
    } elseif {$first eq "X" && [string match sg13_*mos [lindex $words 5]]} {
        lassign $words name drain gate source bulk model
        set parameters [Parameters [lrange $words 6 end]]
        foreach needed {w l ad as pd ps} {
            if {![dict exists $parameters $needed]} {
                Fail "$name has no $needed"
            }
        }
        set key [list {*}[lsort [list $drain $source]] $gate $bulk $model [dict get $parameters l]]
        dict lappend devices $key [list $name $drain $source $parameters]
    } elseif {$first eq "X" && [lindex $words 4] in {rppd rhigh} && [llength $words] >= 6} {
        lassign $words name a b bulk model
        if {$a eq $ground && $b eq $ground && $bulk eq $ground} {
            incr dummies
            continue
        }
        dict set strips $name [list $a $b $bulk $model [Parameters [lrange $words 5 end]]]
    } elseif {$first eq "X"} {
        lappend body $line
    } else {
        Fail "cannot read: $line"
    }
}
if {!$seen_end} {
    Fail "$input has no .ends"
}

# Merge the fingers of each device
set merged 0
dict for {key fingers} $devices {
    lassign [lindex $fingers 0] name drain source parameters
    lassign $key - - gate bulk model length
    set sums [dict create w 0 ad 0 as 0 pd 0 ps 0]
    foreach finger $fingers {
        lassign $finger - finger_drain - values
        set swap [expr {$finger_drain ne $drain}]
        foreach {parameter twin} {w w ad as as ad pd ps ps pd} {
            set from [expr {$swap ? $twin : $parameter}]
            dict set sums $parameter [expr {[dict get $sums $parameter] + [Value [dict get $values $from]]}]
        }
    }
    set line "$name $drain $gate $source $bulk $model l=$length ng=[llength $fingers]"
    foreach parameter {w ad as pd ps} {
        append line [format " %s=%.6g" $parameter [dict get $sums $parameter]]
    }
    lappend body $line
    incr merged
}

# Join series strips through inner nodes that carry only capacitors
set head_resistance 35e-6
set touches [dict create]
set ends [dict create]
foreach line $body {
    set words [regexp -all -inline {\S+} $line]
    if {$line eq "" || [string index $line 0] in {* C}} {continue}
    set terminals {}
    foreach word [lrange $words 1 end] {
        if {[string first = $word] >= 0} {break}
        lappend terminals $word
    }
    if {[string index $line 0] eq "X"} {
        set terminals [lrange $terminals 0 end-1]
    }
    foreach node $terminals {dict incr touches $node}
}
set kind [dict create]
dict for {name strip} $strips {
    lassign $strip a b bulk model parameters
    dict incr touches $bulk
    foreach node [list $a $b] {dict lappend ends $node $name}
    dict set kind $name [list $bulk $model [dict get $parameters w] [dict get $parameters b]]
}
set inner [dict create]
dict for {node names} $ends {
    if {$node in $ports || $node eq $ground || [dict exists $touches $node] || [llength $names] != 2} {continue}
    lassign $names one two
    set unit [dict get $kind $one]
    if {$one eq $two || $unit ne [dict get $kind $two] || [lrange $unit 1 3] ne {rppd 1u 0}} {continue}
    dict set inner $node $names
}

set joined 0
set done [dict create]
set moved [dict create]
dict for {name strip} $strips {
    if {[dict exists $done $name]} {continue}
    lassign $strip a b bulk model parameters

    # Walk out from this strip to both ends of its run
    set run [list $name]
    dict set done $name 1
    set outer {}
    set passed {}
    foreach start [list $a $b] {
        set node $start
        set from $name
        while {[dict exists $inner $node]} {
            set next [lindex [dict get $inner $node] [expr {[lindex [dict get $inner $node] 0] eq $from}]]
            if {[dict exists $done $next]} {
                Fail "strips $next and $from close a loop"
            }
            dict set done $next 1
            lappend run $next
            lassign [dict get $strips $next] na nb
            lappend passed $node
            set node [expr {$na eq $node ? $nb : $na}]
            set from $next
        }
        lappend outer $node
    }
    set length 0
    foreach strip_name $run {
        set length [expr {$length + [Value [dict get [lindex [dict get $strips $strip_name] 4] l]]}]
    }
    set values $parameters
    if {[llength $run] > 1} {
        dict set values l [format %.6g $length]
        dict set values rzspec [format %.6g [expr {[llength $run] * $head_resistance}]]
    }
    set line "$name [lindex $outer 0] [lindex $outer 1] $bulk $model"
    dict for {parameter value} $values {
        append line " $parameter=$value"
    }
    lappend body $line
    foreach node $passed {
        dict set moved $node $outer
    }
    incr joined [expr {[llength $run] - 1}]
}

# Sum capacitors by node pair, inner nodes split half to either end
set capacitors [dict create]
set order {}
set kept_body {}
foreach line $body {
    if {[string index $line 0] ne "C"} {
        lappend kept_body $line
        continue
    }
    lassign $line name a b value
    set pieces [list [list $a $b [Value $value]]]
    foreach side {0 1} {
        set split {}
        foreach piece $pieces {
            set node [lindex $piece $side]
            if {[dict exists $moved $node]} {
                foreach end [dict get $moved $node] {
                    lappend split [lreplace $piece 2 2 [expr {[lindex $piece 2] / 2.0}]]
                    lset split end $side $end
                }
            } else {
                lappend split $piece
            }
        }
        set pieces $split
    }
    foreach piece $pieces {
        lassign $piece a b value
        if {$a eq $b} {continue}
        set key [lsort [list $a $b]]
        if {![dict exists $capacitors $key]} {
            lappend order $key
            dict set capacitors $key [list $name 0]
        }
        dict set capacitors $key [list [lindex [dict get $capacitors $key] 0] [expr {[lindex [dict get $capacitors $key] 1] + $value}]]
    }
}
set body $kept_body
set summed 0
set names [dict create]
foreach key $order {
    lassign [dict get $capacitors $key] name value
    lassign $key a b

    # Name the halves of one capacitor apart
    set unique $name
    while {[dict exists $names $unique]} {
        set unique ${name}s[incr suffix($name)]
    }
    dict set names $unique 1
    lappend body [format "%s %s %s %.6g" $unique $a $b $value]
    incr summed
}

set file [open $output w]
puts $file "* Generated by scripts/lump.tcl from $input; do not edit"
puts $file [join $head \n]
puts $file [join $body \n]
puts $file $tail
close $file
puts "lump: $merged devices, $coupled capacitors kept, $grounded moved to $ground, $joined strips joined, $dummies dummies left out, $summed capacitors after summing, in $output"
