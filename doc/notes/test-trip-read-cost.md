# Trip bench: cost of one read

## 1. Design

Each trip read is a fresh transient of the PA and the test path at one drive level, in one ngspice session that keeps the sample's mismatch draw (alterparam and reset). The strobe comes from a kit flip-flop, and FLAG is loaded by the sequencer's mux2_1 and nor2b_1 input cells. The output power is taken over the last 12 periods before the strobe, and VDET - VREF is averaged over the same window. The search reads both brackets, then probes where VDET - VREF is predicted to cross zero, and ends on a low and a high read within 0.1 dB. Sections 2 to 5 describe the first form of the bench, whose reads near the turn strobed at 2.4 ns and ran to 4.4 ns; section 6 gives the present form.

## 2. Attempts

The figures below come from ngspice runs at tt of the trip deck with the drive at -16 dBm, without mismatch.

| Attempt | Output before the strobe | VDET - VREF | CPU |
|---|---|---|---|
| 1 ps step, 5 ns record | 2.308 dBm | -1.35 mV at 3.5 ns | 7.7 s |
| 2 ps step, 5 ns record | 2.081 dBm | -5.11 mV at 3.5 ns | 6.0 s |
| 1 ps step with the KLU solver | | | 7.8 s |

The whole search at tt without mismatch (trip bench, 8 reads of 4.4 ns) found 2.306 dBm in 76.7 s of CPU.

## 3. Causes

The 2 ps step reads the output 0.23 dB low and VDET - VREF 4 mV low, which is more than the bench's resolution, and saves only 22% of the time. The solver is not where the time goes. VDET - VREF moves by 3.8 mV after a strobe at 2 ns, so the earlier 2 ns strobe read a detector that had not settled.

## 4. Status

The step stays at 1 ps and the strobe moved to about 2.5 ns. A run costs about 77 s without mismatch, over the 60 s that CI allows, so fewer reads are still needed.

## 5. Later attempts

The runs below were made on copies of the trip deck of tt mismatch sample 6, one ngspice thread each, on a machine with about six other runs going.

| Attempt | Result |
|---|---|
| Each read pauses at 3.1 ns (`stop when time`), and only a read whose comparator or FLAG has not settled runs on (`resume`) to 4.4 ns and then 9 ns, instead of a record to 4.4 ns and a second transient from zero to 9 ns | kept; the sample took 170 s for five reads |
| reltol 1e-3 in place of 1e-4, 3.1 ns at 1 ps | 2.525 against 2.522 dBm and -5.91 against -5.97 mV, but 24.0 against 24.0 s: the 1 ps limit sets the steps, at 3.15 Newton iterations each |
| vntol 1e-4 and abstol 1e-9 | 30.1 against 33.2 s, 6 % fewer iterations, dropped |
| bypass | no change (24.3 against 23.8 s); the kit's OSDI devices are evaluated at every iteration |
| 2 ps step on every read | the probe read 1.678 against 2.034 dBm and -26.2 against -18.4 mV, dropped |

Device evaluation takes 28 of the 32 s of a 3.1 ns read. The CI run of commit 2c65de9 took 110 to 264 s a sample (mean 168 s) with every core busy, so the 60 s aim is still missed.

## 6. Reads cut to their decision

A timed rerun of tt sample 6 of the CI run of commit 5219ddb, with the first three changes of the table below, split each read's time: the low bracket took 10.4 s, the high bracket 18.5 s, the probe 13.9 s and each read near the turn 21.7 to 25.7 s. In that CI run every read, brackets included, had run on from 3.1 ns to 4.4 ns, because STROBE rises 0.25 ns after the clock edge, at 2.65 ns, and the comparator then needs 0.55 ns to decide 120 mV from the turn and 0.95 ns 1 mV from it, with FLAG 0.15 ns later. The runs below were made on copies of the trip deck, one ngspice thread each.

