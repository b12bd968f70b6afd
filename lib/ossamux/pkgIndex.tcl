# ----------------------------------------------------------------------------
# pkgIndex.tcl    Package index of the ossamux tool
# ----------------------------------------------------------------------------

package ifneeded ossamux::sizes   0.1 [list source [file join $dir sizes.tcl]]
package ifneeded ossamux::netlist 0.1 [list source [file join $dir netlist.tcl]]
package ifneeded ossamux::skew    0.1 [list source [file join $dir skew.tcl]]
