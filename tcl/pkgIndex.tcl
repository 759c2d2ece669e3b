# Package index for the cotlatch helpers

package ifneeded cotlatch::measure 1.0 [list source [file join $dir measure.tcl]]
package ifneeded cotlatch::ngspice 1.0 [list source [file join $dir ngspice.tcl]]
package ifneeded cotlatch::bench 1.0 [list source [file join $dir bench.tcl]]
package ifneeded cotlatch::model 1.0 [list source [file join $dir model.tcl]]
package ifneeded cotlatch::wiring 1.0 [list source [file join $dir wiring.tcl]]
