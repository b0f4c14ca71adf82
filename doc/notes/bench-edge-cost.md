# Cost of the edge benches

## 1. What was seen

In the CI run of commit d2bec6d the wakeup bench took 685 to 1,113 s of CPU a run and the stress bench 890 to 951 s, against 1.5 minutes planned for each. Both carried the synthesised sequencer as kit transistors (47 cells, about 600 devices, four times the device count of the analog macro) and ran at reltol 1e-4.

## 2. Runs

The wakeup bench at tt, run through `signoff sim` on the working tree of this change, gave the figures below. Each run is one ngspice thread on a machine with every core busy.

| Deck | wakeup_ns | pout_measured_dbm | CPU |
|---|---|---|---|
| sequencer in d_cosim, reltol 1e-4 | 4.373 | 12.33 | 604 s |
| sequencer in d_cosim, reltol 1e-3 | 4.373 | 12.28 | 224 s |

The device count was not where the time went: with the sequencer in d_cosim the run fell only from 685 s to 604 s. At reltol 1e-4 the step control cut the step far below its 2 ps limit through each edge and burst. At 1e-3 the wake-up figure is the same to the picosecond and the output 0.05 dB lower.

Both runs first drove PA_ON through a kit buf_4, which gave 4.37 ns against 4.95 ns from the transistor netlist. PA_ON carries the bias block's 110u charge-compensation device, so the sequencer's own output stage sets the edge. The benches now drive PA_ON through a transistor mux2_1, the cell that drives it in the netlist, and DET_ON through a buf_1, whose output stage matches the flip-flop's. So driven, the bench gave 8.145 ns at ss_cold (8.06 ns from the transistor netlist in the CI run of commit d2bec6d) in 211 s of CPU.

## 3. Fix

The wakeup and stress benches run the synthesised gate-level netlist (`build/rtl/ridspa_selftest_gates.v`, written by the synthesis script) in d_cosim on the kit's cell models, with bridges of 10 ps and the output cells above as transistors, at reltol 1e-3 as the chain bench already did. The chain bench keeps the RTL in d_cosim and takes the same output cells. The offstate bench keeps the sequencer as transistors, because its leakage counts in the off-state current.
