# Footer enable threshold

## 1. Design

FOOT rises when a sense nMOS with its gate on VG1 sinks more than a set fraction of the current that a matched device draws at the final VG1. The trip must sit within 10% of the final VG1 at every corner, and close enough to it that the footer does not wait for the slow tail of the settling.

## 2. Attempts

Three forms were tried. The trip ratio is the forced VG1 at which FOOT crosses VDD/2, divided by the unloaded VG1, from an ngspice DC sweep of the bias block with VG1 forced, at each corner.

| Form | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Sense nMOS a quarter of the VG1 diode, pMOS source from PBIAS at 0.35 of the quarter current | 0.866 | 0.921 | 0.881 | 0.798 |
| The same with an nMOS cascode gated by PA_ON, source at 0.5 of the quarter current | 0.906 | 0.955 | 0.923 | 0.849 |
| Sense nMOS against an unloaded replica diode, 0.7 of the replica current mirrored onto SENSE | 0.951 | 0.962 | 0.950 | 0.941 |

## 3. Cause

The sense drain sits near VDD until the trip while the VG1 diode has its drain at VG1. At L 0.13u the drain-induced barrier lowering gives the sense device two to three times the current of the diode at the same gate voltage, most of it at ff_hot, so the first form tripped 20% early there. The cascode lowered the sense drain only to VDD minus one gate-source voltage. The edge transients had hidden the error at first, because the comparator delay lets VG1 rise further before FOOT moves.

## 4. Fix

An unloaded replica diode (M34, M36) is run at the VG1 current density, and MREPLICA copies it with its drain on a pMOS diode near 0.6 V. SENSE also sits near 0.6 V at the trip, so the barrier-lowering error cancels. Twelve fixed-seed mismatch samples at ff_hot (mos_ff_mismatch, seeds 1 to 12) gave trip ratios from 0.920 to 0.955.
