* ============================================================================
* cout.sp   drain-side off capacitance of sg13_lv nmos
* ============================================================================

* Gate, source and body are held at AC ground with the device off. The drain
* bias is stepped over the off-phase swing and the capacitance averaged.
xm   d g 0 0 sg13_lv_nmos w={wfit} l=0.13u ng={ngfit}
vd   d 0 dc 0.7 ac 1
vg   g 0 0

.control
compose vbias values 0.1 0.4 0.7 1.0 1.3
let n = 0
repeat 5
  let vnow = vbias[n]
  alter vd dc = $&vnow
  ac lin 1 $&f0 $&f0
  let cout = abs(imag(i(vd))) / (2 * pi * $&f0)
  echo "RESULT cout $&cout"
  setplot const
  let n = n + 1
end
.endc
