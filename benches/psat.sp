* RIDSPA psat: saturated output power and PAE at the rated drive
* ============================================================================
* psat.sp   saturated power, PAE and DC power
* ============================================================================

.include spice/ridspa_analog.spice

.param f0=24.125e9
.param pin_dbm=0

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
* Drive from 50 ohm and the 50 ohm load
* ----------------------------------------------------------------------------
* The source takes pin_dbm in its own line, so a sweep with --at pin_dbm reaches it.
vrf    rfsrc  0  sin(0 {sqrt(8*50*1e-3*pwr(10, pin_dbm/10))} {f0})
rsrc   rfsrc  rfin  50
rload  rfout  0  50

* ----------------------------------------------------------------------------
* Control through kit cells, PA on from the start
* ----------------------------------------------------------------------------
xbon   pa_on    vlogic   vlogic 0  sg13g2_buf_4
xbdet  det_on   0        vlogic 0  sg13g2_buf_4
xbstb  strobe   0        vlogic 0  sg13g2_buf_4

xdut   rfin rfout vddpa vdd 0 pa_on det_on strobe flag  ridspa_analog

.options method=trap reltol=1e-4
.save v(rfout) v(rfsrc) v(vddpa) v(vdd) i(vpa) i(vdd) v(xdut.d) v(xdut.mid)

.control
tran 0.25p 4n 0 1p
wrdata psat.dat v(rfout) v(rfsrc) v(vddpa) i(vpa) v(vdd) i(vdd) v(xdut.d) v(xdut.mid)
shell sh $ROOT/benches/cpu_time.sh
.endc

.end
