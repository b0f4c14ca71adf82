# Sizing model against the chain transient

## 1. Design

make size finds the periodic steady state of the stack in the time domain. The nodes MID, D, G2, DRV and G1 share one capacitance matrix, and both devices take their drain current from a table of sg13_lv current against gate and drain bias. G2 floats on C2 and the M2 gate capacitance around VG2 (0.95 of VSW) through its 300 ohm feed, so the split comes out of the width ratio, the isolated well, Cgd of M2 and C2 together. M1 is driven by G1, which is a node of its own behind Cc. The driver is a Norton current source into L_D, because it is current limited.

At tt the load current is swept in magnitude and phase, and every geometry keeps the three best load phases that give 50 ohm through L0 and C0. For each of them C2 is swept from 0.5 to 6 times the M2 gate capacitance at ff_hot (1.5 V, cap bcs), and the value that gives a split of 1.00 is interpolated. A geometry whose split never crosses 1.00 in that range is dropped. The chosen L0 and C2 are then solved as a fixed network at tt, ff_hot and ss_hot (VSW 1.237 V after the 0.45 dB switch drop). The best tt PAE among points that meet the stress and Psat constraints is printed. The whole run takes about 35 s of CPU.

## 2. Fitted quantities

The sizing reads the quantities below from the generated fit file. Every one comes from a short ngspice run of a 100 um sg13_lv device, or of the driver devices, at each corner.

| Quantity | Fit run |
|---|---|
| Drain current against Vgs 0 to 2.2 V and Vds 0 to 4.6 V | DC sweep of one device |
| Cout, Cin, and Cgd off and on, per um | AC runs at the carrier |
| k of Pin = k f0 Cin Von^2 | sine-driven gate through the finger gate resistance |
| Well and n-well capacitance per um of W2 | isolbox at the carrier |
| Driver fundamental current | driver devices at 0 dBm with the drain held at VDD |

Reverse conduction uses the same table with drain and source swapped. The triode Ron table is still fitted and printed as a summary figure, but the sizing no longer uses it.

## 3. Comparison with the chain transient

The chain transient contains the driver leaf, the stack leaf with W1, W2 and C2 set as parameters (isolbox scaled with W2), and the coils of Q 15. Bias comes from ideal sources (VG1 0.70 V, VGD 0.90 V, VG2 0.95 VSW), the input is 0 dBm from 50 ohm and the run is 6 ns long with the fundamental taken over the last 20 periods. The geometries of the runs are listed in the following table.

| Run | W1 / W2 (um) | L_F / L0 (pH) | C2 (fF) |
|---|---|---|---|
| A | 550 / 350 | 110 / 150 | 960 |
| B | 350 / 350 | 80 / 27 | 963 |
| E | 400 / 400 | 150 / 100 | 500 |
| P | 500 / 400 | 90 / 25 | 3073 |
| Q | 600 / 600 | 60 / 41 | 4610 |
| R | 500 / 400 | 90 / 186 | 1400 |
| S | 600 / 600 | 60 / 140 | 4451 |

Run S is the point that make size STACK=2 F0=24.125e9 prints, and run R is the point that the first version of the model printed (section 4). The table below gives the model value first and the chain transient second. PDC is the PA supply alone.

