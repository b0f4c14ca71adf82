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
