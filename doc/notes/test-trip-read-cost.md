# Trip bench: cost of one read

## 1. Design

Each trip read is a fresh transient of the PA and the test path at one drive level, in one ngspice session that keeps the sample's mismatch draw (alterparam and reset). The strobe comes from a kit flip-flop clocked at 2.4 ns, FLAG is loaded by the sequencer's mux2_1 and nor2b_1 input cells, and the record ends at 4.4 ns. The output power is taken over the last 12 periods before the strobe, and VDET - VREF is averaged over the same window. The search reads both brackets, then reads where VDET - VREF is predicted to cross zero, and ends on a low and a high read within 0.1 dB.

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
