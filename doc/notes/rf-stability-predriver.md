# RF chain: stability with the pre-driver

## 1. Design

The enabled chain must hold mu of at least 1 from 1 to 60 GHz with 50 ohm at both ports and no drive. The pre-driver tank carries RLP (200 ohm across L_P) and the MD gate carries RGM (4 ohm), so the MD gate sees a resistive source and abs(S11) stays at or below 0.97 over the band at every corner. No resistor sits in series with C2. The output side is not stable yet: abs(S22) exceeds 1 between 20.5 and 22.5 GHz at every corner.

## 2. Results

The stability bench (signoff sim stability) gave the figures below on the final cells.

| Corner | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|
| mu_min | 0.564 at 21 GHz | 0.642 at 22 GHz | 0.711 at 21.5 GHz | 0.444 at 21 GHz |

Two transients in copies of the psat deck on the final cells show no growth at 50 ohm. With EN high and no drive, a 10 mA, 20 ps current pulse into G2 at 1 ns left 65 to 70 mV peak to peak at RFOUT, which fell below 1 uV within 4 ns and kept falling (tt and ff_hot). During a settled full-drive burst, pulses of 20 mA for 20 ps into G2 at 3 ns and into MID at 3.5 ns left a difference from the unkicked run of 0.58 to 0.68 V peak to peak at RFOUT, which fell below 0.01 V, the resolution of the comparison, within 3.5 ns at tt, ss_hot, ss_cold and ff_hot. mu below 1 still means that some passive load at RFOUT makes the chain oscillate.

## 3. Attempts

The rows above the final cells are copies of the stability deck at tt (VG2 held at 1.55 V unless named) and of the psat deck at ss_hot (1.45 V), with the package feed, the input match and the pre-driver. The rows on the final cells keep VG2 at 0.98 of VSW.

| Change | mu_min, tt | Psat ss_hot (dBm) |
|---|---|---|
| none (RGM 2 ohm) | -0.35 at 20.5 GHz | 10.9 |
| RGM 16 ohm | 0.74 | 9.2 (RGM 16 ohm, L_P 180 pH) |
| 2 or 5 ohm in series with C2 | -0.70, -0.65 | not run |
| 10 or 5 ohm with 2 pF from G2 to VSS | -0.72, -0.73 | not run |
| 100 ohm with 1 pF from D to VSS | -0.74 | not run |
| 25 ohm across L_D | 0.81 to 0.87 | 9.1 |
| 1.5 ohm between Cc and G1, 25 ohm across L_D | 1.02 | 7.3 |
| 3 ohm between Cc and G1 | 0.71 | 8.9 |
| neutralising coil 200 to 380 pH from G1 to MID | -0.89 to 0.52 | 9.7 to 11.1 |
| VG1 0.43 V (M16 250u), VGD 0.6 to 0.7 V | 1.02 | 4.4 to 4.7 |
| VG1 0.48 V (M16 130u), 200 ohm across L_D | 1.00 | 7.0 |
| 200 ohm across L_P, RGM 4 ohm, VG2 0.97 VSW, VG1 0.68 V (M16 26u) | 0.63 | 9.8 |
| same, VG1 0.52 V (M16 90u) | 0.94 | 8.5 |
| same, VG1 0.48 V (M16 120u) | 1.00 | not run |
| final cells, L_F 70 pH | 0.79 (tt), 0.72 (ff_hot) | 8.88, PAE 11.8 % |
| final cells, L_F 70 pH, RGM 8 ohm | 0.89 (tt), 0.87 (ff_hot) | 8.40 |
| final cells, L_F 70 pH, L0 100 pH, RGM 8 ohm | 0.84 (ff_hot) | 9.29 with RGM 4 ohm |
| final cells, L_F 70 pH, L0 50 pH | 0.64 (ff_hot) | 9.61 |
| final cells, L_F 75 pH, RGM 8 ohm | 0.79 (ff_hot) | 9.26 |
| final cells, RGM 8 ohm | 0.73 (tt) | not run |
| final cells, 30 ohm RG1 instead of 200 ohm | 0.69 (tt) | not run |

A random search of 13 steps over the driver, stack and damping values found no point with both mu of at least 1 and 9 dBm at ss_hot.

## 4. Cause

With 50 ohm at DRV the stack alone has abs(S11) of 1.025 at 25.5 GHz (tt), so M1 shows a slightly negative input resistance through Cgd1 with MID loaded by the source of M2. Behind the L_D tank this becomes the output instability near 21 GHz. Series resistance at G2 makes the M2 source look more inductive, so it lowers mu. Loss at G1 works, but G1 carries about 20 mVA of reactive power at the carrier, so every damping element there costs the output stage directly. Lowering VG1 removes the quiescent gain that feeds the loop but also the M1 drive, about 0.6 dB of Psat at ss_hot for every 0.1 of mu.

## 5. Open item

The stability row stays missed in this cut, with best figures of 0.44 (ff_hot) to 0.71 (ss_cold). The next steps are a G1 drive that needs less reactive power (a smaller M1 with M2 above VSW, which needs the top-gate bias of "Top-gate bias: drain rectifier dropped, VG2 from VSW") or damping that is switched off once drive is present, and either changes the plan.
