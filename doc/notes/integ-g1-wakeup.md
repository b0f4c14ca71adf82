# G1 charging and footer timing at wake-up

## 1. Design

At the PA_ON edge, VG1 and G1 start from VSS and the coupling capacitor Cc must be charged through RG1 together with the M1 gate, about 4.8 pF in all. The VG1 mirror (M14 into the M16 diode) supplies 1.5 mA at tt, and a boost branch (M40 with the switches M41 and M42) adds the same current until FOOT rises. The footer enable compares G1_COPY, a copy of G1 made by RCOPY and CCOPY from the VG1 port at ten times the RG1 resistance and a ninth of the G1 load, against the unloaded replica diode. FOOT therefore waits for the stack gate itself, and the boost stops once G1 is close to its bias.

## 2. Attempts

The first cut fed G1 from the mirror alone, with a 185 uA reference. The times below are the FOOT rise after the PA_ON edge, from ngspice transients of the analog top with the stimulus of the wakeup bench (first burst from discharged caps). Each row adds its change to the row above.

| Change | FOOT, tt (ns) | FOOT, ss_cold (ns) |
|---|---|---|
| Mirror only, CCOPY 0.51 pF, M24 at 0.8 of M39 | 7.09 | |
| CCOPY 0.41 pF, M24 at 0.75 of M39 | 6.26 | 9.82 |
| Boost branch M40 to M42 | 4.48 | 6.99 |
| Reference 360 uA (M11 40u, RREF 1.3 kohm), CCOPY back to 0.51 pF | 4.27 | 6.54 |
| FOOT inverters twice as wide | 4.26 | 6.54 |

The wakeup bench on the first cut (signoff sim signoff/ridspa.toml wakeup, with the post script run by hand on its waveform) gave 7.23 ns at tt and 11.17 ns at ss_cold, against the 10 ns row.

## 3. Cause

The output stays 10 dB or more below its final level until the footer closes, so the wake-up is the FOOT time plus about 0.2 ns. Three delays added up in the first cut. PBIAS starts at VDD and took about 2.5 ns to settle with the 185 uA reference, because the wider mirrors put about 1.2 pF (estimated) on it. The mirror then had to deliver about 3.4 pC into G1 and Cc, which takes more than 2 ns at 1.5 mA. Finally, the trip sat at 0.94 of the final VG1, where G1_COPY approaches slowly. The wider FOOT inverters gave no measurable gain and were kept.

## 4. Fix

The boost branch doubles the charging current only until FOOT rises, so the bias current in operation does not grow. The larger reference current slews PBIAS twice as fast. CCOPY was kept at 0.51 pF, so G1_COPY lags G1 and FOOT cannot rise before the stack gate is within 10% of its bias.

With M24 at 0.75 of M39 and single 2u sense devices, the DC trip was 0.922 of the unloaded VG1 at ff_hot, and twelve fixed-seed mismatch samples there (mos_ff_mismatch, seeds 1 to 12) gave 0.900 to 0.935. MSENSE, MREPLICA and M36 were therefore doubled to two 2u fingers, with M34 and M39 scaled to match, and M24 was set to 0.875 of M39. The same twelve samples then gave 0.928 to 0.953. The later trip cost 0.04 ns of wake-up at tt. The trip ratios below come from an ngspice DC sweep of ridspa_bias with VG1 forced, taking the VG1 at which FOOT crosses VDD/2 over the unloaded VG1.

| Corner | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|
| Trip ratio | 0.942 | 0.934 | 0.947 | 0.942 |

The wakeup bench (signoff sim signoff/ridspa.toml wakeup) gave the results below with the final block. The worse of the first burst from discharged caps and the burst after the gap is given.

| Corner | Wake-up (ns) | Pout of the burst (dBm) |
|---|---|---|
| tt | 4.46 | 11.32 |
| ss_hot | 6.40 | 8.51 |
| ss_cold | 6.78 | 9.62 |
| ff_hot | 3.21 | 12.14 |

Note that G1 carries the drive leaking through Cc before the footer closes, so its instantaneous value swings by about 0.1 V around the bias. The copy sees no drive and gives the cleaner measure of the bias level.
