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
* Enable: first burst, gap, full-drive burst with both edges, through a kit cell
* ----------------------------------------------------------------------------
ven    en_in  0  pwl(0 0 0.5n 0 0.55n {vdd} 15.5n {vdd} 15.55n 0 25.5n 0 25.55n {vdd} 40.5n {vdd} 40.55n 0)
xben   pa_on    en_in    vlogic 0  sg13g2_buf_4
xbdet  det_on   0        vlogic 0  sg13g2_buf_4
xbstb  strobe   0        vlogic 0  sg13g2_buf_4

xdut   rfin rfout vddpa vdd 0 pa_on det_on strobe flag  ridspa_analog

* Long frame gap before the first burst: the bypass and top-gate caps are empty.
.ic v(xdut.vsw)=0 v(xdut.xstk.g2)=0 v(xdut.vg2)=0

.options method=trap reltol=1e-4
.save v(xdut.d) v(xdut.mid) v(xdut.xstk.g1) v(xdut.xstk.g2) v(pa_on)

.control
tran 0.5p 45n 0 1p
wrdata stress.dat v(xdut.d) v(xdut.mid) v(xdut.xstk.g1) v(xdut.xstk.g2) v(pa_on)
shell sh $ROOT/benches/cpu_time.sh
.endc

.end
