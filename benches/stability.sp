* RIDSPA stability: Edwards-Sinsky mu of the enabled chain
* ============================================================================
* stability.sp   S-parameters 1 to 60 GHz, enabled, no drive
* ============================================================================

.include spice/ridspa_analog.spice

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
* 50 ohm ports at RFIN and RFOUT
* ----------------------------------------------------------------------------
vp1    rfin   0  dc 0 ac 1 portnum 1 z0 50
vp2    rfout  0  dc 0 ac 1 portnum 2 z0 50

* ----------------------------------------------------------------------------
* PA enabled through a kit cell
* ----------------------------------------------------------------------------
xbon   pa_on    vlogic   vlogic 0  sg13g2_buf_4
xbdet  det_on   0        vlogic 0  sg13g2_buf_4
xbstb  strobe   0        vlogic 0  sg13g2_buf_4

xdut   rfin rfout vddpa vdd 0 pa_on det_on strobe flag  ridspa_analog

.control
sp lin 239 1e9 120e9
wrdata stability.dat real(S_1_1) imag(S_1_1) real(S_1_2) imag(S_1_2) real(S_2_1) imag(S_2_1) real(S_2_2) imag(S_2_2)
shell sh $ROOT/benches/cpu_time.sh
.endc

.end
