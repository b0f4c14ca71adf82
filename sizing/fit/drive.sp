* ============================================================================
* drive.sp   fundamental drain current of the driver at 0 dBm
* ============================================================================

* Devices as in the driver leaf. The drain is held at VDD, so the current
* is the Norton source that drives L_D and, through Cc, G1.
xcin src_r gd cap_cmim w=25.8e-6 l=25.8e-6 m=1
xrgd vgd gd 0 rppd w=1e-6 l=2.5e-6 m=1 b=0
xmd  d gd sf 0 sg13_lv_nmos w=120u l=0.13u ng=60
xmf  sf vfoot 0 0 sg13_lv_nmos w=300u l=0.13u ng=150
vd   d 0 {vdd}
vgb  vgd 0 0.9
vft  vfoot 0 {vdd}
vs   src 0 sin(0 0.632 {f0})
rs   src src_r 50

.options method=gear reltol=1e-4
.control
tran 0.5p $&tstop
let id = -i(vd)
linearize id
let phase = 2 * pi * $&f0 * time
let ic = id * cos(phase)
let is = id * sin(phase)
meas tran ic_avg avg ic from=$&tstart to=$&tstop
meas tran is_avg avg is from=$&tstart to=$&tstop
let idrive = 2 * sqrt(ic_avg^2 + is_avg^2)
echo "RESULT idrive $&idrive"
.endc
