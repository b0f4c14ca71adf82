# Footer replica at low current

## 1. Attempt

The footer enable was scaled to the lower VG1 current by drawing M36, MREPLICA and MSENSE as single 0.5u fingers, with the replica source set for the VG1 diode density.

## 2. Result

The table lists ngspice operating points of ridspa_bias with PA_ON high. With M34 at 47u (L 1u) the replica sat 14 to 27 mV above VG1, SENSE rested at 0.55 to 0.68 V, FOOT did not reach VDD and the VG1 boost stayed partly on (1.43 mA at ff_hot). With 30u the replica fell 50 to 65 mV below VG1.

| M34 | Replica / VG1, tt | ss_hot | ss_cold | ff_hot | FOOT |
|---|---|---|---|---|---|
| 47u, L 1u | 1.030 | 1.038 | 1.033 | 1.023 | 0.62 to 1.14 V |
| 30u, L 1u | 0.926 | | 0.948 | 0.898 | VDD |
| 36u, L 1u | 0.955 | 0.961 | 0.971 | 0.933 | VDD |

## 3. Cause

The 0.5u fingers have a higher threshold than the 2u finger of M16, so the same density gives a higher replica voltage.

## 4. Fix

The replica source is set below the VG1 density (22u at L 0.5u in the final cell), which puts the replica at 0.93 to 0.97 of VG1 at every corner.
