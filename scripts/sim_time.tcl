# Simulation time of a deck run
lappend auto_path [file dirname [info script]]
package require bucs::measure

# Read the deck's log in the run folder
if {![info exists ::env(SIGNOFF_DIR)]} {
    puts stderr "sim_time: SIGNOFF_DIR is not set: run this through signoff"
    exit 1
}
set path [file join $::env(SIGNOFF_DIR) run.log]
if {[catch {
    set file [open $path]
    set text [read $file]
    close $file
    set seconds [bucs::elapsed_seconds $text]
} message]} {
    puts stderr "sim_time: $path: $message"
    exit 1
}
puts "sim_s = $seconds"
