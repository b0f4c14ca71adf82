* RIDSPA stress: peak voltage across the stacked devices
* ============================================================================
* stress.sp   terminal-pair peaks over both bursts and edges
* ============================================================================

.include spice/ridspa_analog.spice
.include build/rtl/ridspa_selftest.spice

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
* Macro: sequencer as kit cells on VDD, and the analog top
* ----------------------------------------------------------------------------
xseq   en test clk rst_n flag pa_on det_on strobe done pass vdd 0  ridspa_selftest
xdut   rfin rfout vddpa vdd 0 pa_on det_on strobe flag  ridspa_analog

* Long frame gap before the first burst: the bypass and top-gate caps are empty.
.ic v(xdut.vsw)=0 v(xdut.xstk.g2)=0 v(xdut.vg2)=0

.options method=trap reltol=1e-4
.save v(xdut.d) v(xdut.mid) v(xdut.xstk.g1) v(xdut.xstk.g2) v(en)
+ v(xdut.drv) v(xdut.xdrv.gm) v(xdut.xdrv.sf) v(xdut.pdrv) v(xdut.xdrv.gp) v(xdut.xdrv.sp)

.control
tran 0.5p 42.5n 0 1p
wrdata stress.dat v(xdut.d) v(xdut.mid) v(xdut.xstk.g1) v(xdut.xstk.g2) v(en)
+ v(xdut.drv) v(xdut.xdrv.gm) v(xdut.xdrv.sf) v(xdut.pdrv) v(xdut.xdrv.gp) v(xdut.xdrv.sp)
shell sh $ROOT/benches/cpu_time.sh
.endc

.end
