* ============================================================================
* cin.sp   gate capacitance of sg13_lv nmos, off and triode
* ============================================================================

xm   d g 0 0 sg13_lv_nmos w={wfit} l=0.13u ng={ngfit}
vd   d 0 {vds_small}
vg   g 0 dc 0 ac 1

.control
alter vg dc = 0
ac lin 1 $&f0 $&f0
let cin_off = abs(imag(i(vg))) / (2 * pi * $&f0)
echo "RESULT cin_off $&cin_off"
alter vg dc = $&von
ac lin 1 $&f0 $&f0
let cin_on = abs(imag(i(vg))) / (2 * pi * $&f0)
echo "RESULT cin_on $&cin_on"
.endc
