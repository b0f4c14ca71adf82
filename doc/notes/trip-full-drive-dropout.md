# Full-drive dropout in some mismatch samples

## 1. What was seen

In the CI run of commit d2bec6d, 6 of the 64 trip runs gave no value, all at the high-bracket read (0 dBm drive): tt sample 6 and ss_cold sample 6 with an output that had not settled (the last two windows 1.24 and 0.12 dB apart), ss_cold samples 11 and 13 and ss_hot sample 9 with FLAG low at 11.2 dBm, and ff_hot sample 6 with FLAG at 0.735 V. The CI run of commit dad3388 repeated the failure of tt sample 6 with the same figure.

A copy of the tt sample 6 deck, run at 0 dBm drive for 5 ns, gave the output power below, in windows of 12 carrier periods starting at the time shown. The 1 ps and 2 ps steps agree, so the step is not the cause.

| Window start (ns) | 0.5 | 1.0 | 1.5 | 2.0 | 2.5 | 3.0 | 3.5 | 4.0 |
|---|---|---|---|---|---|---|---|---|
| 1 ps step (dBm) | 12.30 | 12.30 | 12.29 | 12.02 | 6.53 | 3.54 | -0.36 | 10.32 |
| 2 ps step (dBm) | 12.28 | 12.27 | 12.26 | 12.02 | 6.31 | 3.12 | 0.28 | 10.14 |

## 2. Two causes

The same deck with the bias block's internal nodes saved showed the first cause. Under full drive the DC level of VG1 sags by rectification, from 0.683 V to 0.671 V within 2 ns in this draw, while the replica that the footer sense compares it with stays at 0.692 V. The sense node SENSE rose from 0.52 V to 0.65 V until, at 2.1 ns, FOOT fell and opened the driver's footer in mid-burst. VGD then collapsed to 0.07 V, the output fell, VG1 recovered without drive, FOOT rose again and the VGD precharge restarted, which is the recovery seen at 4 ns. The sense had no memory, so it acted as a level detector for the whole burst instead of as the release of the wake-up.

The second cause is in the trip bench. ss_cold sample 13, run again at 0 dBm with the comparator's nodes saved, read VDET - VREF of +450 mV and the StrongARM decided correctly, but only 0.8 ns after the strobe, because at ss_cold with VREF at 0.16 V and VDET at 0.6 V the tail charges slowly. FLAG follows the decision through the set-reset latch about 0.3 ns later. The bench took a read as decided once the StrongARM outputs had split and then read FLAG at the end of the record, which could still hold its old low level.

## 3. Fixes

The footer sense and the VGD sense now latch once they have released. A series pair of 0.5u/0.13u nMOS devices from SENSE to VSS, gated by FOOT and PA_ON, holds SENSE low until PA_ON falls, and the same pair gated by READY_D_B and PA_ON holds SENSE_D low. The pull-up of each sense node by its PA_ON pMOS resets the latch at the falling edge, so the next burst starts with the precharge again. With the latches, the tt sample 6 deck held 12.9 dBm (peak) from 0 to 5 ns and VG1 sagged to 0.662 V without effect, and ss_cold sample 6 read FLAG high at 11.2 dBm.

The trip bench now takes a read only when FLAG agrees with the sign of the StrongARM's decision (OR above OD sets FLAG). A read whose FLAG has not yet followed pauses and runs on, as an undecided read does, and a FLAG that never follows is an error.

## 4. A FLAG between levels at a pause

In the CI run of commit 2c65de9, ss_hot sample 5 stopped with "FLAG at 0.753 V is not a logic level" on a read 0.08 dB from the turn. The read had paused at 3.1 ns while the set-reset latch was still switching. Such a read now runs on to the next stop as an undecided one does, and FLAG between levels fails the sample only at the last stop, 9 ns into the record.

## 5. Effect on the self-test reading

The CI run of commit 2c65de9 gave strobe_settled figures of 19.6 mV at tt and 16.2 mV at ff_hot, against 7.6 and 0.07 mV in the CI run of commit d2bec6d. The chain bench at tt, run again by hand from that CI run's deck, gave 19.57 mV with the VGD sense latch removed and 18.63 mV with PA_ON and DET_ON driven by kit buf_4 cells as before, so neither sets the change. In the same record the output peak falls from 1.454 V to 1.388 V over the 25 ns of the settled reading, so the reading follows a droop of the PA under drive. The cause of the droop and its link to the latched footer sense have not been traced.
