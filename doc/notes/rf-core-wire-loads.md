# Stack core: wire loads from a floorplan

## 1. Floorplan

M1 (550 um, 275 fingers of 2 um) and M2 (350 um, 175 fingers) are each drawn as two rows of fingers at about 0.7 um pitch, M1 about 97 um wide and M2 about 62 um wide. M2 sits directly above M1 in its isolated p-well, so MID runs as one horizontal Metal3 bus of about 100 um by 6 um in the gap between the two wells (the NWell ring and its spacing, about 6 to 8 um). The M1 drain and M2 source fingers are collected by Metal2 lines over each row and dropped onto that bus. D leaves the top of M2 on TopMetal1 toward C0, the feed coil and the detector tap.

## 2. Estimates

The capacitances below were added as cparasitic devices in ridspa_stack. They use about 0.015 fF/um2 and 0.035 fF/um of fringe for Metal3 over substrate, 0.035 fF/um2 for Metal2 over Metal1, and 0.08 fF/um of lateral coupling between Metal1 fingers at minimum space. The device models already hold the junction and gate overlap capacitances.

| Net | Value | Origin |
|---|---|---|
| MID to VSS | 80 fF | 16 fF bus, 44 fF lateral coupling of 138 M1 drain fingers to their sources, 17 fF of collector lines over the rows |
| MID to D | 30 fF | lateral coupling of 88 M2 source fingers to the M2 drain fingers |
| D to VSS | 30 fF | 8 fF of collector lines over M2, 12 fF of TopMetal1 bus to C0 and the coil pad, margin |
| G1 to VSS | 20 fF | gate bus from Cc to 275 fingers |
| G2 to VSS | 15 fF | gate bus from C2 to 175 fingers |

The earlier schematic carried 20 fF on MID and D and none between them.

## 3. Runs

With the estimate the psat bench gave 9.99 dBm at ss_hot (signoff sim psat, final cells). A copy of that ss_hot deck with every value above doubled (160, 60, 60, 40 and 30 fF) gave 9.62 dBm, PAE 17.2 % and a split of 1.40. Twice the estimate therefore costs about 0.4 dB at ss_hot, which holds the 9 dBm row but not the 9.8 dBm margin. On the first build of this chain the same doubling moved 9.89 dBm to 9.46 dBm.

## 4. Extraction

The drawn stack (Magic, capacitance only, build/layout/ridspa_stack.extracted.spice) replaced the estimates in section 2, and the schematic no longer carries them. The table compares the two. The extraction puts far more on G1 than the gate bus estimate, and it couples G2 to MID and D through the riser and the bar over the isolated well.

| Net pair | Estimate | Extracted | Origin in the drawing |
|---|---|---|---|
| G1 to VSS | 20 fF | 99.0 fF | join bar and spines of G1 over the VSS bus, Cc bottom plate |
| G1 to MID | none | 24.8 fF | gate bars of M1 beside the MID strap |
| MID to VSS | 80 fF | 86.6 fF | MID bus and M1 drain stripes |
| MID to D | 30 fF | 64.7 fF | M2 source and drain stripes, MID bus under the D bus |
| G2 to MID | none | 45.0 fF | gate bars of M2 between its source stripes |
| G2 to D | none | 23.9 fF | G2 bar beside the D bus |
| G2 to VSS | 15 fF | 19.5 fF | metal3 risers and bar |
| D to VSS | 30 fF | 17.2 fF | D bus and the stack to C0 |

On the extracted core with the cells of section 3 the psat bench gave 8.99 dBm at ss_hot and 11.85 dBm at tt, against 9.99 dBm at ss_hot with the estimates. The G1 load detuned the interstage, and the retune is described in "RF chain: retune on the extracted core".
