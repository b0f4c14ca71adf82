* RIDSPA stress: peak voltage across the stacked devices
* ============================================================================
* stress.sp   terminal-pair peaks over both bursts and edges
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
* Drive from 50 ohm, present throughout, and the 50 ohm load
* ----------------------------------------------------------------------------
vrf    rfsrc  0  sin(0 {vsource} {f0})
rsrc   rfsrc  rfin  50
rload  rfout  0  50

* ----------------------------------------------------------------------------
* Tester inputs through kit cells: a first burst, a gap, and a full-drive
* burst with both edges, EN through the sequencer
* ----------------------------------------------------------------------------
ven    en_in   0  pwl(0 0 2n 0 2.05n {vdd} 17n {vdd} 17.05n 0 23n 0 23.05n {vdd} 38n {vdd} 38.05n 0)
vclk   clk_in  0  pulse(0 {vdd} 1.5n 50p 50p 4.95n 10n)
vrst   rst_in  0  pwl(0 0 1n 0 1.05n {vdd})
xben   en       en_in    vlogic 0  sg13g2_buf_4
xbclk  clk      clk_in   vlogic 0  sg13g2_buf_4
xbrst  rst_n    rst_in   vlogic 0  sg13g2_buf_4
xbtest test     0        vlogic 0  sg13g2_buf_4

* ----------------------------------------------------------------------------
* Macro: the synthesised sequencer in Icarus, kit cells at its outputs, and
* the analog top
* ----------------------------------------------------------------------------
* The gate-level netlist runs in d_cosim because, as kit transistors, it
* quadrupled the device count and the CPU time of this bench.
.model seq_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ridspa_selftest_gates.vvp"] delay=10p
.model seq_adc   adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
.model seq_dac   dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f t_rise=20p t_fall=20p

aseq_in  [en test clk rst_n flag] [en_d test_d clk_d rst_n_d flag_d] seq_adc
aseq     [en_d test_d clk_d rst_n_d flag_d] [pa_on_d det_on_d strobe_d done_d pass_d] seq_cosim
aseq_out [pa_on_d det_on_d strobe_d done_d pass_d] [pa_on_a det_on_a strobe_a done_a pass_a] seq_dac
* PA_ON and DET_ON leave through the output stages that drive them in the
* netlist, the mux2_1 of the mission-mode mux and a flip-flop's X1 inverter,
* because PA_ON carries the bias block's compensation device.
xbpa   pa_on    pa_on_a  pa_on_a 0  vdd 0  sg13g2_mux2_1
xbdet  det_on   det_on_a vdd    0  sg13g2_buf_1
xbstb  strobe   strobe_a vdd    0  sg13g2_buf_4
xbdone done     done_a   vdd    0  sg13g2_buf_4
xbpass pass     pass_a   vdd    0  sg13g2_buf_4

* FLAG loaded by the sequencer's input cells
xlmux  flag_mux  flag_on flag flag_select  vdd 0  sg13g2_mux2_1
xlnor  flag_nor  flag flag_on              vdd 0  sg13g2_nor2b_1
rfon   flag_on      0    1k
rfsel  flag_select  vdd  1k

xdut   rfin rfout vddpa vdd 0 pa_on det_on strobe flag  ridspa_analog

* Long frame gap before the first burst: the bypass and top-gate caps are empty.
.ic v(xdut.vsw)=0 v(xdut.xstk.g2)=0 v(xdut.vg2)=0

.options method=trap reltol=1e-3
.save v(xdut.d) v(xdut.mid) v(xdut.xstk.g1) v(xdut.xstk.g2) v(en)
+ v(xdut.drv) v(xdut.xdrv.gm) v(xdut.xdrv.sf) v(xdut.pdrv) v(xdut.xdrv.gp) v(xdut.xdrv.sp)
+ v(xdut.xdet.tap) v(xdut.vdet) v(vdd)

.control
tran 0.5p 42.5n 0 1p
wrdata stress.dat v(xdut.d) v(xdut.mid) v(xdut.xstk.g1) v(xdut.xstk.g2) v(en)
+ v(xdut.drv) v(xdut.xdrv.gm) v(xdut.xdrv.sf) v(xdut.pdrv) v(xdut.xdrv.gp) v(xdut.xdrv.sp)
+ v(xdut.xdet.tap) v(xdut.vdet) v(vdd)
shell sh $ROOT/benches/cpu_time.sh
.endc

.end
