# =============================================================================
# rtl.mk   sequencer builds: Icarus for d_cosim, stdcell netlist
# =============================================================================

RTL         := rtl/ridspa_selftest.sv
CELL_VLOG   := $(PDK_ROOT)/$(PDK)/libs.ref/sg13g2_stdcell/verilog
CELL_MODELS := $(CELL_VLOG)/sg13g2_udp.v $(CELL_VLOG)/sg13g2_stdcell.v

.PHONY: rtl rtl-test

rtl: build/rtl/ridspa_selftest.vvp build/rtl/ridspa_selftest.spice build/rtl/ridspa_selftest_gates.vvp

# The clock gate is built from kit cells, so Icarus reads their models too.
# It prints a "sorry" line for every timing arc of the kit library, so its
# messages go to a log that is shown only when the build fails.
build/rtl/ridspa_selftest.vvp: $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -s ridspa_selftest -o $@ $(CELL_MODELS) $(RTL) \
	    2> build/rtl/iverilog.log || { cat build/rtl/iverilog.log; exit 1; }

build/rtl/ridspa_selftest_tb.vvp: $(RTL) tests/cases/ridspa_selftest_tb.sv
	mkdir -p build/rtl
	iverilog -g2012 -s ridspa_selftest_tb -o $@ $(CELL_MODELS) $(RTL) \
	    tests/cases/ridspa_selftest_tb.sv \
	    2> build/rtl/iverilog_tb.log || { cat build/rtl/iverilog_tb.log; exit 1; }

# The synthesised netlist for the edge benches, on the kit's cell models
build/rtl/ridspa_selftest_gates.vvp: build/rtl/ridspa_selftest.spice
	iverilog -g2012 -s ridspa_selftest -o $@ rtl/timescale.v $(CELL_MODELS) \
	    build/rtl/ridspa_selftest_gates.v \
	    2> build/rtl/iverilog_gates.log || { cat build/rtl/iverilog_gates.log; exit 1; }

build/rtl/ridspa_selftest.spice build/rtl/ridspa_selftest_gates.v &: $(RTL) rtl/ridspa_selftest_synth.tcl
	mkdir -p build/rtl
	yosys -q -l build/rtl/synth.log -c rtl/ridspa_selftest_synth.tcl

rtl-test: build/rtl/ridspa_selftest_tb.vvp
	python3 benches/cpu_child.py vvp -n $<
