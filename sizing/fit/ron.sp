* ============================================================================
* ron.sp   triode on-resistance of sg13_lv nmos against gate drive
* ============================================================================

xm   d g 0 0 sg13_lv_nmos w={wfit} l=0.13u ng={ngfit}
vd   d 0 {vds_small}
vg   g 0 1.0

.control
dc vg 0.40 1.30 0.02
let ron_w = vds_small / (-i(vd)) * wfit * 1e6
wrdata ron.txt ron_w
.endc
