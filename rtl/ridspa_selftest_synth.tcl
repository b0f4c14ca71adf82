# ============================================================================
# ridspa_selftest_synth.tcl   sequencer onto kit standard cells
# ============================================================================

yosys -import

set cells   $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty $cells/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set output  build/rtl/ridspa_selftest.spice

# ----------------------------------------------------------------------------
# Read and map
# ----------------------------------------------------------------------------

# empty cells in the pin order of the kit's subcircuits
set spice [open $cells/spice/sg13g2_stdcell.spice r]
set stubs [open build/rtl/sg13g2_stdcell_pins.v w]
while {[gets $spice line] >= 0} {
    if {[regexp {^\.subckt\s+(\S+)\s+(.*\S)} $line -> name pins]} {
        puts $stubs "(* blackbox *) module $name ([join $pins {, }]);"
        puts $stubs "    inout [join $pins {, }];"
        puts $stubs "endmodule"
    }
}
close $spice
close $stubs
read_verilog -lib build/rtl/sg13g2_stdcell_pins.v
# read_slang puts CLK first in the port list, the native reader keeps the
# declared order that the analog top instantiates.
read_verilog -sv rtl/ridspa_selftest.sv
hierarchy -check -top ridspa_selftest
synth -top ridspa_selftest -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge

# gate-level view for d_cosim, without supply pins
write_verilog -noattr -noexpr build/rtl/ridspa_selftest_gates.v

# ----------------------------------------------------------------------------
# Supplies and netlist
# ----------------------------------------------------------------------------

# supplies
add -input VDD 1 ridspa_selftest
add -input VSS 1 ridspa_selftest
yosys cd ridspa_selftest
foreach cell [tee -q -s result.string select -list t:sg13g2_*] {
    set name [string range $cell [string length ridspa_selftest/] end]
    connect -port $name VDD VDD
    connect -port $name VSS VSS
}
yosys cd ..
stat -liberty $liberty

# Without the top attribute the module is written as a subcircuit.
setattr -mod -unset top ridspa_selftest
write_spice -pos VDD -neg VSS $output
