# Trim search through the stock flow
lappend auto_path [file join [file dirname [info script]] .. scripts]
package require bucs::logic

logic::main {
    if {![info exists ::env(FLOW_HOME)]} {
        error "FLOW_HOME is not set"
    }
    set root $logic::root
    set work [file join $root build flow]
    set results [file join $work results ihp-sg13g2 bucs_trim base]
    set logs [file join $work logs ihp-sg13g2 bucs_trim base]
    set cores [expr {[info exists ::env(NUM_CORES)] ? $::env(NUM_CORES) : 2}]
    set start [clock milliseconds]

    # Start from an empty work folder, so that no stale result is read
    file delete -force $work
    file mkdir $work

    # Run the flow to the routed and finished layout
    puts "flow: synthesis to routing on $cores cores"
    logic::run [file join $work make.log] make -C $root -f [file join $::env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work NUM_CORES=$cores finish
    puts "flow: finished in [expr {([clock milliseconds] - $start) / 1000}] s"

    # Time the routed result at both corners
    set ::env(BUCS_RESULTS) $results
    set ::env(BUCS_SDC) [file join $root flow bucs_trim.sdc]
    set timing [logic::run [file join $work timing.log] openroad -no_init -no_splash -exit \
        [file join $root flow timing.tcl]]
    set setup [logic::figure_of $timing setup_slack_ns]
    set hold [logic::figure_of $timing hold_slack_ns]

    # Count the router's violations
    set violations [logic::route_violations [logic::Slurp [file join $logs 5_2_route.json]]]

    logic::figure setup_slack_ns $setup
    logic::figure hold_slack_ns $hold
    logic::figure route_violations $violations
    logic::figure run_s [expr {([clock milliseconds] - $start) / 1000.0}]

    # Report the CPU time of the flow's programs, every thread counted
    logic::figure sim_s [logic::children_seconds]
}
