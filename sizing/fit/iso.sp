* ============================================================================
* iso.sp   isolated p-well capacitance of the top device
* ============================================================================

* Box drawn around a top device of width wref: 2 um fingers at 0.51 um pitch
* plus the well enclosure.
xiso mid d 0 isolbox l={lbox} w={wbox}
vm   mid 0 dc {vmid} ac 1
vd   d 0 dc {vwell} ac 0

.control
ac lin 1 $&f0 $&f0
let c_well = abs(imag(i(vm))) / (2 * pi * $&f0)
echo "RESULT c_well $&c_well"
alter vm ac = 0
alter vd ac = 1
ac lin 1 $&f0 $&f0
let c_drain = abs(imag(i(vd))) / (2 * pi * $&f0)
echo "RESULT c_drain_total $&c_drain"
.endc
