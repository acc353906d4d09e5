package ifneeded bucs::measure 1.0 [list source [file join $dir measure.tcl]]
package ifneeded bucs::bench 1.0 [list source [file join $dir bench.tcl]]
package ifneeded bucs::logic 1.0 [list source [file join $dir logic.tcl]]
package ifneeded bucs::model 1.0 [list source [file join $dir model.tcl]]
