# Chain stability: driver gate damping and the interstage tank

## 1. Design

The enabled chain must hold an Edwards-Sinsky mu of at least 1 from 1 to 60 GHz, with no drive and 50 ohm at RFIN and RFOUT, at every corner. mu falls below 1 wherever abs(S11) or abs(S22) exceeds 1. Near 21 GHz the small-signal gain abs(S21) is about 12, so both must also stay clearly below 1 there.

The driver now carries RGM, a 16 ohm rppd (w 30u, l 1.6u) in series between GD (the Cin and RGD node) and the MD gate (GM). The feed coil L_F is 90 pH instead of 110 pH, and the VG2 divider sets VG2 at 0.98 of VSW instead of 0.95 (RV2TOP 100 ohm, RV2BOT unchanged). These three changes remove the input instability and lift Psat at ss_hot. The output instability is not removed (section 4).

## 2. Driver input

Before the change the stability bench gave the mu_min values below, each at the lower edge of a band where abs(S11) exceeds 1.

| Corner | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|
| mu_min | -1.112 at 14 GHz | -1.010 at 16 GHz | -1.068 at 15 GHz | -1.130 at 14 GHz |
| Largest abs(S11) | 1.29 at 21 GHz | 1.14 at 21 GHz | 1.18 at 21 GHz | 1.34 at 20.5 GHz |
| Largest abs(S22) | 2.24 at 21.5 GHz | 2.25 at 22 GHz | 2.17 at 22 GHz | 1.94 at 21.5 GHz |

The chain was split at DRV in a copy of the stability deck (four ports, DRV and the Cc input each on a 50 ohm port, tt). With 50 ohm on DRV the driver alone had abs(S11) above 1 from about 16 to 59 GHz, while the stack alone had abs(S22) of at most 0.94 over the band. Below the interstage resonance L_D makes the DRV load inductive, and the Cgd of MD turns that into a negative input resistance. With Cin replaced by an ideal 1 pF and the gate feed opened, the series resistance at the MD gate was -4.5 ohm at 1 GHz, -9.2 ohm at 15 GHz and -12.4 ohm at 19 GHz (tt). RGD and its mirror hide it below about 13 GHz.

A series gate resistor outweighs this negative resistance and costs less Psat than a shunt resistor at GD with the same damping. The table lists ideal series resistors in copies of the stability deck, before L_F and VG2 were changed.

| Gate resistor | Largest abs(S11), tt | Largest abs(S11), ff_hot |
|---|---|---|
| 8 ohm | 1.075 at 20.5 GHz | 1.106 at 20.5 GHz |
| 12 ohm | 0.981 at 20.5 GHz | 1.013 at 20 GHz |
| 15 ohm | 0.927 at 1 GHz | 0.948 at 20 GHz |

RGM was drawn at 16 ohm (tt), so it stays above 14.5 ohm at the low-resistance rppd corner. It costs about 0.5 dB of Psat at ss_hot. L_F of 90 pH and VG2 at 0.98 of VSW recover it. A higher VG2 gives M2 more on-phase gate drive and moves the split toward 1.

## 3. Results

The figures below come from the stability and psat benches at each corner with the drawn cells.

| Corner | mu_min | Psat (dBm) | PAE (%) | PDC (mW) |
|---|---|---|---|---|
| tt | 0.385 at 22 GHz | 11.63 | 20.2 | 67.0 |
| ss_hot | 0.441 at 23 GHz | 9.35 | 18.0 | 42.2 |
| ss_cold | 0.500 at 23 GHz | 10.12 | 21.0 | 44.2 |
| ff_hot | 0.305 at 21.5 GHz | 12.30 | 16.7 | 95.9 |

abs(S11) now stays at or below 0.934 from 1 to 60 GHz at every corner. The stress and wakeup benches gave the figures below. The earlier cells were run at -40 C only, from a copy of the same stress deck. The wake-up was recorded as 6.78 ns at ss_cold before RGM, in the note on G1 charging and footer timing at wake-up.

