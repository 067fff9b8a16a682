# ============================================================
# bank_probe.test  Sample probe refuses netlists it cannot split
# ============================================================
#
# benches/bank_probe.tcl splits the extracted coarse bank before it
# times anything; a netlist it cannot read as that bank must fail
# before ngspice runs. The timing itself is measured by make
# bank-probe (doc/datasheet.rst section 12.6).

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
file mkdir [file join $root build test]
tcltest::configure -tmpdir [file join $root build test]

set probe [file join $root benches bank_probe.tcl]
set dir   [file join $root build test bank_probe]

# Exit code and first output line of the probe on a netlist text
proc probe_on {name text} {
    set path [file join $::dir $name.spice]
    file mkdir $::dir
    if {$text ne ""} {
        set fh [open $path w]
        puts $fh $text
        close $fh
    }
    set code [catch {exec [info nameofexecutable] $::probe $path [file join $::dir run] 2>@1} out]
    return [list $code [lindex [split [string trim $out] "\n"] 0]]
}

set ports "VDD VSS LP LN C7 C6 C5 C4 C3 C2 C1 C0"

test probe-missing {a missing netlist fails} -body {
    probe_on none ""
} -match glob -result {1 *not found*}

test probe-no-bank {a netlist without coarse_bank fails} -body {
    probe_on nobank ".subckt other a b\nR1 a b 1\n.ends other"
} -match glob -result {1 *no .subckt coarse_bank*}

test probe-ports {coarse_bank with other ports fails} -body {
    probe_on ports ".subckt coarse_bank VDD VSS LP LN\nR1 LP LN 1\n.ends coarse_bank"
} -match glob -result {1 *ports are*}

test probe-controls {a bank with two control nets, not 255, fails} -body {
    probe_on two ".subckt coarse_bank $ports
X0 P xu0_0_ctrl VSS sky130_fd_pr__cap_var_lvt w=2.5 l=0.35
X1 N xu0_1_ctrl VSS sky130_fd_pr__cap_var_lvt w=2.5 l=0.35
.ends coarse_bank"
} -match glob -result {1 *2 control nets, not 255*}

file delete -force $dir
cleanupTests
