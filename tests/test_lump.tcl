# Extraction reduction tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {body pass skip error} {*}$argv

set here [file dirname [file normalize [info script]]]
set script [file join $here .. scripts lump.tcl]
set case [file join $here cases lump_core.spice]
set work [makeDirectory lump]

proc Lump {input args} {
    global script work
    set output [file join $work out.spice]
    file delete $output
    exec [info nameofexecutable] $script $input $output vss {*}$args
    set file [open $output]
    set text [read $file]
    close $file
    return $text
}

proc Line {text name} {
    foreach line [split $text \n] {
        if {[lindex $line 0] eq $name} {
            return $line
        }
    }
    return ""
}

proc Garbled {text} {
    global work
    set path [file join $work garbled.spice]
    set file [open $path w]
    puts $file $text
    close $file
    return $path
}

# couplings

test couplings-1.1 {a coupling to a named net is kept} -body {
    Line [Lump $case g] Cw0
} -result {Cw0 g o 2e-15}

test couplings-1.2 {a coupling between static nets goes to ground at both ends} -body {
    set text [Lump $case g]
    list [Line $text Cw1] [Line $text Cw1a] [Line $text Cw1b]
} -result {{} {Cw1a tap vss 8e-15} {Cw1b vdd vss 3e-15}}

test couplings-1.3 {parallel capacitors are summed under the first name} -body {
    set text [Lump $case g]
    list [Line $text Cw2] [Line $text Cw2a] [Line $text Cw1a]
} -result {{} {} {Cw1a tap vss 8e-15}}

test couplings-1.4 {the net named second keeps its coupling too} -body {
    Line [Lump $case vdd] Cw1
} -result {Cw1 tap vdd 3e-15}

# devices

test devices-1.1 {two fingers become one device of twice the width, areas summed by terminal} -body {
    Line [Lump $case g] X0
} -result {X0 o g vss vss sg13_lv_nmos l=0.5u ng=2 w=2e-06 ad=4e-13 as=8e-13 pd=2.4e-06 ps=4.8e-06}

test devices-1.2 {a single finger keeps its width} -body {
    Line [Lump $case g] X2
} -result {X2 o g vdd vdd sg13_lv_pmos l=0.5u ng=1 w=2e-06 ad=3e-13 as=3e-13 pd=1.6e-06 ps=1.6e-06}

test devices-1.3 {a device of another length is not merged} -body {
    set path [Garbled "* two lengths\n.subckt core g o vss\nX0 o g vss vss sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=1u l=0.5u\nX1 o g vss vss sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=1u l=0.13u\n.ends core"]
    set text [Lump $path g]
    list [lrange [Line $text X0] 6 7] [lrange [Line $text X1] 6 7]
} -result {{l=0.5u ng=1} {l=0.13u ng=1}}

test devices-1.4 {resistors and floating-net ties pass unchanged} -body {
    set text [Lump $case g]
    list [Line $text X3] [Line $text Rfloat0]
} -result {{X3 o tap vss rppd l=19.19u w=1u b=0} {Rfloat0 loose 0 1e15}}

# strips

set ladder [file join $here cases lump_ladder.spice]

test strips-1.1 {three strips through bare inner nodes become one with three strips' heads} -body {
    set text [Lump $ladder sw]
    list [Line $text X1] [Line $text X2] [Line $text X3]
} -result {{X1 top tap vss rppd l=4.525e-05 w=1u b=0 rzspec=0.000105} {} {}}

test strips-1.2 {two unit strips join into 38.38 um with two strips' heads} -body {
    Line [Lump [Garbled ".subckt pair a b vss\nX1 a mid vss rppd l=19.19u w=1u b=0\nX2 b mid vss rppd l=19.19u w=1u b=0\n.ends pair"] a] X1
} -result {X1 a b vss rppd l=3.838e-05 w=1u b=0 rzspec=7e-05}

test strips-1.3 {a node that a device or a port touches ends a run} -body {
    set text [Lump $ladder sw]
    set pair [Lump [Garbled ".subckt pair a mid b vss\nX1 a mid vss rppd l=19.19u w=1u b=0\nX2 mid b vss rppd l=19.19u w=1u b=0\n.ends pair"] a]
    list [Line $text X4] [Line $text X5] [Line $pair X1] [Line $pair X2]
} -result {{X4 tap m3 vss rppd l=19.19u w=1u b=0} {X5 m3 bottom vss rppd l=19.19u w=1u b=0} {X1 a mid vss rppd l=19.19u w=1u b=0} {X2 mid b vss rppd l=19.19u w=1u b=0}}

test strips-1.4 {strips of another width stay apart} -body {
    set text [Lump $ladder sw]
    list [Line $text X6] [Line $text X7]
} -result {{X6 bottom m4 vss rppd l=19.19u w=0.5u b=0} {X7 m4 vss vss rppd l=19.19u w=1u b=0}}

test strips-1.5 {a dummy with every terminal on ground is left out} -body {
    Line [Lump $ladder sw] X8
} -result {}

test strips-1.6 {an inner node's capacitance goes half to either end of the run} -body {
    set text [Lump $ladder sw]
    list [Line $text Cw0] [Line $text Cw0s1] [Line $text Cw2] [Line $text Cw2s1] [Line $text Cw3]
} -result {{Cw0 top vss 1.5e-15} {Cw0s1 tap vss 1.5e-15} {Cw2 sw top 2e-15} {Cw2s1 sw tap 2e-15} {Cw3 m3 vss 1e-15}}

# failures

test failures-1.1 {a missing netlist fails} -body {
    Lump [file join $work none.spice] g
} -returnCodes error -match glob -result {*cannot open*}

test failures-1.2 {an unreadable line fails} -body {
    Lump [Garbled ".subckt core g vss\nL1 g vss 1n\n.ends core"] g
} -returnCodes error -match glob -result {*cannot read: L1 g vss 1n*}

test failures-1.3 {a garbled capacitor value fails} -body {
    Lump [Garbled ".subckt core g o vss\nCw0 g o 2x\n.ends core"] g
} -returnCodes error -match glob -result {*cannot read the value '2x'*}

test failures-1.4 {a device without its areas fails} -body {
    Lump [Garbled ".subckt core g o vss\nX0 o g vss vss sg13_lv_nmos w=1u l=0.5u\n.ends core"] g
} -returnCodes error -match glob -result {*X0 has no ad*}

test failures-1.5 {a netlist cut off before .ends fails} -body {
    Lump [Garbled ".subckt core g o vss\nCw0 g o 2f"] g
} -returnCodes error -match glob -result {*has no .ends*}

test failures-1.6 {no net to keep is a usage error} -body {
    Lump $case
} -returnCodes error -match glob -result {*usage*}

test failures-1.7 {two strips that close a loop fail} -body {
    Lump [Garbled ".subckt ring a vss\nX0 a vss vss rppd l=1u w=1u b=0\nX1 m1 m2 vss rppd l=19.19u w=1u b=0\nX2 m2 m1 vss rppd l=19.19u w=1u b=0\n.ends ring"] a
} -returnCodes error -match glob -result {*close a loop*}

cleanupTests