| Figure | Earlier cells | Drawn cells |
|---|---|---|
| Worst terminal-pair peak, ff_hot, -40 C | 1.628 V (M2 drain to source) | 1.743 V (M2 drain to source) |
| Split, ff_hot, -40 C | 1.067 | 1.235 |
| Worst terminal-pair peak, ff_hot, 85 C | not run | 1.585 V |
| Split, ff_hot, 85 C | not run | 1.135 |
| Wake-up, ss_cold | not run | 6.82 ns |

Note that the lower L_F moves the split further above the 0.95 to 1.05 that the sizing budget asks for. With L_F at 90 pH and VG2 at 0.95 of VSW the split at -40 C was 1.325, and the higher VG2 brings it back to 1.235. With L_F at 100 or 110 pH, RGM and VG2 at 0.98 of VSW, Psat at ss_hot was only 8.86 dBm or 7.86 dBm.

## 4. Open item: stack output

mu stays below 1 at every corner because abs(S22) peaks at 1.33 to 1.73 between 22 and 23.5 GHz. De-embedding L0 and C0 from the output impedance in a copy of the stability deck (ideal 15 ohm gate resistor, L_F 110 pH) leaves a conductance at D of down to -6.7 mS at tt and -6.8 mS at ss_hot, near 21 to 22 GHz. The stack sees that only with the driver behind it, where L_D and the G1 load through Cc form a tank with little loss near 22 GHz. On the stack side the real part of the input impedance at the Cc input falls to about 0 there. M1 drives MID, which looks inductive through M2 onto L_F, and the Cgd of M1 feeds that back into the tank.

The same tank sets the G1 swing at the carrier, so every damping element that reaches it costs Psat. Section IV of "High-Power High-Efficiency Class-E-Like Stacked mmWave PAs in SOI and Bulk CMOS: Theory and Implementation" (IEEE Trans. MTT, Aug. 2014) puts the oscillation risk of a stacked stage on stray inductance at the top-gate capacitor, and that is not the mechanism here. A series resistor between C2 and G2 of 1 to 10 ohm made abs(S22) larger. The rows below were run on copies of the stability and psat decks. Rows marked "final" are on the drawn cells. The other rows have an ideal 15 ohm gate resistor in place of RGM, L_F 90 pH and VG2 at 0.95 of VSW, and mu_min is the tt value.

| Change | mu_min | Psat at ss_hot (dBm) |
|---|---|---|
| none | 0.359 | 9.19 |
| Cc 8 pF | 0.428 | 9.20 |
| Cc 8 pF, C2 0.7 pF | 0.551 | 8.33 |
| Cc 8 pF, VG2 lowered by 0.1 V / 0.3 V | 0.489 / 0.667 | 8.08 / 4.46 |
| Cc 8 pF, 100 ohm and 2 pF from MID to VSS | 0.485 | 8.88 |
| Cc 8 pF, 300 ohm and 2 pF from D to VSS | 0.570 | 8.37 |
| 1, 3 or 6 ohm between C2 and G2 | 0.317, 0.250, 0.166 | not run |
| L_F 70 pH | 0.797 | 6.37 |
| L_D 55 pH | 0.494 | not run |
| final, 1 ohm between Cc and G1 | 0.701 (ss_hot) | 8.09 |
| final, 2 ohm between Cc and G1 | 0.895 (ss_hot) | 6.59 |
| final, 3 ohm between Cc and G1 | 1.016 (ff_hot) | 5.08 |

With 3 ohm between Cc and G1 every corner reaches mu of at least 1.016, but Psat at ss_hot falls by 4.3 dB. A series coil of 200 or 300 pH at RFIN gave back only 0.7 dB of that. Lowering VG1 by 0.1 V (with a 10 ohm gate resistor) cost 2.3 dB at ss_hot.

More driver current did not make up the loss. With 2 ohm between Cc and G1 and VG2 still at 0.95 of VSW, VGD raised by 0.1 V or 0.2 V gave 6.90 and 7.16 dBm at ss_hot, and MD at 200u gave 5.84 dBm.

None of the damping tried on the present interstage gave both unconditional stability at no drive and 9 dBm at ss_hot. A lower-Q interstage behind a stronger driver stage, or damping that is switched off once drive is present, would change the architecture and needs its own review.
