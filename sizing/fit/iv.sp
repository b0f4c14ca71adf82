* ============================================================================
* iv.sp   drain current of sg13_lv nmos over gate and drain bias
* ============================================================================

xm   d g 0 0 sg13_lv_nmos w={wfit} l=0.13u ng={ngfit}
vd   d 0 0
vg   g 0 0

.control
dc vd 0 4.6 0.05 vg 0 2.2 0.05
let id = -i(vd)
wrdata iv.txt v(g) v(d) id
.endc
