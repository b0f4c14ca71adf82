# RF chain: Psat short at ss_hot

## 1. Design

The chain is sized at tt and checked at ss_hot with VSW at 1.235 V (1.3 V less the 0.45 dB switch drop) and VDD at 1.08 V.

## 2. Failed attempt

The first cut (C2 0.48 pF, L_F 120 pH) gave 7.9 dBm and PAE 9.6 % in the chain transient at ss_hot, against at least 9 dBm and 12 % required at every corner. The drain peak was 2.11 V and G1 swung from 0.37 V to 0.95 V. The runs below are chain transients at ss_hot (6 ns, ideal bias sources, W1 550 um, W2 350 um unless noted).

| Change | Pout (dBm) | PAE (%) |
|---|---|---|
| first cut (C2 0.48 pF, L_F 120 pH) | 7.9 | 9.6 |
| VG1 0.80 V | 8.1 | 8.5 |
| VGD 1.00 V | 8.1 | 9.0 |
| W1 750 um, W2 480 um, C2 660 fF | 5.8 | 3.7 |
| same with L_D 40 pH | 6.5 | 4.9 |
| C2 0.80 pF | 8.6 | 11.9 |
| C2 1.0 pF | 8.7 | 12.5 |
| C2 0.96 pF, L_F 100 pH | 9.8 | 17.2 |
| C2 0.96 pF, L_F 110 pH (as drawn now) | 9.3 | 15.2 |

## 3. Cause

A small C2 lets G2 follow the drain down in the on phase, so M2 conducts with under 0.95 V of gate drive at ss_hot and the stack loses more than the driver can make up. The G1 swing is limited by the driver, which gets 1 mW from an unmatched 50 ohm source and runs out of headroom on 1.08 V. Wider devices add gate load faster than they cut Ron, so G1 swings less and the output drops. A square G1 drive from 0.27 V to 1.34 V gave 9.6 dBm at ss_hot with the first-cut stack, so the stack itself is not the limit.

## 4. Fix

C2 was raised to the 0.96 pF that make size printed and L_F lowered to 110 pH. Psat at ss_hot is now 9.3 dBm with PAE 15.2 %, which meets the 9 dBm and 12 % rows but not the 10 dBm budget. L_F of 100 pH gives 9.8 dBm but moves the split at ff_hot to 1.08. The next steps are a driver that reaches a larger G1 swing at 1.08 V and VG1 and VGD that track the corner through the mirror.
