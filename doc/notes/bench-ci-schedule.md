# Order of the CI run and the chain bench

## 1. What was seen

The CI run of commit 9fb6c30 took 2,875 s on 8 cores, against the 30-minute aim, and the CI run of commit 5219ddb 2,752 s. signoff starts the benches in the order of the rows of the specification, so the four chain runs, whose rows follow the trip row, started only when the last of the 64 trip samples had started, about 1,350 s into the sign-off run of commit 5219ddb, and ran 697 to 860 s each there with cores left idle beside them. The configurations of the stack and the switch (about 4.5 minutes) and the pytest suite (2.3 minutes) ran one after the other around the macro's run.

## 2. Cause

The chain bench ran two self-tests in one 135 ns record: the first for the pass flag and VDET - VREF at its first strobe, the second, with the tester's clock stopped for 26 ns after PA_ON, for a settled reading. Half of that record existed only for the settled reading, and it sat at the end of the run.

## 3. Fix

- The chain bench runs one self-test, from the first clock edge after reset until DONE and PASS have settled (68 ns), and checks that the first strobe comes 20 ns after PA_ON. At tt it took 285 s of CPU (`signoff sim signoff/ridspa.toml chain --corner tt -j 1`, commit 23254b0), against 635 s for the 128 ns record with both tests on the same working tree, with the same pass flag, 12.17 dBm and 518.6 mV at the first strobe.
- The settled bench runs one self-test whose clock stops for 26 ns once PA_ON is up (48 ns), and reads VDET - VREF where the first strobe comes (20 ns after PA_ON, with no strobe before it) and before the late strobe (40 ns after PA_ON). The strobe_settled row reads its difference. At tt it took 250 s and gave 518.5 mV where the first strobe comes, 504.9 mV settled and a change of 13.6 mV, against 19.6 mV when the settled reading came from a second self-test after a 50 ns gap. The row stays missed.
- The two benches run side by side at the end of the macro's run. CI starts the three sign-off runs and the tests together, each into its own log, and prints the logs in turn when all have ended.

## 4. Result

The CI run of commit 23254b0 took 1,556 s of wall time (179 CPU-minutes) on 8 cores, against 2,752 s for commit 5219ddb. It failed, because the wakeup bench's operating point at ss_hot did not converge once its tester buffers had been taken out (design note on the kit buffer pin order); those buffers are back in the wakeup and stress benches. The chain took 253 to 287 s a run and the settled bench 240 to 282 s, and the trip samples 54 to 265 s (mean 98 s).

The CI run of commit 381e2de, with the wakeup and stress buffers back and the trip still at 1 ps, passed in 1,975 s and 225 CPU-minutes: the benches whose decks had not changed since the run of commit 23254b0 an hour before took 25 to 45 % more CPU per run (chain 374 to 391 s against 253 to 287 s, settled 297 to 353 s against 240 to 282 s, model 120 to 134 s against 85 to 94 s, flow 116 s against 81 s), and the off-state bench 11 % more, so the machine itself ran slower. The trip reads then moved to 1.5 ps (design note on the trip read cost), and the tests and the two drawn leaves' runs to nice 10, which leaves them mostly the cores that the macro's last benches leave idle: their DRC took about 250 s of wall time against 30 s, the switch's off-state row 1,265 s and pytest 22 minutes, all inside the macro's run. The CI run of commit 8202bcf passed in 1,524 s and 181 CPU-minutes, with the trip samples at 50 to 148 s (mean 90 s), the chain at 284 to 309 s and the settled bench at 217 to 245 s. The settled runs started 3 to 4 minutes after the chain runs, behind the model, sequencer and flow benches, whose rows come first; signoff kept that order when the own rows were put in a file included ahead of the limits, in a trial run that was stopped once its first bench had started.

The CI run of commit 561c9ef, with the same benches, passed in 1,404 s and 165 CPU-minutes. Its trip figures repeat those of commit 8202bcf exactly; the settled bench's readings moved by up to 0.1 mV between the two runs (13.64 against 13.67 mV at tt, 7.56 against 7.63 mV at ss_hot), so that bench does not repeat to the last digit. The CPU of every bench of that run stands in the README, section 5. The CI run of commit e4b13de, with the same benches again, passed in 1,265 s and 149 CPU-minutes; its settled readings moved once more by up to 0.08 mV (7.49 mV at ss_hot) and every other figure repeated.
