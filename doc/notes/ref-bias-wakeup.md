# Wake-up with the referenced mirrors

## 1. Design

The mirrors of ridspa_bias run at 60 to 190 uA, a tenth of the earlier branches, so the gate lines are brought up by precharge paths. RB1, M41 and M42 charge VG1 until FOOT rises. RBD, M43 and M44 charge VGD, and RBP, M49 and M50 charge VGP, until the VGD sense (MSD against MRD) finds VGD near its final value. The driver shunts its gate to VSS until FOOT rises, so the VGD precharge must outlast FOOT.

## 2. Attempts

The table lists wakeup_ns of the wakeup bench at ss_cold (the worse of the two bursts) and the output of the first burst for each step. The rows come from the signoff deck rerun in a scratch folder with the scratch bias netlist, except those marked signoff sim.

| Step | Wake-up (ns) | Pout (dBm) | What was seen |
|---|---|---|---|
| earlier cell, for reference | 9.64 | 9.73 | signoff sim |
| mirrors at L 1u, CPG 5 pF, RB1 300 ohm, VGD precharge stopped by FOOT | 13.33 | 9.58 | PG fell 17 mV when the mirrors switched on, which raised the replica by 30 mV and delayed FOOT. VGD was 0.27 V at FOOT |
| mirrors at L 0.5u, CPG 20 pF, 2 pF on VGD and 1 pF on VGP, RB1 150 ohm | 12.25 | 5.59 | PG moved 4 mV. The driver shunt held VGD at 0.28 V, which then rose at the mirror current into 3 pF |
| VGD and VGP precharge stopped by the VGD sense, MRD 8u | 9.64 | 9.95 | |
| without the VGD and VGP capacitors | 9.43 | 10.13 | |
| RB1 60 ohm | 8.97 | 10.15 | FOOT at 6.5 ns, the sense stopped the VGD precharge near 0.6 V |
| MRD 14u | 8.39 | 10.21 | measured burst 7.86 ns (signoff sim) |
| the same with a 2 pF cmim from VG1 to VSS (a carrier filter at the stack) | 9.93 | 10.21 | |
| RB1 30 ohm, with that 2 pF | 9.31 | 10.25 | measured burst 7.94 ns |
| RB1 30 ohm (final cell) | 7.94 | 10.23 | measured burst 7.44 ns (signoff sim) |

## 3. Cause

At a tenth of the earlier current the mirrors alone take 5 to 13 ns to charge the gate lines. The channel charge of wide mirror devices at L 1u kicked PG by 17 mV, and the driver shunt defeats any VGD precharge that ends with FOOT.

## 4. Fix

The switched mirrors are drawn at L 0.5u with 20 pF on PG, VGD has its own precharge stop, and RB1 is 30 ohm. The final cell gives 7.94 ns at ss_cold (signoff sim wakeup), against 8.5 ns allowed on the schematic. A 2 pF capacitor on VG1 still takes the first burst to 9.31 ns, so the precharge must be resized if one is placed there.
