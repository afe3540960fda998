# ---------------------------------------------------------------------------
# pkgIndex.tcl : package index of BIRTA
# ---------------------------------------------------------------------------

package ifneeded birta 0.1 [list source [file join $dir birta.tcl]]
