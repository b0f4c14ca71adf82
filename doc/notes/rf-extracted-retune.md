# RF chain: retune on the extracted core

## 1. Design

The chain runs with the drawn stack and switch from their extraction (build/layout/*.extracted.spice). Three values changed against the schematic cut of "RF chain: input match, pre-driver and driver":

| Part | Was | Now | Reason |
|---|---|---|---|
| L_D | 55 pH | 45 pH | the extracted G1 load (99 fF to VSS, 25 fF to MID) tuned the interstage below the carrier |
| MP | 30 um | 36 um | more MD gate swing, 0.1 dB at ss_hot |
| C2 | 1.5 pF (31.62 um) | 2.25 pF (38.73 um) | holds G2 against the extracted 45 fF from MID and 24 fF from D, 0.2 dB at ss_hot |

The layout names the gate nets G1 and G2 with labels, so the extraction keeps the node names that the stress bench probes. Without them the extraction called the gates a_51_0_ and a_5151_1248_, and the stress bench stopped with "no such vector xdut.xstk.g1" at -40 C.

## 2. Results

The psat and stability benches (signoff sim, extracted core) gave the figures below.

| Corner | Pout (dBm) | PAE (%) | PDC (mW) | VDD share (mW) | Split | mu_min |
|---|---|---|---|---|---|---|
| tt | 12.28 | 19.95 | 79.8 | 37.1 | 1.311 | 0.362 at 22.5 GHz |
| ss_hot | 10.05 | 18.60 | 49.1 | 21.0 | 1.432 | 0.403 at 23 GHz |
| ss_cold | 10.97 | 21.34 | 54.0 | 23.7 | 1.657 | 0.452 at 23.5 GHz |
| ff_hot | 13.04 | 17.51 | 109.2 | 53.0 | 1.111 | 0.312 at 22 GHz |

The stress bench (signoff sim stress, ff_hot, extracted core) gave the figures below. The worst pair in the burst is Vds of M2 and in the gap Vds of M1.

| Figure | -40 C | 85 C |
|---|---|---|
| Worst terminal-pair peak | 1.794 V | 1.664 V |
| Largest DC across a thin-oxide pair in the gap | 1.166 V | 1.285 V |
| Split | 1.178 | 1.110 |

The offstate bench and the wakeup bench at tt, ss_hot and ff_hot were not run on these cells.

## 3. Failed attempts

On the extracted core with the schematic values the psat bench gave 8.99 dBm at ss_hot, below the 9 dBm limit, and 11.85 dBm at tt. The rows below are copies of the psat and stability decks on the extracted core. Each row changes the named values from the schematic cut, and Psat is the ss_hot figure unless named.

| Change | Psat ss_hot (dBm) | Psat tt (dBm) | mu_min tt / ff_hot |
|---|---|---|---|
| none | 8.99 | 11.85 | 0.472 / 0.303 |
| L_D 40 / 43 / 45 / 47 / 50 / 60 pH | 9.47 / 9.67 / 9.71 / 9.69 / 9.53 / 8.32 | 12.02 / 12.09 / 12.10 / 12.09 / 12.03 / 11.60 | 0.431 / 0.342 at 45 pH |
| L_D 45 pH, L_F 70 / 75 / 85 / 90 pH | 9.06 / 9.64 / 9.46 / 8.98 | 11.87 / 12.07 / 12.03 / 11.90 | not run |
| L_D 45 pH, L_OUT 100 to 200 pH | 9.62 to 9.72 | not run | not run |
| L_D 45 pH, L_IN 500 to 700 pH | 9.66 to 9.72 | not run | not run |
| L_D 45 pH, L_P 150 / 175 / 200 / 225 / 275 pH | 9.69 / 9.91 / 9.95 / 9.86 / 9.54 | 12.22 at 200 pH | 0.057 / -0.040 at 200 pH |
| L_D 45 pH, L_P 200 pH, Cc 2.5 / 3.5 / 4 pF | 9.91 / 9.94 / 9.90 | not run | not run |
| L_D 45 pH, L_P 200 pH, C0 0.8 / 1.3 pF | 9.93 / 9.96 | not run | not run |
| L_D 45 pH, L_P 200 pH, MD 100 / 140 um | 9.79 / 9.90 | not run | not run |
| L_D 45 pH, C2 2.25 pF, MP 36 um, RV2TOP 50 ohm | 10.09 | 12.30 | 0.357 / 0.306 |

L_P of 200 pH met the Psat margin, but it moved the pre-driver tank toward the output instability and took mu to -0.04 at ff_hot, so it was not kept. RV2TOP of 50 ohm added 0.04 dB and raised VG2 to 0.99 of VSW, which would eat into the 1.32 V gap rule for Vds of M1, so it was not kept either.

## 4. Cause

The extracted G1 load is about 125 fF above the schematic's 20 fF. Behind Cc it pulls the L_D tank below the carrier, and the G1 swing falls. A larger C2 holds G2 steadier against the 70 fF that the drawing couples onto it from MID and D.

## 5. Wake-up

A copy of the wakeup deck at ss_cold with the cells of section 1 (run directly in ngspice, 1230 s of CPU) gave 8.73 ns for the first burst and 8.44 ns for the second, both settled, against the 8.5 ns margin wanted before sign-off. The 10 ns limit holds. The larger C2 charges through RV2TOP and RG2 (about 0.9 ns against 0.6 ns with 1.5 pF), so G2 reaches its level later after a long gap. The next step is RG2 at 200 ohm (rg2_l in the core script), which brings the time constant back to about 0.7 ns while RG2 stays 70 times the C2 reactance. It was not run. The other corners were not run on the wakeup bench.

## 6. Stability and split on the extracted core

The extracted loads moved the output instability from 20.5 GHz to 22 to 23.5 GHz. Three more attempts were made for each row, on copies of the stability and psat decks with the cells of section 1.

| Attempt | Change | mu_min tt / ff_hot / ss_hot | Psat ss_hot (dBm) |
|---|---|---|---|
| stability 1 | L_D 40 pH, Cc 2.5 pF (interstage tank moved up) | 0.259 / 0.265 / 0.335 at 24 GHz | 9.70 |
| stability 2 | L_OUT 200 pH, C0 0.8 pF (output network moved) | 0.378 / 0.331 / not run | 10.03 |
| stability 3 | L_D 50 pH, Cc 4 pF (interstage tank moved down) | 0.408 / 0.278 / not run | 9.73 |

None of the three moves the output conductance at D past zero. They shift the frequency of mu_min with the interstage tank and leave its depth, which agrees with the cause given in "Chain stability: driver gate damping and the interstage tank".

| Attempt | Change | Split tt | Psat tt (dBm) | Psat ss_hot (dBm) |
|---|---|---|---|---|
| split 1 | L_F 90 pH | 1.129 | 12.04 | 9.23 |
| split 2 | L_F 90 pH, C2 3 pF | 1.119 | 12.06 | 9.22 |
| split 3 | L_F 95 pH, C2 3 pF | 1.064 | 11.88 | 8.61 |

A higher L_F brings MID up and meets the split at 95 pH, but Psat at ss_hot then falls below the 9 dBm limit, and the 9.8 dBm margin is lost already at 90 pH. The larger C2 that the extraction allows does not pay for the feed coil. Both rows stay missed.
