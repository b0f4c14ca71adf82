# RF chain: input match, pre-driver and driver

## 1. Design

The 0 dBm drive reaches the pre-driver gate through an L-section (L_IN 0.6 nH in series, C_IN 25 fF in shunt) and a 0.3 pF DC block. RGP (300 ohm to VGP) sets the matched gate swing at about 0.6 V peak and damps the input. The pre-driver MP (30 um) has its own coil L_P (250 pH, damped by RLP 200 ohm) and drives the MD gate through Cp (1 pF) and RGM (4 ohm). MD (120 um at VGD) drives L_D (55 pH) and G1 through Cc (3 pF), so DRV swings about 1.35 times wider than G1 and MD needs less current than with the 4 pF of the first circuit. Both stages have a footer on FOOT and a gate clamp while off. VGP takes VGD until the bias block has its own mirror.

M1 now switches. In a psat copy at tt with G2 held at 1.55 V, G1 swung 0.21 to 1.07 V (first circuit 0.30 to 1.02 V) and MID fell to 0.08 V in the on phase. On the final cells (psat copy at tt, last nanosecond) G1 swings 0.06 to 1.21 V and MID falls to 0.05 V in the on phase, with D at 0.12 to 2.81 V.

## 2. Results

The psat bench (signoff sim psat) gave the figures below on the final cells.

| Corner | Pout (dBm) | PAE (%) | PDC (mW) | VDD share (mW) | Split |
|---|---|---|---|---|---|
| tt | 12.30 | 20.3 | 78.9 | 34.3 | 1.46 |
| ss_hot | 9.99 | 17.9 | 50.1 | 19.5 | 1.66 |
| ss_cold | 10.83 | 20.5 | 54.2 | 21.1 | 1.93 |
| ff_hot | 13.11 | 18.1 | 107.8 | 50.6 | 1.21 |

The VDD share holds the pre-driver, the driver and the bias block. It is above the 15 to 25 mW driver budget at tt, and PAE at tt stays below the 22 % aim. MD runs near class A at VGD 0.9 V. Lower VGD (class AB) gave less G1 swing, because the pre-driver cannot swing the MD gate far enough below its bias (section 3).

## 3. Attempts

The rows below are copies of the psat deck at ss_hot with G2 held at 1.45 V and no damping unless named.

| Change | Pout ss_hot (dBm) | G1 min to max (V) |
|---|---|---|
| pre-driver 30 um, L_P 180 pH, RGM 16 ohm | 9.23 | 0.38 to 0.90 |
| L_P 250 pH | 10.06 | 0.30 to 0.95 |
| RGM 2 ohm | 10.94 | 0.15 to 1.05 |
| MD 200 um | 7.91 to 9.34 | 0.37 to 0.92 |
| MD 160 to 320 um, pre-driver 40 to 60 um, L_P 120 to 180 pH, VGD 0.83 or 0.71 V, with damping | 0.95 to 7.73 | at best 0.42 to 0.86 |
| VGD 0.69 or 0.60 V (class AB), MD 150 um, Cc 2 to 2.5 pF, L_D 55 to 75 pH | 2.35 to 6.19 | at best 0.16 to 0.83 |
| Cc 3 pF, L_D 55 pH (kept) | 10.96 | 0.15 to 1.05 |

A wider MD adds gate load faster than the pre-driver can swing it, and a wider pre-driver gate no longer fits the L-section (a series L with a shunt C can step 50 ohm up only into less than about 66 fF at f0).

## 4. Wake-up

The first build with this chain gave 11.83 ns at ss_cold and 11.59 ns at ss_hot on the wakeup bench, over the 10 ns row. The output sat 10 dB or more below its final level until FOOT rose (about 6.5 ns at ss_cold, as before), and then took 4 ns more, because the gate clamps hold GD and GP at VSS while off and the VGD mirror had to recharge Cp and the input DC block (2 pF in all) through RGD. The table lists the copies of the wakeup deck that were run at ss_cold.

| Change | Wake-up ss_cold (ns) | Psat ss_hot (dBm) |
|---|---|---|
| first build (2 pF from VG1 to VSS in the stack, DC block 1 pF, RGD 700 ohm) | 11.83 | 9.89 |
| without the VG1 capacitor | 10.92 | not run |
| VGD mirror doubled, DC block 0.3 pF | 9.76 | not run |
| same without the VG1 capacitor | 8.81 | not run |
| and RGD 400 ohm | 8.52 | not run |
| VGD mirror tripled (M18, M19, M20), DC block 0.3 pF, RGD 400 ohm, no VG1 capacitor | 8.35 | 9.79 |
| same with DC block 1 pF | 8.73 | 9.82 |
| tripled mirror, C_IN 25 fF (kept) | 8.27 (bench) | 9.99 (bench) |

The VG1 capacitor had been added when a copy with VG1 at 0.57 V showed the chain stop for about 2 ns at a time (FOOT dropping out with the carrier on G1). At the kept VG1 level of 0.68 V, 10 ns psat copies without it settle at every corner with no drop-out. The tripled VGD branch draws about 1.6 mA more (about 1.9 mW at tt), which the bias power budget of 1 mW does not cover.
