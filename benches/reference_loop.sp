* RIDSPA reference loop gain, loop broken at the amplifier inputs
* ============================================================================
* reference_loop.sp   reference loop gain and phase margin
* ============================================================================

.include spice/ridspa_coil.spice

.param enable=1

* ----------------------------------------------------------------------------
* Two loaded copies, each on its own package feed
* ----------------------------------------------------------------------------
vdda   vdda_source 0           {vdd}
ldda   vdda_source vdda_feed   200p
rdda   vdda_feed   vdda        0.3
vddb   vddb_source 0           {vdd}
lddb   vddb_source vddb_feed   200p
rddb   vddb_feed   vddb        0.3
vctl   ctl 0  {enable*vdd}

xbpaa  pa_ona   ctl  vdda 0  sg13g2_buf_4
xbdeta det_ona  ctl  vdda 0  sg13g2_buf_4
xba    pa_ona det_ona vg1a vgpa vgda foota ibiasa vdda 0  ridspa_bias
xdeta  0 det_ona ibiasa vdeta vrefa vdda 0                ridspa_detector
xstka  drva vg1a 0 0 mida 0 0                             ridspa_stack
xdrva  0 vgpa vgda foota pdrva drva vdda 0               ridspa_driver
xlpa   pdrva vdda                                         ridspa_coil l=250p
xlda   drva vdda                                          ridspa_coil l=55p

xbpab  pa_onb   ctl  vddb 0  sg13g2_buf_4
xbdetb det_onb  ctl  vddb 0  sg13g2_buf_4
xbb    pa_onb det_onb vg1b vgpb vgdb footb ibiasb vddb 0  ridspa_bias
xdetb  0 det_onb ibiasb vdetb vrefb vddb 0                ridspa_detector
xstkb  drvb vg1b 0 0 midb 0 0                             ridspa_stack
xdrvb  0 vgpb vgdb footb pdrvb drvb vddb 0               ridspa_driver
xlpb   pdrvb vddb                                         ridspa_coil l=250p
xldb   drvb vddb                                          ridspa_coil l=55p

* ----------------------------------------------------------------------------
* Loop break
* ----------------------------------------------------------------------------
* The gate line of copy a is driven, and copy b's amplifier inputs are driven
* with copy a's core nodes. The 1 F couplings leave each copy's own loop closed
* at DC, so both sit at their real operating point. The copies need separate
* feeds: a shared one closes a second path through VDD and the driver current.
vtest  test 0  dc 0 ac 1
cbreak xba.pg test 1
ecopya copy_a 0 xba.va 0 1
ecopyb copy_b 0 xba.vb 0 1
cdrva  xbb.va copy_a 1
cdrvb  xbb.vb copy_b 1

.nodeset v(xba.pg)={vdd-0.45} v(xbb.pg)={vdd-0.45}

.control
ac dec 20 1 100meg
let loop_real = real(-v(xbb.pg))
let loop_imag = imag(-v(xbb.pg))
wrdata loop_on.dat loop_real loop_imag

alterparam enable=0
reset
ac dec 20 1 100meg
let loop_real = real(-v(xbb.pg))
let loop_imag = imag(-v(xbb.pg))
wrdata loop_off.dat loop_real loop_imag

shell sh $ROOT/benches/cpu_time.sh
.endc

.end
