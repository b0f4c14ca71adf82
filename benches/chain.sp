* RIDSPA chain: whole macro with its sequencer through one self-test
* ============================================================================
* chain.sp   self-test at the rated drive, sequencer in d_cosim
* ============================================================================

.include spice/ridspa_analog.spice

.param f0=24.125e9
.param vsource={sqrt(8*50*1e-3)}

* ----------------------------------------------------------------------------
* Supplies through the package feed, nothing between it and the pins
* ----------------------------------------------------------------------------
vpa    vddpa_source 0             {vddpa}
lpa    vddpa_source vddpa_feed    200p
rpa    vddpa_feed   vddpa         0.3
vdd    vdd_source   0             {vdd}
ldd    vdd_source   vdd_feed      200p
rdd    vdd_feed     vdd           0.3
vlogic vlogic 0  {vdd}

* ----------------------------------------------------------------------------
* Rated drive from 50 ohm and the 50 ohm load
* ----------------------------------------------------------------------------
vrf    rfsrc  0  sin(0 {vsource} {f0})
rsrc   rfsrc  rfin  50
rload  rfout  0  50

* ----------------------------------------------------------------------------
* Tester inputs, straight from their sources: reset, then one self-test at
* 100 MHz from the first clock edge after reset. The record ends once DONE
* and PASS have settled.
* ----------------------------------------------------------------------------
vclk   clk     0  pulse(0 {vdd} 2n 50p 50p 4.95n 10n)
* Reset is asserted after time zero, because d_cosim sets every input to 0
* before the Verilog processes wait, so a reset held from time zero is missed.
vrst   rst_n   0  pwl(0 {vdd} 0.3n {vdd} 0.35n 0 1n 0 1.05n {vdd})
vtest  test    0  pwl(0 0 1.2n 0 1.3n {vdd} 11n {vdd} 11.1n 0)
ven    en      0  0

* ----------------------------------------------------------------------------
* Sequencer in Icarus, with kit cells driving the analog nets
* ----------------------------------------------------------------------------
.model seq_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ridspa_selftest.vvp"] delay=10p
* One threshold: a band between in_low and in_high reads X, and 0-X-1 makes
* two rising edges for the Verilog flip-flops.
.model seq_adc   adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
.model seq_dac   dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f t_rise=20p t_fall=20p

aseq_in  [en test clk rst_n flag] [en_d test_d clk_d rst_n_d flag_d] seq_adc
aseq     [en_d test_d clk_d rst_n_d flag_d] [pa_on_d det_on_d strobe_d done_d pass_d] seq_cosim
aseq_out [pa_on_d det_on_d strobe_d done_d pass_d] [pa_on_a det_on_a strobe_a done pass] seq_dac
* PA_ON and DET_ON leave through the output stages that drive them in the
* synthesised netlist, the mux2_1 of the mission-mode mux and a flip-flop's X1
* inverter, because PA_ON carries the bias block's compensation device.
xbpa   pa_on    pa_on_a  pa_on_a 0  vdd 0  sg13g2_mux2_1
xbdet  det_on   det_on_a vdd    0  sg13g2_buf_1

* STROBE leaves the sequencer from a kit flip-flop, here one retimed to the
* delayed clock so that it keeps the RTL's cycle
xdclk  clk_late clk      vdd    0  sg13g2_dlygate4sd3_1
xfstb  strobe   clk_late strobe_a rst_n vdd 0  sg13g2_dfrbpq_1

* FLAG loaded by the sequencer's input cells
xlmux  flag_mux  flag_on flag flag_select  vdd 0  sg13g2_mux2_1
xlnor  flag_nor  flag flag_on              vdd 0  sg13g2_nor2b_1
rfon   flag_on      0    1k
rfsel  flag_select  vdd  1k

xdut   rfin rfout vddpa vdd 0 pa_on det_on strobe flag  ridspa_analog

.options method=trap reltol=1e-3
.save v(rfout) v(done) v(pass) v(pa_on) v(vdd) v(test) v(strobe) v(xdut.vdet) v(xdut.vref)

.control
tran 1p 65n 0 2p
wrdata chain.dat v(rfout) v(done) v(pass) v(pa_on) v(vdd) v(test) v(strobe) v(xdut.vdet)-v(xdut.vref)
shell sh $ROOT/benches/cpu_time.sh
.endc

.end
