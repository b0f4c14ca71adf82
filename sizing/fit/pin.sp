* ============================================================================
* pin.sp   gate drive power of sg13_lv nmos at the carrier
* ============================================================================

* The gate is driven by a sine from 0 to von through the gate resistance of
* the finger layout plus its bus. The drain sits on a fixed bias, so Miller
* feedback is not part of k.
xm   d g 0 0 sg13_lv_nmos w={wfit} l=0.13u ng={ngfit}
vd   d 0 {vdrain}
rg   src g {rg_w / (wfit * 1e6)}
vs   src 0 sin({von / 2} {von / 2} {f0})

.options method=gear reltol=1e-4
.control
tran 0.5p $&tstop
let pgate = -v(src) * i(vs)
meas tran pavg avg pgate from=$&tstart to=$&tstop
echo "RESULT pin $&pavg"
.endc
