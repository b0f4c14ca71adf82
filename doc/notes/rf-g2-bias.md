# Top-gate bias: drain rectifier dropped, VG2 from VSW

## 1. Design

ridspa_g2bias holds an rppd divider from VSW (RV2TOP 100 ohm over RV2BOT 4.9 kohm), so VG2 sits at 0.98 of VSW and reaches G2 through RG2 (300 ohm) onto C2 (1.5 pF) in the stack. G2 rises with VSW at every enable edge (about 0.6 ns with RG2 and C2) and falls with it between bursts. The bias block's own VG2 output is left on an unused net in the analog top.

The split of the drain swing needs G2 above VDDPA (1.55 V at tt with an ideal source gave a split of 1.03 and 12.5 dBm in a psat copy). This cut does not reach that, and the split stays at 1.46 at tt (section 4).

## 2. Failed attempts

A rectifier from the drain D was meant to raise G2 above VSW. It was tried in copies of the psat deck with the package feed and the new driver chain, as a diode-connected device from D into a hold node VG2H, a floor resistor from VSW to VG2H and a divider from VG2H to VSS. The table lists every variant that was run (tt unless named).

| Rectifier and network | VG2 settled | Pout (dBm) | Remark |
|---|---|---|---|
| sg13_hv 4 um, floor 2 kohm, divider 1 over 3 kohm | 0.68 V | 0.4 | never starts, D swings 1.04 to 1.74 V |
| sg13_hv 20 to 100 um, floor 0.3 to 1.5 kohm, divider ratio 0.95 to 0.99 | 1.24 to 1.30 V (VSW 1.34 V) | 11.5 to 11.8 | adds nothing above the floor |
| sg13_hv 10 um, floor 20 kohm, divider 300 ohm over 60 kohm | 1.16 V, still rising at 8 ns | 10.9 | slow and below VSW |
| sg13_lv 10 um, body on VG2H | 1.26 to 1.32 V | 11.4 | body-drain junction empties VG2H at each drain trough |
| sg13_lv 10 um, body on VSS, floor 20 kohm, divider 300 ohm over 60 kohm | 1.80 V | 12.1 | split 0.68, above the 1.65 V allowed at ff |
| same, divider 6 over 40 kohm, precharge pulse from PA_ON | 0.62 V (tt), 0.43 V (ss_hot) | -4.5 at ss_hot | G2 collapses to the floor after the pulse |
| same, divider 6 over 40 kohm, no precharge, ss_hot | 0.83 V | 2.4 | |

## 3. Cause

The drain peaks in this chain are 2.2 V at ss_hot, 2.65 V at tt and 3.05 V at ff_hot. The sg13_hv diode drops 1.06 to 1.26 V with its body on VSS, so it cannot lift VG2H above VSW at ss_hot, and its charge current at tt is too small against any floor that holds G2 near VSW at wake-up. An sg13_lv diode with its body on VSS drops less, but it closes a loop (higher G2, larger drain swing, higher G2) whose level runs from below VSW at ss_hot to 1.8 V at tt. A floor near VSW/2 for the gap leaves M2 too weak for the drain to swing, so the loop stays in its low state.

## 4. Result and open item

The divider keeps every G2 level below VSW. In the gap of the stress bench at ff_hot the largest DC across a thin-oxide pair of M1 or M2 is Vds of M1 (MID), 1.174 V at -40 C and 1.284 V at 85 C (mean over 20.5 to 25.5 ns, within the 1.32 V rule). The split, printed by the psat bench, is 1.46 at tt, 1.66 at ss_hot, 1.93 at ss_cold and 1.21 at ff_hot, so the split_typ row (0.9 to 1.1 at tt) is missed in this cut. A G2 above VSW needs a source that does not depend on the drain swing, for example a small charge pump clocked from the pre-driver, and that goes through design review first.
