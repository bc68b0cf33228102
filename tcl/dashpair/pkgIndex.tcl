# ==============================================================================
# pkgIndex.tcl : package index of dashpair
# ==============================================================================
package ifneeded dashpair 0.1 [list source [file join $dir dashpair.tcl]]
