# Drawn core: stack and supply switch

## 1. Design

layout/ridspa_core.tcl draws ridspa_stack and ridspa_switch with the kit's Magic device generators and writes their GDS. Every size sits at the top of the script. M1 is one row of 2 um fingers with M2 centred above it in its isolated p-well, and MID is one metal2 plate between them. M1's sources go down to the VSS bus and M2's drains go up to the D bus, which also ties the isolbox ring. Both gates are fed from spines at both ends of their rows. The switch is seven rows of 100 fingers of 10 um, with VDDPA and VSW buses between the rows, metal3 straps across them and the gate spines joined under the array. layout/finish_gds.py adds EXTBlock over the rppd bodies and the diode marker and isolbox text that the kit's KLayout deck needs. layout/extract_core.py writes each cell's netlist from Magic's extraction with cthresh 0, with the fingers of each transistor joined into one multi-finger device, and for the stack with the isolbox that the kit's KLayout LVS deck extracts, whose l and w come from the extracted area and perimeter.

## 2. Failed attempts

| Attempt | What was seen | Cause | Fix |
|---|---|---|---|
| Magic ext2spice with -p for the output folder | no netlist written | ext2spice has no such option | Magic changes into the work folder before it extracts |
| Magic extraction of the hierarchical GDS | M2's body on a floating node M2/sub | Magic's GDS reader closes the p-well around diffusion in each cell alone, so the well tap and M2 stay apart | the extraction reads a flat copy of the GDS |
| First flat copy | every net shorted to D | the generated devices' own labels (D0, S1, G) land in the flat cell | the flat copy drops the labels of the subcells |
| KLayout deck's isolbox terminals | the isolbox's nBuLay terminal on an unnamed net | the deck does not join nBuLay to its NWell ring | the ring's net is read from Magic, which joins them |
| Isolbox drawn 92 by 6 um with the generator's ring | nmosi.b and nmosi.d in the kit's DRC | the ring overlaps nBuLay by 0.365 um where 0.62 um is needed, and M2's diffusion lies 1.225 um inside nBuLay where 1.24 um is needed | the ring is widened inwards to 0.7 um and the isolbox is drawn 92.1 um long |
| Tap strips at any position | Cnt.c and Cnt.g2 at the ends of the M2 well tap | Magic places contacts on a 0.34 um grid, so a strip end can leave less than 0.07 um of Activ | tap strips are snapped to the contact grid |
| Cap and via straps of 1.2 um TopMetal1 | TV1.d and TM1.a | TopMetal1 needs 0.42 um around TopVia1 and 1.64 um width | the last via of each stack gets 0.5 um of metal around it and the TopMetal1 straps are 2 um wide |
| signoff's LVS of the stack | "XD1 uses isolbox, which is neither a defined subcircuit nor a device of the kit", also with the kit's diodes.lib in spice.include | a limit of signoff | a 'tool:' row in signoff/pending, and make lvs-stack runs netgen in its stead |
| Layout fault with a 0.85 um via1 on each stripe | the kit's DRC passed | a stripe runs down or up from its via alone, so the metal2 of neighbouring stripes never faces across the 0.25 um gap | not used |
| Layout fault with 0.32 um metal2 stripes | the kit's DRC passed | for the same reason, neighbouring stripes meet only at corners, farther apart than 0.21 um | not used |
| Layout fault with the switch rows strapped alike | LVS passed | swapping source and drain of a row leaves the same transistor between VDDPA and VSW | the fault puts the switch's n-well taps under the VSW buses, and LVS fails on the pMOS bodies |
| G1 fed from Cc at the centre by a metal3 bus along the lower gate bar of M1, tapped every fourth stripe, with the metal1 join bar under the VSS bus removed | G1 to VSS rose from 99 to 120 fF in the extracted stack | the bus lies across the 138 metal2 source stripes, and their sidewalls under metal3 add about 8 fF to the bus's own fringe | not used |
| The same bus on metal4, 0.5 um wide, tapped every eighth stripe | G1 to VSS 101 fF and G1 to MID 27 fF against 99 and 25 fF, Psat 8.93 against 8.99 dBm (psat bench, ss_hot, extracted stack), DRC clean and make lvs-stack matched | a bus along a 140 um row costs as much fringe as the join bar that it replaces, and the cost falls on G1 | not used. The drawing keeps the gate spines at both ends. A lower G1 load needs shorter rows, not a longer bus |
| Magic's devices as written, one device a finger | Psat 5.0 dBm at ss_hot in the stack's own configuration, against 9.6 dBm with the schematic's stack and no wire loads | Magic writes 275 single-finger devices with their own areas, and the kit's PSP model gives such a set about a third more gate capacitance than the multi-finger device it models (0.901 against 0.683 pF of Cgg for M1 at tt, 0.7 V, an .ac run of both forms) | the extraction joins the fingers of each device into one with ng, as the kit's own LVS extraction does; Psat 8.99 dBm at ss_hot on the same RF path, 10.56 dBm after the retune for the extracted loads |

