* RIDSPA offstate: idle current with the drive present and the clock running
* ============================================================================
* offstate.sp   both supplies, EN low, CLK at 100 MHz, RST_N high
* ============================================================================

.include spice/ridspa_analog.spice
.include build/rtl/ridspa_selftest.spice

.param f0=24.125e9
.param vsource={sqrt(8*50*1e-3)}

* ----------------------------------------------------------------------------
* Supplies: the macro's two through the package feed, and the bench's logic
* ----------------------------------------------------------------------------
vpa    vddpa_source 0  {vddpa}
vdd    vdd_source   0  {vdd}
vlogic vlogic       0  {vdd}

* Package feed only, with no bypass at the pins: the figure is the mean
* current over whole clock periods, so the carrier residue averages out.
lpa    vddpa_source vddpa_feed    200p
rpa    vddpa_feed   vddpa         0.3
ldd    vdd_source   vdd_feed      200p
rdd    vdd_feed     vdd           0.3

* ----------------------------------------------------------------------------
* Rated drive from 50 ohm, as the radar LO keeps running, and the load
* ----------------------------------------------------------------------------
vrf    rfsrc  0  sin(0 {vsource} {f0})
rsrc   rfsrc  rfin  50
rload  rfout  0  50

* ----------------------------------------------------------------------------
* Mission-mode inputs through kit cells: EN and TEST low, reset released
* ----------------------------------------------------------------------------
vclk   clk_in 0  pulse(0 {vdd} 2n 50p 50p 4.95n 10n)
xbclk  clk      clk_in   vlogic 0  sg13g2_buf_4
xben   en       0        vlogic 0  sg13g2_buf_4
xbtest test     0        vlogic 0  sg13g2_buf_4
vrst   rst_in 0  pwl(0 0 1n 0 1.05n {vdd})
xbrst  rst_n    rst_in   vlogic 0  sg13g2_buf_4

* ----------------------------------------------------------------------------
* Macro: sequencer as kit cells on VDD, and the analog top
* ----------------------------------------------------------------------------
xseq   en test clk rst_n flag pa_on det_on strobe done pass vdd 0  ridspa_selftest
xdut   rfin rfout vddpa vdd 0 pa_on det_on strobe flag  ridspa_analog

* Every timepoint evaluates the sequencer's kit cells, so this bench runs at a
* looser reltol and a 5 ps step; the figure is a mean over one clock period.
.options method=gear reltol=1e-3
.save v(vddpa) i(vpa) v(vdd) i(vdd) v(clk)

.control
tran 1p 13n 0 5p
wrdata offstate.dat v(vddpa) i(vpa) v(vdd) i(vdd) v(clk)
shell sh $ROOT/benches/cpu_time.sh
.endc

.end
