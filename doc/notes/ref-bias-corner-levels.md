# Gate levels over corners with a referenced current

## 1. Attempt

The referenced mirrors were sized to keep VG1 and VGD at the levels of the earlier cell, whose current followed VDD.

## 2. Result

The table lists ngspice operating points with PA_ON and DET_ON high. The earlier cell and the final ridspa_bias were run in the same scratch deck, with the detector on IBIAS.

| Corner | VG1 earlier (V) | VG1 now (V) | VGD earlier (V) | VGD now (V) |
|---|---|---|---|---|
| tt | 0.697 | 0.695 | 0.902 | 0.907 |
| ss_hot | 0.672 | 0.724 | 0.848 | 0.938 |
| ss_cold | 0.719 | 0.751 | 0.872 | 0.931 |
| ff_hot | 0.673 | 0.642 | 0.937 | 0.884 |

## 3. Cause

The diodes M16 and M20 now carry a current that follows neither VDD nor the corner, so their levels follow the threshold. The earlier levels rose with VDD at ff_hot and fell with it at the ss corners, which no referenced current can repeat.

## 4. Status

The levels match at tt. At the other corners VG1 moves by up to 52 mV and VGD by up to 90 mV, in the direction of a constant current density in M1 and MD. The psat and stress benches must be rerun at every corner with these levels.
