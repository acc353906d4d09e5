# Trim search bench and reset test
lappend auto_path [file join [file dirname [info script]] .. scripts]
package require bucs::logic

logic::main {
    set dir [logic::run_dir trimtb]
    set rtl [file join $logic::root rtl bucs_trim.sv]
    set benches [file join $logic::root benches]

    # Build both tests
    logic::run [file join $dir build_search.log] iverilog -g2012 -Wall -o [file join $dir search.vvp] \
        $rtl [file join $benches trim_model.sv] [file join $benches trimtb.sv]
    logic::run [file join $dir build_reset.log] iverilog -g2012 -Wall -o [file join $dir reset.vvp] \
        $rtl [file join $benches trimtb_reset.sv]

    # Run the searches, then the reset test
    set search [logic::run [file join $dir search.log] vvp -n [file join $dir search.vvp]]
    foreach line [split $search \n] {
        if {[regexp {^(search|late cd|pass-through|FAIL)} $line]} {
            puts "  $line"
        }
    }
    set failures [logic::figure_of $search failures]

    set reset [logic::run [file join $dir reset.log] vvp -n [file join $dir reset.vvp]]
    set unknown [logic::figure_of $reset unknown_outputs]

    # Report the figures and the CPU time of the programs run
    logic::figure failures $failures
    logic::figure unknown_outputs $unknown
    logic::figure sim_s [logic::children_seconds]
}
