* RIDSPA reference start-up from a slow and a fast VDD ramp
* ============================================================================
* reference_start.sp   reference start-up, 100 us and 10 ns VDD ramps
* ============================================================================

.include spice/ridspa_coil.spice

.param ramp=100u

* ----------------------------------------------------------------------------
* Supply ramp through the package feed
* ----------------------------------------------------------------------------
vdd    vdd_source 0            pwl(0 0 {ramp} {vdd})
ldd    vdd_source vdd_feed     200p
rdd    vdd_feed   vdd          0.3

* ----------------------------------------------------------------------------
* Enables follow the supply through kit cells, so every mirror is on
* ----------------------------------------------------------------------------
xbpa   pa_on   vdd  vdd 0  sg13g2_buf_4
xbdet  det_on  vdd  vdd 0  sg13g2_buf_4

* ----------------------------------------------------------------------------
* Bias with the loads it has in the macro
* ----------------------------------------------------------------------------
xbias  pa_on det_on vg1 vgp vgd foot ibias_out vdd 0  ridspa_bias
vprobe ibias_out ibias 0
xdet   0 det_on ibias vdet vref vdd 0                 ridspa_detector
xstk   drv vg1 0 0 mid 0 0                            ridspa_stack
xdrv   0 vgp vgd foot pdrv drv vdd 0                  ridspa_driver
xlp    pdrv vdd                                       ridspa_coil l=250p
xld    drv vdd                                        ridspa_coil l=55p

.options method=gear reltol=1e-4
.save v(vdd) i(vprobe)

.control
tran 10n 250u 0 200n
wrdata start_slow.dat v(vdd) i(vprobe)

alterparam ramp=10n
reset
tran 10n 150u 0 100n
wrdata start_fast.dat v(vdd) i(vprobe)

shell sh $ROOT/benches/cpu_time.sh
.endc

.end
