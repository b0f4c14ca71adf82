* ============================================================================
* passive.sp   rppd and cap_cmim values at the corner
* ============================================================================

xr1  r1 0 0 rppd w=2u l=2u m=1 b=0
xr2  r2 0 0 rppd w=2u l=20u m=1 b=0
xr3  r3 0 0 rppd w=8u l=2u m=1 b=0
vr1  r1 0 1
vr2  r2 0 1
vr3  r3 0 1
xc1  c1 0 cap_cmim w=30u l=30u m=1
xc2  c2 0 cap_cmim w=10u l=10u m=1
vc1  c1 0 dc 0 ac 1
vc2  c2 0 dc 0 ac 1

.control
op
let r_a = -1 / i(vr1)
let r_b = -1 / i(vr2)
let r_c = -1 / i(vr3)
echo "RESULT r_2_2 $&r_a"
echo "RESULT r_2_20 $&r_b"
echo "RESULT r_8_2 $&r_c"
ac lin 1 $&f0 $&f0
let c_a = abs(imag(i(vc1))) / (2 * pi * $&f0)
let c_b = abs(imag(i(vc2))) / (2 * pi * $&f0)
echo "RESULT c_30 $&c_a"
echo "RESULT c_10 $&c_b"
.endc
