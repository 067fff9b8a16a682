# ============================================================
# pkgIndex.tcl  Package index for the Boavar layout library
# ============================================================

package ifneeded boavar 0.1 [list source [file join $dir boavar.tcl]]
