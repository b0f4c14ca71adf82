* ============================================================================
* cgd.sp   gate-drain capacitance of sg13_lv nmos, on and off
* ============================================================================

* The gate carries the AC drive and the drain current gives Cgd. The drain
* sits at the mid-swing bias, as for M2 while MID follows G2.
xm   d g 0 0 sg13_lv_nmos w={wfit} l=0.13u ng={ngfit}
vd   d 0 {vdrain}
vg   g 0 dc 0 ac 1

.control
alter vg dc = 0
ac lin 1 $&f0 $&f0
let cgd_off = abs(imag(i(vd))) / (2 * pi * $&f0)
echo "RESULT cgd_off $&cgd_off"
alter vg dc = $&von
ac lin 1 $&f0 $&f0
let cgd_on = abs(imag(i(vd))) / (2 * pi * $&f0)
echo "RESULT cgd_on $&cgd_on"
.endc
