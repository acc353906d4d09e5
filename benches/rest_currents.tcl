# Rest current of each block
lappend auto_path [file join [file dirname [info script]] .. scripts]
package require bucs::bench

namespace eval rest {
    # instances whose supply is split out, by the subcircuit that holds them
    variable split {bucs_core {xamp xgen} bucs_top {xbuffer xinteg}}
}

# A subcircuit's text with the vdd node of each named instance renamed to
# vdd_NAME and added to its ports. Fails when a named instance has no line
# of its own or no vdd node.
proc rest::split_supplies {text subckt instances} {
    set body [bench::subckt_lines $text $subckt]
    set ports {}
    foreach instance $instances {
        set index [lsearch -regexp $body "^$instance\\s"]
        if {$index < 0} {error "$subckt has no instance $instance"}
        set line [lindex $body $index]
        set renamed [regsub -all {(\s)vdd(\s|$)} $line "\\1vdd_$instance\\2"]
        if {$renamed eq $line} {error "$subckt instance $instance has no vdd node"}
        lset body $index $renamed
        lappend ports vdd_$instance
    }
    lset body 0 "[lindex $body 0] [join $ports]"
    return [join $body \n]
}

# The deck: bucs_core and bucs_top redefined ahead of the cells with the
# split supplies, each on its own source at the corner's supply, at rest
# with the given code. The core runs from its schematic whatever the cells
# are, since the split needs its instances.
proc rest::deck {header code} {
    variable split
    set core [split_supplies [bench::Slurp [file join $bench::root ip bucs_core.spice]] bucs_core [dict get $split bucs_core]]
    set top [split_supplies [bench::Slurp [file join $bench::root ip bucs_top.spice]] bucs_top [dict get $split bucs_top]]
    # the top level passes each core supply through as a port of its own
    set top [string map [list " vdd vss bucs_core" " vdd vss vdd_xamp vdd_xgen bucs_core"] $top]
    set top [regsub -line {^(\.subckt bucs_top .*)$} $top {\1 vdd_xamp vdd_xgen}]
    set macro [bench::swap_instance [bench::macro $code high 0] \
        "xdut rfin en band code4 code3 code2 code1 code0 dout cd vdd 0 vbuffer vinteg vamp vgen bucs_top"]
    set sources {}
    foreach name {amp gen buffer integ} {
        lappend sources "vsupply_$name v$name 0 {vdd}"
    }
    set prints {}
    foreach source {vmacro vsupply_amp vsupply_gen vsupply_buffer vsupply_integ} {
        lappend prints "let drawn = -i($source)" "echo \"current_$source = \$&drawn\""
    }
    return [join [list "* rest currents" $header $core $top [bench::netlist] $macro {*}$sources \
        "vsource rfin 0 0" [bench::options] ".control" "op" {*}$prints ".endc" ".end"] \n]
}

# Currents in uA from the deck's output, each one needed
proc rest::currents {log} {
    set found [bucs::parse_figures $log]
    set result {}
    foreach {source name} {vmacro other vsupply_amp main_amplifier vsupply_gen generator vsupply_buffer buffer vsupply_integ integrator} {
        if {![dict exists $found current_$source] || ![string is double -strict [dict get $found current_$source]]} {
            error "rest currents: no current of $source in the output"
        }
        dict set result ${name}_ua [expr {[dict get $found current_$source] * 1e6}]
    }
    dict set result total_ua [tcl::mathop::+ {*}[dict values $result]]
    return $result
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    bench::main {
        set header [bench::header]
        set log [bench::run rest [rest::deck $header $bench::mid_code]]
        dict for {name value} [rest::currents $log] {
            bench::figure $name $value
        }
    }
}
