# Stack split: C2 with the feed coil at 90 pH

## 1. Design

C2 holds G2 near VG2 at the carrier, so M2 takes the part of the drain swing above MID. Its size sets how much of the swing M2 carries and how much gate drive M2 keeps in the on phase. The split is the peak of V(D) - V(MID) over the peak of V(MID) in the last 5 ns before the enable falls. The sizing budget in section 5 of the RIDSPA Architecture asks for a split of 0.95 to 1.05 at ff_hot, at -40 C and at 85 C, while Psat at ss_hot stays at 9 dBm or more and every terminal pair stays at 2.5 V or less.

C2 stays at 0.96 pF (w = l = 25.3 um) and RG2 at 300 ohm, because no value of C2 meets the split and Psat together.

## 2. Drawn cells

The sign-off stress bench at ff_hot and the psat bench at ss_hot and tt gave the figures below. The cells carry the 90 pH feed coil, VG2 at 0.98 of VSW and the driver gate clamp.

| Figure | Value | Run |
|---|---|---|
| Split, -40 C | 1.242 | stress bench, ff_hot |
| Split, 85 C | 1.148 | stress bench, ff_hot |
| Worst terminal-pair peak, -40 C | 1.705 V (M2 drain to source) | stress bench, ff_hot |
| Worst terminal-pair peak, 85 C | 1.545 V (M2 drain to source) | stress bench, ff_hot |
| Psat, ss_hot | 9.19 dBm | psat bench, ss_hot |
| Psat, tt | 11.54 dBm | psat bench, tt |

## 3. Attempts

C2 was swept as a square cmim in copies of the stress and psat decks with the drawn cells. The stress copy runs one 15 ns burst and reads the split in its last 5 ns. It gives 1.240 at -40 C and 1.148 at 85 C with the drawn C2, so it agrees with the two-burst bench. The peak column holds the largest of Vds1, Vds2, Vdg1 and Vdg2 in the burst over both temperatures.

The table lists every C2 that was run, from the one-burst stress copy at ff_hot and the psat copy at ss_hot and tt.

| C2 (pF) | Side (um) | Split, -40 C | Split, 85 C | Peak (V) | Psat ss_hot (dBm) | Psat tt (dBm) |
|---|---|---|---|---|---|---|
| 0.30 | 14.14 | 0.997 | 0.936 | 1.35 | 6.15 | 9.07 |
| 0.35 | 15.28 | 1.042 | 0.968 | 1.41 | 6.63 | 9.53 |
| 0.45 | 17.32 | 1.110 | 1.023 | 1.50 | 7.39 | 10.22 |
| 0.60 | 20.00 | 1.178 | 1.080 | 1.60 | 8.20 | 10.87 |
| 0.80 | 23.09 | 1.225 | 1.126 | 1.67 | 8.86 | 11.33 |
| 0.96 | 25.30 | 1.240 | 1.148 | 1.70 | 9.19 | 11.54 |
| 1.20 | 28.28 | 1.253 | 1.168 | 1.73 | 9.49 | 11.72 |

RG2 drawn 0.8 um or 10 um long instead of 2.2 um (w 2 um, C2 0.96 pF) moved the split at -40 C by less than 0.01 and Psat at ss_hot by less than 0.02 dB, in the same copies.

## 4. Cause

Vds1 stays between 1.32 and 1.38 V over the whole sweep. A smaller C2 lets G2 follow the drain through the gate capacitance of M2, so the peak Vds2 falls and M2 loses on-phase gate drive with it. The split therefore moves only by taking swing off M2, and that swing is output power. Each 0.01 of split at -40 C costs 0.13 to 0.22 dB of Psat at ss_hot. The split also falls by 0.06 to 0.10 from -40 C to 85 C at every C2, which leaves little of the 0.1 window. Both temperatures fall inside it only for C2 of about 0.32 to 0.36 pF, where Psat at ss_hot is 6.3 to 6.7 dBm.

This agrees with section 3 of "RF stack: split off with the sizes from make size", where the split followed L_F and the width ratio more strongly than C2.

## 5. Fix

C2 is left at 0.96 pF, which holds the 9 dBm limit at ss_hot, and the split stays outside its budget at ff_hot. A C2 of 1.2 pF would raise Psat at ss_hot to 9.49 dBm for a split of 1.253 at -40 C. It moves the split the wrong way and was not run on the stability bench, so it is not drawn. A split near 1 at full Psat needs a larger MID swing rather than a smaller drain swing on M2, through the device widths or the feed coil, and that needs another sizing pass.


## 6. The sizing's own point

make size STACK=2 F0=24.125e9 now prints W1 600 um, W2 600 um, L_F 60 pH, C2 4.45 pF and L0 140 pH, and a chain with ideal bias sources gave a split of 0.95 to 1.00 and 10.1 dBm at ss_hot for that point (see "Sizing model against the chain"). Drawn into the macro with the real bias block, the driver gate resistor and the clamp, it gave the figures below (psat and stability benches), so it was not kept.

| Figure | Drawn (550/350 um, 90 pH, 0.96 pF) | Sizing point (600/600 um, 60 pH, 4.45 pF) |
|---|---|---|
| Psat at ss_hot | 9.19 dBm | 8.71 dBm |
| Psat at tt | 11.54 dBm | 11.20 dBm |
| PAE at tt | 20.2 % | 17.1 % |
| mu_min at tt | 0.42 | -0.10 |
