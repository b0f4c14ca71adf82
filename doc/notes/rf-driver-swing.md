# RF driver: G1 swing too small in the first chain run

## 1. Design

The driver is a common-source sg13_lv device (MD) with its drain on the coil L_D and its gate fed from the 50 ohm source through Cin. Its drain current is set by VGD, and the coupling capacitor Cc carries the DRV swing onto G1.

## 2. Failed attempt

The first chain run used Cin 0.2 pF, MD 60 um at VGD 0.6 V, Cc 1 pF, L_D 150 pH and VG1 0.45 V. G1 swung only from 0.06 V to 0.76 V and the output reached 0.0 dBm. The figures below come from chain transients at tt (6 ns, ideal bias sources, 0 dBm from 50 ohm).

| Change | G1 min to max (V) | Pout (dBm) |
|---|---|---|
| first cut | 0.06 to 0.76 | -0.4 |
| L_D swept 50 pH to 300 pH | best 0.00 to 0.78 at 150 pH | 1.3 |
| Cin 1 pF, VGD 0.75 V, Cc 2 pF, L_D 50 pH | 0.24 to 0.80 | 9.0 |
| VGD 0.9 V, Cc 4 pF, VG1 0.70 V | 0.32 to 0.99 | 11.0 |

## 3. Cause

Cin of 0.2 pF in series with the 0.15 pF gate of MD halved the input swing, and MD at 0.6 V sat close to its threshold, so it carried about 4 mA. The L_D value of 150 pH did not resonate with the 0.4 pF to 1 pF that G1 presents through Cc.

## 4. Fix

Cin was raised to 1 pF, VGD to 0.9 V and Cc to 4 pF, and L_D was retuned to 50 pH. VG1 was raised to 0.70 V because the driver cannot give more than about 0.33 V of G1 amplitude before MD enters triode at the bottom of the DRV swing. A wider MD (200 um or 250 um) loads the 50 ohm source and gave less swing, so MD stays at 120 um.
