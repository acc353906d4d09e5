# Tests of the chain gain and held rest distance benches, on stand-in circuits

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {body pass skip error} {*}$argv

set here [file dirname [file normalize [info script]]]
if {![info exists ::env(PDK_ROOT)]} {set ::env(PDK_ROOT) /nonexistent}
lappend auto_path [file join $here .. scripts]
source [file join $here .. benches chain_gain.tcl]
source [file join $here .. benches held_d.tcl]
source [file join $here .. benches rest_currents.tcl]
set cases [file join $here cases]
set work [makeDirectory chain]

# Keep any user start-up file out of the runs
set file [open [file join $work .spiceinit] w]
puts $file "set ng_nomodcheck"
close $file
set ::env(SPICE_USERINIT_DIR) $work

proc Spit {path text} {
    set file [open $path w]
    puts $file $text
    close $file
}

# Run a deck in the work folder and return its output
proc Run {name deck} {
    global work
    Spit [file join $work $name.sp] $deck
    set here [pwd]
    cd $work
    set status [catch {exec ngspice -b $name.sp 2> $name.err} log]
    cd $here
    if {$status} {error "ngspice failed on $name: $log"}
    return $log
}

set header ".temp 27\n.param vdd=1.2\n.param band=0"

# Chain gain

# The chain deck with the stand-in cells in place of the cells, the kit's
# cells and the product's top level
proc ChainDeck {} {
    global cases header
    set ::env(SIGNOFF_NETLIST) [file join $cases standin_chain.spice]
    try {
        set deck [chain::deck $header]
    } finally {
        unset ::env(SIGNOFF_NETLIST)
    }
    return [string map [list \
        $bench::stdcells [file join $cases standin_cells.spice] \
        "$bench::root/ip/bucs_top.spice" [file join $cases standin_top.spice]] $deck]
}

test chain-1.1 {the gains and their ratios at both carriers} -body {
    set found [chain::figures [Run chain [ChainDeck]] 1.2]
    lmap name {g_bias o_gain_dc ob_gain_dc o_gain_433 o_ratio_433 ob_ratio_433 o_gain_915 o_ratio_915} {
        format %.3f [dict get $found $name]
    }
} -result {0.550 10.000 50.000 7.071 1.414 1.414 4.285 2.334}

test chain-1.2 {a macro without the product's instance line fails} -setup {
    rename bench::macro Macro
    proc bench::macro {args} {return "xdut rfin en band dout cd vdd 0 other_top"}
} -body {
    chain::deck $header
} -cleanup {
    rename bench::macro {}
    rename Macro bench::macro
} -returnCodes error -match glob -result {*has no line*}

test chain-2.1 {ob left away from half the supply fails} -body {
    chain::figures "ob_bias = 0.9\ng_bias = 0.5\no_bias = 0.6\nsupply_a = 1e-4\no_gain_dc = 10\nob_gain_dc = 50\no_gain_433 = 7\nob_gain_433 = 35\no_gain_915 = 4\nob_gain_915 = 20" 1.2
} -returnCodes error -match glob -result {*not within 5%*}

test chain-2.2 {a missing or garbled gain fails} -body {
    list [catch {chain::figures "ob_bias = 0.6\ng_bias = 0.5\no_bias = 0.6\nsupply_a = 1e-4\no_gain_dc = 10\nob_gain_dc = 50\no_gain_433 = 7\nob_gain_433 = 35\no_gain_915 = 4" 1.2} message] $message \
        [catch {chain::figures "ob_bias = 0.6\ng_bias = 0.5\no_bias = 0.6\nsupply_a = 1e-4\no_gain_dc = ten\nob_gain_dc = 50\no_gain_433 = 7\nob_gain_433 = 35\no_gain_915 = 4\nob_gain_915 = 20" 1.2} message] $message
} -match glob -result {1 {*no number ob_gain_915*} 1 {*o_gain_dc is not a number*}}

# Held rest distance

