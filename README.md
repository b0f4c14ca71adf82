# RIDSPA

RIDSPA is a 24.125 GHz transmit power amplifier hard macro for an FMCW radar chip on IHP SG13G2. An L-section input match, a pre-driver and a common-source driver, each with its own coil, drive a stack of two sg13_lv nMOS devices that works as a Class-E-like switch into 50 ohm, with no impedance transformation. The top-gate capacitor C2 lets G2 follow the drain swing, and the top device sits in an isolated p-well whose body follows MID. An sg13_hv pMOS switch gates the PA supply for every chirp burst. An always-on bandgap reference sets every bias and the detector offset. A self-test sequencer compares a peak detector at the output with a replica reference in a StrongARM comparator, so a tester reads one DC pass flag.

The stack and the supply switch are drawn by one Magic script and simulated from their extraction. Every other leaf is simulated from its schematic with estimated wire loads.

Only a SIGNOFF PASS from `signoff run` is signed off. The macro is not signed off yet: the open items are listed in signoff/pending, which CI prints.

## 1. Block diagram

The signal path and the self-test path are shown below. Coils are lumped models of Q 15 and stay outside the core, and the drivers' coils return their carrier current to cmim decoupling inside the macro.

```
 RFIN -- L_IN --+-- Cin -- pre-driver MP --+-- Cp -- driver MD --+-- Cc --+-- G1  M1 -- MID -- M2 (G2, C2) --+-- D -- C0 -- L0 --+-- RFOUT (50 ohm)
               C_IN       footer           L_P     footer        L_D      |                                  L_F                |
                          VGP (bias)       VDD     VGD (bias)    VDD     VG1 (bias)          VG2 (0.98 VSW)  VSW -- pMOS switch -- VDDPA
                                                                                                             C_B    (gate driver, level shift)
                                                          RFOUT -- cmim tap -- source follower --+
                                                                   replica follower + offset ----+-- StrongARM -- FLAG
 EN, TEST, CLK, RST_N -- self-test sequencer -- PA_ON, DET_ON, STROBE; FLAG -- DONE, PASS
```

## 2. Results

The table below holds every row of the specification and the project's own rows at every corner. The figures come from the CI run of `signoff run` on commit 561c9ef (a clean clone, 8 cores), whose netlists and benches are those of the present commit. The stack and the switch are simulated from their extraction in every transistor row, and the other leaves from their schematics. The last column gives the margin of the worst corner against the limit.

