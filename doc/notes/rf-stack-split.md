# RF stack: split off with the sizes from make size

## 1. Design

The stack splits the drain swing between M1 and M2 by holding G2 on C2, so MID rises only to about G2 minus the follower offset of M2. The isolated well of M2 adds about 0.95 fF per um of W2 between MID and D.

## 2. Failed attempt

make size STACK=2 F0=24.125e9 printed W1 350 um, W2 350 um, L_F 80 pH, C2 963 fF and L0 27 pH. The chain transient at tt with these values gave 11.1 dBm and PAE 16.0 %, but MID peaked at 1.11 V for a drain peak of 2.67 V, a split of 1.40. The runs below are chain transients at tt with the real driver (6 ns, ideal bias sources).

| W1 / W2 (um) | L_F / L0 (pH) | C2 (fF) | Pout (dBm) | PAE (%) | Split |
|---|---|---|---|---|---|
| 350 / 350 | 80 / 27 | 960 | 11.1 | 16.0 | 1.40 |
| 350 / 350 | 80 / 27 | 400 | 9.2 | 9.3 | 1.25 |
| 350 / 350 | 80 / 27 | 250 | 8.1 | 6.4 | 1.16 |
| 550 / 350 | 120 / 250 | 480 | 10.6 | 15.6 | 1.06 |
| 550 / 350 | 120 / 150 | 480 | 11.0 | 16.4 | 1.03 |
| 550 / 350 | 110 / 150 | 960 | 11.9 | 20.7 | 1.12 |

## 3. Cause

The sizing model treats MID as clipped by G2 with a fixed follower offset, and it puts MID and D on one lumped drain capacitance. In the transient, the split follows L_F and the width ratio more strongly than C2, and a smaller C2 lowers the on-phase gate drive of M2, so power drops faster than the split improves. The model also overstates the overlap loss of a sine-driven M1 (83.8 mW of PDC predicted against 40 mW simulated).

## 4. Fix

The bottom device was widened to 550 um with W2 kept at 350 um, which the sizing grid allows as a tapered stack. C2 stays at the 963 fF that make size printed (drawn as 0.96 pF). L_F and L0 were set in the chain transient, and the schematic notes each value that differs from make size. With C2 at 0.48 pF the split at ff_hot was 0.93 and Psat at ss_hot only 7.9 dBm, because G2 fell too far in the on phase. The split at ff_hot (1.5 V, cap bcs), the corner where the budget applies, is now 1.03. It is 1.12 at tt and 1.25 at ss_hot, where the drain peak is lower and no device is near its limit.