# Operating point of the held generator alone, on the stand-in devices
proc Held {distance} {
    global cases
    set deck [join [list "* held generator" [held::generator $distance] \
        ".include [file join $cases standin_generator.spice]" \
        "vdd vdd 0 1.2" "ven en 0 1.2" \
        "xgen vh vl vm c0 c1 c2 c3 c4 band en enb vdd 0 bucs_vgen" \
        ".control" "op" "print v(vm) v(vl) v(vh)" ".endc" ".end"] \n]
    set log [Run held $deck]
    set values {}
    foreach node {vm vl vh} {
        regexp -line "^v\\($node\\)\\s*=\\s*(\\S+)" $log -> value
        lappend values [format %.4f $value]
    }
    return $values
}

test held-1.1 {vl sits D below the trip and vh B above vl} -body {
    list [Held 0.008] [Held 0.016]
} -result {{0.5500 0.5420 0.5455} {0.5500 0.5340 0.5375}}

test held-2.1 {cells that instantiate the generator pass, others fail} -setup {
    set with [makeFile "xgen vh vl vm code0 code1 code2 code3 code4 band en enb vdd vss bucs_vgen" with.spice $work]
    set without [makeFile "xgen vh vl vm code0 code1 code2 code3 code4 band en enb vdd vss bucs_ladder" without.spice $work]
} -body {
    set ::env(SIGNOFF_NETLIST) $with
    set passed [catch {held::check_cells}]
    set ::env(SIGNOFF_NETLIST) $without
    list $passed [catch {held::check_cells} message] $message
} -cleanup {
    unset ::env(SIGNOFF_NETLIST)
} -match glob -result {0 1 {*run with --schematic*}}

test held-3.1 {slope and offset of two thresholds, in either order} -body {
    lmap pair [list [held::line 0.008 0.012219 0.016 0.024844] [held::line 0.016 0.024844 0.008 0.012219]] {
        lmap value $pair {format %.4f $value}
    }
} -result {{1.5781 -0.0004} {1.5781 -0.0004}}

test held-3.2 {equal distances or a garbled threshold fail} -body {
    list [catch {held::line 0.008 0.012 0.008 0.013} message] $message \
        [catch {held::line 0.008 x 0.016 0.024} message] $message
} -match glob -result {1 {*the same*} 1 {*not a number*}}

# Rest currents

set core ".subckt bucs_core a vdd vss\nxamp a o vdd vss bucs_mainamp\nxaid a vss aid\nxgen vh vdd vss bucs_vgen\n.ends bucs_core"

test rest-1.1 {the named instances get their own supply ports} -body {
    rest::split_supplies $core bucs_core {xamp xgen}
} -result ".subckt bucs_core a vdd vss vdd_xamp vdd_xgen\nxamp a o vdd_xamp vss bucs_mainamp\nxaid a vss aid\nxgen vh vdd_xgen vss bucs_vgen\n.ends bucs_core"

test rest-1.2 {a missing instance, one with no supply or a missing subcircuit fails} -body {
    list [catch {rest::split_supplies $core bucs_core {xbuffer}} message] $message \
        [catch {rest::split_supplies $core bucs_core {xaid}} message] $message \
        [catch {rest::split_supplies $core bucs_top {xamp}} message] $message
} -match glob -result {1 {*no instance xbuffer*} 1 {*no vdd node*} 1 {*no subcircuit bucs_top*}}

test rest-2.1 {currents in uA and their sum} -body {
    set found [rest::currents "current_vmacro = 1e-6\ncurrent_vsupply_amp = 2.2e-4\ncurrent_vsupply_gen = 5.75e-5\ncurrent_vsupply_buffer = 1e-7\ncurrent_vsupply_integ = 0"]
    lmap name {main_amplifier_ua generator_ua buffer_ua other_ua total_ua} {format %.2f [dict get $found $name]}
} -result {220.00 57.50 0.10 1.00 278.60}

test rest-2.2 {a missing current fails} -body {
    rest::currents "current_vmacro = 0\ncurrent_vsupply_amp = 2.2e-4"
} -returnCodes error -match glob -result {*no current of vsupply_gen*}

cleanupTests