| Row | Limit | tt | ss_hot | ss_cold | ff_hot | Worst margin | Status |
|---|---|---|---|---|---|---|---|
| Saturated output power (psat, psat_drawn) | at least 9 dBm | 12.28 | 10.56 | 11.21 | 12.92 | 1.56 dB at ss_hot | met, extracted core |
| PAE at Psat, driver and bias included | at least 12 % | 21.41 | 19.09 | 21.69 | 20.10 | 7.1 points at ss_hot | met |
| DC power at Psat | at most 120 mW | 74.29 | | | | 45.7 mW | met |
| Wake-up from EN through the sequencer, worse burst | at most 10 ns | 5.00 | 8.23 | 8.15 | 3.42 | 1.77 ns at ss_hot | met |
| Wake-up of the first burst from empty caps | at most 10 ns | 5.00 | 8.23 | 8.15 | 3.42 | 1.77 ns at ss_hot | met |
| Off-state current, both supplies, drive present, clock running | at most 5 uA | | | | 3.22 (3.33 in the switch's own configuration) | 1.68 uA | met |
| Peak across any two terminals of M1 or M2 | at most 2.5 V | | | | 2.03 at -40 C, 1.88 at 85 C | 0.47 V at -40 C | met |
| Trip point, mean and 3 sigma of 16 mismatch samples | 0 to 6 dBm | 2.64 (2.13 to 3.16) | 2.80 (2.37 to 3.22) | 2.21 (1.71 to 2.70) | 3.15 (2.61 to 3.69) | 1.71 dB at ss_cold | met |
| Self-test of the whole macro | pass | pass | pass | pass | pass | | met |
| Model Psat against the transistors, magnitude | at most 0.5 dB | 0.006 | 0.011 | 0.025 | 0.004 | 0.475 dB at ss_cold | met, model against extracted core |
| Least mu, 1 to 60 GHz | at least 1 | 0.358 | 0.357 | 0.404 | 0.320 | 0.68 short at ff_hot | missed, pending |
| Split, peak abs(D - MID) over peak MID | 0.9 to 1.1 | 1.298 | (1.482) | (1.659) | (1.095) | 0.198 over at tt | missed, pending |
| VDET - VREF where the first strobe comes (20 ns after PA_ON) against 40 ns after PA_ON | at most 4 mV | 13.64 | 7.56 | 12.87 | 10.96 | 9.6 mV over at tt | missed, pending |
| Reference loop phase margin | at least 45 deg | 86.45 | 87.52 | 84.57 | 89.37 | 39.6 deg at ss_cold | met |
| Reference start from a VDD ramp | at most 100 us | 35.5 | 69.7 | 27.1 | 50.6 | 30.3 us at ss_hot | met |
| Sequencer testbench failures (around the model) and unknowns after reset (Icarus) | 0 and 0 | 0 and 0 | | | | | met |
| Sequencer setup slack at the slow corner, 5 % derate | at least 0 ns | 5.384 | | | | 5.384 ns | met, routed |
| Sequencer hold slack at the fast corner, 5 % derate | at least 0 ns | 0.147 | | | | 0.147 ns | met, routed |
| Sequencer route violations | 0 | 0 | | | | | met, routed |
| Psat and PAE at tt after extraction (stretch) | 12 dBm and 25 % | 12.28 and 21.41 | | | | | Psat met, PAE missed |

The figures in parentheses are printed at corners where the row does not apply. The stack's own configuration repeats the psat row with the same figures, and the switch's the off-state row. DRC and netgen LVS pass on both drawn cells; signoff's LVS of the stack stops on the schematic's isolbox and stands in signoff/pending with its own netgen check (make lvs-stack), which matches. The sequencer rows run once, at no SPICE corner: the testbench runs the RTL in d_cosim around the envelope model (with its tt fit) and the transistor comparator, and the flow times the routed sequencer at its own slow and fast Liberty corners.

Four planted faults are caught: the top-gate divider with its resistor sizes swapped and the feed and output coil values swapped (both by the psat row; on a faulty copy at ss_hot, the second moved the model bench's fitted Psat from 10.55 to 5.91 dBm, design note on the envelope model), the on-state sample taken in the state that raises STROBE (by the sequencer testbench), and the switch's well taps on the wrong bus (by LVS). The largest DC across a thin-oxide pair of the stack in the gap between bursts is 1.17 V at -40 C and 1.24 V at 85 C (stress bench, ff_hot), under 1.32 V. The peak across the pre-driver and driver devices is 2.21 V and across the detector follower 2.25 V (its gate to drain, at -40 C), both under 2.5 V.

## 3. Getting started

Two commands set up and run RIDSPA on a fresh machine with the tools of section 4:

| Command | What it does |
|---|---|
| `make signoff` | Installs the Python packages, netlists the leaves, builds the sequencer, draws and extracts the core, and runs `signoff run signoff/ridspa.toml` over every corner and mismatch sample |
| `make test` | Installs the Python packages, builds the same views, runs the netgen check of the drawn stack and the pytest suite |

Other targets are listed below.

| Target | What it does |
|---|---|
| `make typ` | every bench at tt through `signoff sim` |
| `make corners` | the whole sign-off run of the macro |
| `make pex` | draws and extracts the core and runs `signoff run` on the configurations of the stack and the switch (DRC, LVS, extraction and their rows) |
| `make layout` | draws the core with layout/ridspa_core.tcl |
| `make size STACK=2 F0=24.125e9` | the Class-E sizing, which prints the schematic's point and the best point it finds |
| `make fit` | the device and driver fit that the sizing reads |
| `make crossed` | each block's shortest bench at the crossed corners, outside CI |
| `make model` | compiles the Verilog-A envelope model with OpenVAF |
| `make burst` | a radar frame of 64 chirps on the model at each supply end, outside CI |
| `make flow` | places and routes the sequencer with the kit's OpenROAD flow and times it at the slow and fast corners |
| `make plots` | the datasheet's curves from sweeps through `signoff sim`, outside CI |
| `make rtl-test` | the sequencer's reset testbench in Icarus |
| `make lock` | copies the locked limits |

## 4. Tools

The project needs the IHP SG13G2 PDK under PDK_ROOT, ngspice 45 with its XSPICE code models and libngspice, xschem, Magic, Netgen, KLayout with its Python module (the interpreter in PYTHON_EXE), Icarus Verilog 13, Yosys with its SystemVerilog reader, OpenVAF, OpenROAD with the OpenROAD flow scripts under FLOW_HOME, GNU make, Python 3.11 and `signoff`, the sign-off command. These come with the machine image. numpy, scipy, pytest and matplotlib are installed from PyPI by `make setup`, and every one of them was served. matplotlib draws the datasheet's curves (doc/plots.py) and the burst record, and the picture of the core (doc/core_layout.png, made by layout/plot_core.py) is drawn with KLayout's Python module.

## 5. CPU time

`.ci/run` took 1,404 s (23.4 minutes) of wall time and 165 CPU-minutes on this machine's 8 cores for commit 561c9ef, within the 30-minute aim, 1,524 s for commit 8202bcf and 1,265 s for commit e4b13de, whose benches are the same. The margin is not large: in the CI run of commit 381e2de, whose trip bench still stepped at 1 ps, the chain, settled, psat, model and flow benches took 25 to 45 % more CPU per run than in the CI run of commit 23254b0 an hour before, with the same decks, and that run took 1,975 s (design note on the order of the CI run). The macro's sign-off runs its benches in the order of the specification's rows, so the chain and settled benches come last; the tests and the configurations of the stack and the switch run beside it at a lower priority and take the cores that its last benches leave idle.

The table gives the CPU time of each bench in the CI run of commit 561c9ef, read from its own cpu_s print.

| Bench | Runs | CPU per run, least to most |
|---|---|---|
| trip | 64 | 50 to 125 s (mean 80 s) |
| chain | 4 | 282 to 292 s |
| settled | 4 | 193 to 247 s |
| wakeup | 4 | 156 to 185 s |
| stress | 2 | 255 to 289 s |
| model | 4 | 87 to 108 s |
| offstate | 1, and 1 in the switch's configuration | 127 s, 137 s |
| psat | 4, and 4 in the stack's configuration | 20 to 22 s, 26 to 30 s |
| stability | 4 | 1 s |
| reference_loop, reference_start | 4 each | 2 s, 7 to 11 s |
| sequencer | 1 | 26 s |
| flow | 1 | 86 s |
| the four planted faults | psat at 4 corners twice, sequencer once, LVS once | 39 s of wall time for the macro's three, 19 s for the switch's |

The trip bench holds 52 % of the CPU time and misses its aim of 60 s a run. A search needs two bracket reads, a probe and two to four reads near the turn; a read near the turn runs the whole macro at 1.5 ps steps until the comparator has decided and FLAG has followed, 3.5 to 4.4 ns, about 16 s on its own (design note on the cost of one trip read). On a 2-core machine a whole run would take about 1.4 hours, estimated from this CPU time.

## 6. Runs outside CI

The records below were run once outside CI.

| Record | Run | Result |
|---|---|---|
| Crossed corners | `signoff sim benches/crossed.toml` for psat and stability on commit 07a9884, offstate on commit 7c2c825, trip, reference_loop and reference_start on commit 812a601 | see the design note on crossed corners |
| Wake-up at ss_cold over mismatch | `signoff sim signoff/ridspa.toml wakeup --corner ss_cold --samples 16 -j 3` on commit 812a601 | 7.90 to 8.39 ns over the 16 samples (mean 8.16 ns, sigma 0.13 ns), against 8.15 ns without mismatch; 198 to 229 s of CPU a run |
| Radar frame on the model | `make burst` on commit df4d3df | 64 chirps at each end of both supplies: 11.36 to 13.10 dBm a chirp, 204 to 287 uJ a frame (design note on the radar frame on the envelope model) |
| Envelope and detector time constants of the model | `make model-envelope` at tt | 1 dB wake-up 4.07 ns on the model against 4.17 ns on the transistors (design note on the envelope model) |
| Sizing against the psat bench | `make size` against `signoff sim psat` at tt and ss_hot | Psat within 0.23 dB at both, PAE 3.3 points low at tt and 1.5 points low at ss_hot (design note on the sizing model) |
| Trip bench cost and step | `signoff sim signoff/ridspa.toml trip --samples 16` at ff_hot and ss_cold on the working tree of commit 23254b0 and at ss_hot on commit 381e2de with the 1.5 ps step; four samples of the CI run of commit 381e2de rerun at 1.5 ps | 1.5 ps turned within 0.05 dB of 1 ps with no common shift, in 20 % less time (design note on the cost of one trip read) |
| Chain and settled benches | `signoff sim signoff/ridspa.toml chain` and `settled` at tt on commit 23254b0 | the same pass, output and first-strobe reading as the two-test chain, in 285 s and 250 s of CPU against 635 s (design note on the order of the CI run) |

## 7. Repository

The folders hold the following.

| Folder | Contents |
|---|---|
| xschem | one xschem schematic for each leaf cell |
| spice | the coil model and the hand-written analog top |
| layout | the Magic script of the core, its GDS finishing, extraction and picture |
| rtl | the self-test sequencer and its synthesis script |
| flow | the OpenROAD flow configuration, constraints and timing script of the sequencer |
| model | the Verilog-A envelope model |
| benches | ngspice decks, the trip search, the model fit, the sequencer and flow benches, the burst record and the crossed-corner configuration |
| ridspa | the measurement package that reads the bench data |
| sizing | the device fit and the Class-E sizing |
| signoff | the sign-off configurations, the locked limits and the pending list |
| tests | pytest tests, the sequencer testbench, the planted faults and test netlists |
| doc | the datasheet with its curves and their script, the design review table, the design notes and the picture of the core |
