# Mismatch draw tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {body pass skip error} {*}$argv

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. scripts]
package require bucs::bench

# Run ngspice on the product's blocks as signoff would, in a folder of its own
set work [file join [makeDirectory mismatch] run]
file mkdir $work
set osdi [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
set file [open [file join $work .spiceinit] w]
puts $file "set num_threads=1\nset ng_nomodcheck\nosdi $osdi/psp103.osdi\nosdi $osdi/r3_cmc.osdi"
close $file
set ::env(SPICE_USERINIT_DIR) $work
set ::env(SIGNOFF_DIR) $work

set cells [file join $work cells.spice]
set file [open $cells w]
foreach block {bucs_mainamp bucs_bsaid bucs_vgen bucs_buffer bucs_integ} {
    puts $file ".include \"[file join $here .. ip $block.spice]\""
}
close $file
set ::env(SIGNOFF_NETLIST) $cells

proc ReplicaOutput {header loads tag} {
    set ::env(SIGNOFF_HEADER) $header
    return [dict get [bench::rest_point 16 vm $tag $loads] vm]
}

# The kit's header of sample 1 with the project's 433.92 MHz band setting, as
# signoff writes it for signoff/bucs.toml, and the same with another seed
set file [open [file join $here fixtures header_tt.spice]]
set text [read $file]
close $file
append text "\n.include \"[file join $here .. signoff band433.spice]\"\n"
set seed1 [file join $work header_seed1.spice]
set seed2 [file join $work header_seed2.spice]
foreach {path seed} [list $seed1 seed=1 $seed2 seed=2] {
    set file [open $path w]
    puts $file [string map [list seed=1 $seed] $text]
    close $file
}

test draw-1.1 {one seed draws the same replica with and without the output loads} -body {
    set bare [ReplicaOutput $seed1 0 bare]
    set loaded [ReplicaOutput $seed1 1 loaded]
    expr {abs($bare - $loaded) < 1e-9}
} -result 1

test draw-1.2 {another seed draws another replica} -body {
    set first [ReplicaOutput $seed1 0 first]
    set second [ReplicaOutput $seed2 0 second]
    expr {abs($first - $second) > 1e-4}
} -result 1

cleanupTests
