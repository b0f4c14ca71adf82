# Full-drive dropout in some mismatch samples

## 1. What was seen

In the CI run of commit d2bec6d, 6 of the 64 trip runs gave no value, all at the high-bracket read (0 dBm drive): tt sample 6 and ss_cold sample 6 with an output that had not settled (the last two windows 1.24 and 0.12 dB apart), ss_cold samples 11 and 13 and ss_hot sample 9 with FLAG low at 11.2 dBm, and ff_hot sample 6 with FLAG at 0.735 V. The CI run of commit dad3388 repeated the failure of tt sample 6 with the same figure.

A copy of the tt sample 6 deck, run at 0 dBm drive for 5 ns, gave the output power below, in windows of 12 carrier periods starting at the time shown. The 1 ps and 2 ps steps agree, so the step is not the cause.

| Window start (ns) | 0.5 | 1.0 | 1.5 | 2.0 | 2.5 | 3.0 | 3.5 | 4.0 |
|---|---|---|---|---|---|---|---|---|
| 1 ps step (dBm) | 12.30 | 12.30 | 12.29 | 12.02 | 6.53 | 3.54 | -0.36 | 10.32 |
| 2 ps step (dBm) | 12.28 | 12.27 | 12.26 | 12.02 | 6.31 | 3.12 | 0.28 | 10.14 |

## 2. Cause and status

The PA switches itself off for about 1.5 ns with the macro enabled and the drive steady, in these mismatch draws only. The nodes that decide whether the chain conducts while PA_ON stays high are the footer enable FOOT and the precharge release of VGD and VGP, both set by level senses in the bias block that compare a gate level with a replica, so a mismatch draw that puts a sense near its threshold lets the carrier on the gate lines toggle it. This has not been checked with the internal nodes saved, and it is not mended. The trip row stays in signoff/pending until it is.