| Attempt | Result |
|---|---|
| PA_ON and DET_ON held by ideal sources and the flip-flop's clock and reset taken straight from theirs, in place of four kit buf_4 on nets that stay static or only clock the flip-flop | kept: 6.09 against 6.50 s for 1 ns at 1 ps; at tt without mismatch the probe read 2.4575 against 2.4657 dBm and -7.91 against -7.70 mV. The mismatch samples drew other values with the new deck (tt sample 6 moved from 2.570 dBm in the CI run of commit 5219ddb to 2.341 dBm), so samples of the two decks compare only by their statistics. The flip-flop and FLAG's two input cells cost 1.9 s of the 6.1 s, but the test path needs them |
| The pauses counted from the clock edge, 1.1, 1.4, 2.0 and 6.6 ns after it | kept: no read at tt or ff_hot ran on; at ss_cold, where the comparator is slowest, the reads near the turn run on to 4.4 ns |
| The two bracket reads strobed with the clock edge at 1.4 ns, once the output has settled (0.6 ns) and two windows of it have been read, since 4 dB and more from the turn the last millivolts of VDET cannot change FLAG | kept: the brackets read flag 0 at -4.65 dBm and 1 at 12.29 dBm; a strobe at 0.9 ns left the output windows unsettled (0.69 dB apart), so the settled check refused it |
| The walk from the first read doubles its step after three steps with the same flag, and halves a bracket whose two ends are reads near the turn | kept: at ff_hot, where the comparator's offset spreads the turn by 5 mV, the longest search took 9 reads, against 11 in the CI run of commit 5219ddb on other draws; a simulation of the walk over turns spread by 0.11 to 0.19 dB sigma gives 2.6 to 3.4 reads near the turn, against 2.7 to 3.5 when the step doubles after two steps |
| reltol 1e-3 in place of 1e-4 at 1 ps | kept: a 3.5 ns read at -23.2 dBm read 2.296 dBm and -2.92 against -2.94 mV in 19.4 against 21.2 s, run one after the other on an idle machine |
| VDET held at an estimate of its settled value until 0.3 ns (a current source on the node, released after the drive had risen), with the strobe at 1.15 ns | dropped: at the two drives of one final bracket the held reads gave +4.23 and +1.83 mV against -0.61 and -2.93 mV from full reads, and both read the flag high; in a held read at the settled value of another sample, VDET still drifted by 1 mV after the release and VREF sat 0.5 to 1 mV below its value in a full read, so the held reading depends on more than the estimate |
| VDET set by `.ic` at an estimate, with no hold | dropped: the drive's first 0.25 ns pull VDET down by about 7 mV before the follower conducts, so the reading depends on the estimate |
| 2 ps step on the reads near the turn | dropped: 16.8 against 20.2 s, but the output read 0.36 dB and VDET - VREF 8.2 mV low, about 0.07 dB of shift in the turn |
| 1.5 ps step on the probe and the reads near the turn | kept: four samples of the CI run of commit 381e2de (tt 3, ss_cold 5, ff_hot 7, ss_hot 2) turned at 2.382, 2.025, 3.320 and 2.759 dBm against 2.429, 1.980, 3.297 and 2.808 dBm at 1 ps, within the 0.1 dB bracket and with no common shift; tt sample 3 took 88.3 against 110.8 s, run side by side. At 1.5 ps, reltol 1e-3 and 1e-4 read the same 3.5 ns read to 2 mdB and 0.04 mV |

The 1 ps step itself is not converged: the same read gave 2.296, 2.368 and 2.419 dBm and -2.94, -1.25 and -0.05 mV at 1, 0.75 and 0.5 ps, and 2.089 dBm and -7.72 mV at 1.5 ps. The output and VDET - VREF fall together, so the output at which the flag turns moves by about 0.02 dB between 1 and 0.5 ps and by about 0.03 dB between 1.5 and 1 ps, within the bench's 0.1 dB resolution. The output figures of the reads are therefore about 0.3 dB below a converged run, and the trip figure is not.

In the CI run of commit 23254b0 one sample (tt sample 1) took 13 reads and 265 s: its turn lay 0.4 dB below the first read, and once the walk had passed below every read near the turn, the next drive was stepped up at unit gain from the low bracket, 7 dB away, which landed above the bracket's high end, so the search fell back to the middle of the wide bracket (-0.66 dBm) and climbed back. The walk now steps down from the two lowest reads above the level along their own gain; the same sample took 9 reads and 184 s, and a pytest case holds the reads of that run.

With the 1 ps step, the trip bench at ff_hot, run with its 16 samples and eight runs at a time (`signoff sim signoff/ridspa.toml trip --corner ff_hot --samples 16 -j 6`, working tree of commit 23254b0 without the last walk change), took 74 to 180 s a sample (mean 108 s), and at ss_cold (`--samples 16 -j 8`, commit 23254b0) 79 to 145 s (mean 102 s), against 100 to 297 s (mean 165 s) in the CI run of commit 9fb6c30. With the 1.5 ps step, ss_hot took 63 to 135 s a sample (mean 95 s, `--samples 16 -j 6`, working tree of commit 381e2de with the step changed), against 114 s at 1 ps in the CI run of that commit. A search still needs two brackets, the probe and two to four reads near the turn, and a read near the turn costs about 16 s on its own, so the 60 s aim stays missed. In the CI run of commit 561c9ef the 64 samples took 50 to 125 s (mean 80 s), four to eight reads each.