| Run | Corner | Pout (dBm) | PDC (mW) | Split | Drain peak (V) | Vdg1 (V) |
|---|---|---|---|---|---|---|
| A | tt | 11.44 / 11.71 | 41.8 / 39.6 | 1.11 / 1.12 | 2.65 / 2.78 | 0.83 / 0.91 |
| A | ff_hot | 12.23 / 12.46 | 59.6 / 58.9 | 0.99 / 1.05 | 2.90 / 3.05 | 1.02 / 1.03 |
| B | tt | 11.31 / 11.07 | 36.7 / 41.0 | 1.33 / 1.39 | 2.57 / 2.66 | 0.93 / 0.99 |
| B | ff_hot | 12.42 / 12.38 | 48.2 / 54.1 | 1.10 / 1.15 | 2.83 / 2.99 | 1.23 / 1.24 |
| E | tt | 8.68 / 9.23 | 39.7 / 36.7 | 0.78 / 0.73 | 2.27 / 2.35 | 0.74 / 0.85 |
| E | ff_hot | 10.34 / 10.79 | 57.2 / 53.3 | 0.68 / 0.65 | 2.56 / 2.65 | 1.04 / 1.12 |
| P | tt | 12.07 / 12.29 | 46.0 / 42.8 | 1.01 / 0.95 | 2.64 / 2.77 | 0.88 / 0.97 |
| P | ff_hot | 12.89 / 13.09 | 63.6 / 60.9 | 0.93 / 0.91 | 2.89 / 3.04 | 1.08 / 1.13 |
| P | ss_hot | 9.43 / 9.76 | 27.9 / 27.1 | 1.11 / 1.04 | 2.14 / 2.24 | 0.51 / 0.84 |
| Q | tt | 11.54 / 12.07 | 49.7 / 47.4 | 0.98 / 0.88 | 2.56 / 2.75 | 0.73 / 0.95 |
| Q | ff_hot | 12.38 / 12.95 | 76.0 / 73.0 | 1.00 / 0.92 | 2.79 / 3.02 | 0.85 / 1.05 |
| Q | ss_hot | 9.47 / 9.84 | 31.7 / 30.6 | 1.04 / 0.95 | 2.16 / 2.27 | 0.48 / 0.74 |
| R | tt | 11.77 / 12.11 | 39.5 / 38.7 | 1.11 / 1.10 | 2.75 / 2.95 | 1.05 / 1.13 |
| R | ff_hot | 12.58 / 12.87 | 54.5 / 53.5 | 0.96 / 0.96 | 3.02 / 3.24 | 1.26 / 1.31 |
| R | ss_hot | 9.60 / 9.97 | 24.4 / 24.9 | 1.25 / 1.25 | 2.28 / 2.42 | 0.67 / 0.99 |
| S | tt | 11.67 / 12.07 | 46.6 / 45.7 | 1.00 / 0.93 | 2.66 / 2.87 | 0.82 / 1.00 |
| S | ff_hot | 12.36 / 12.85 | 71.7 / 70.2 | 1.00 / 0.95 | 2.87 / 3.12 | 0.92 / 1.10 |
| S | ss_hot | 9.88 / 10.13 | 29.7 / 29.8 | 1.08 / 1.00 | 2.26 / 2.39 | 0.58 / 0.80 |

Over these runs the model gives Pout between 0.57 dB low and 0.25 dB high, PDC within 11 % and the split within 0.10. In the chain transient of run S the PAE with the driver included is 20.3 % at tt, 16.8 % at ff_hot and 18.1 % at ss_hot. The largest voltage across any two terminals of either device at ff_hot is 1.61 V (Vds of M1).

## 4. Failed attempts

The earlier sizing treated the stack as one switch of triode Ron with a lumped drain capacitance, and clipped MID at G2 less a fixed follower offset. It printed W1 350 um, W2 350 um, L_F 80 pH and C2 963 fF with 83.8 mW of PDC, against 40 mW and a split of 1.40 in the chain transient at tt. A sine-driven M1 spends most of the period in saturation, where the triode Ron gives far too much current, and MID is set by the capacitive divider of the well and the M1 drain as much as by G2. Both were fixed by the tabulated drain current and the separate MID, D and G2 nodes.

The first version of the new model took the drain junction as Cout less the mean of Cgd off and on. Cgd on (0.77 fF/um at tt) exceeds Cout (0.55 fF/um), so the M1 drain junction came out near zero and MID hung almost entirely on G1. G1 then swung 1.3 V instead of 0.7 V and the split at tt came out 0.10 to 0.15 high whenever C2 was large. The junction is now Cout less Cgd off, because both are measured with the gate off.

Two driver models were tried and dropped. A Norton source with the output admittance fitted at a 0.4 V drain swing (66 ohm and 115 fF at tt) cut the G1 swing below the transient and put Pout 0.5 dB to 0.7 dB low. The driver device itself, taken from the current table with the gate sine of the drain-held fit, put Pout up to 1.1 dB high at ss_hot. The plain Norton source agrees best and was kept.

## 5. Known disagreement

The model puts the split 0.05 to 0.10 above the transient when W2 equals W1 and C2 is several times the M2 gate capacitance (runs Q and S). The printed point S therefore splits 0.95 at ff_hot in the transient, on the lower edge of the 0.95 to 1.05 window, and the C2 of 4.45 pF is close to the value above which the split no longer rises. A chain transient at ff_hot is needed before any printed point is drawn.

The model puts the drain peak 0.1 V to 0.25 V low and Vdg1 up to 0.3 V low at ss_hot. Both are far from their limits of 4.5 V and 2.3 V.

The printed PAE is 1 - Ploss/PDC - Pin/PDC from the device, coil and L0 losses. Drive power that reaches MID through Cgd of M1 is not counted, so the printed PAE is below Pout/PDC.

No geometry in the grid reaches 10 dBm at ss_hot in the model, although the transient of run S reaches 10.13 dBm because the model reads Pout 0.26 dB low there. The default PSAT_MIN_DBM is therefore 9.5 dBm, which keeps 0.5 dB above the 9 dBm limit of the specification but is below the 10 dBm budget in the RIDSPA architecture, section 5 (Budgets).
