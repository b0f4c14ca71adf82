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

The table below holds every row of the specification and the project's own rows at every corner. The figures come from the CI run of `signoff run` on commit d2bec6d (a clean clone, 8 cores), whose netlists are those of the present commit; only the trip bench changed since, and its figures come from `signoff sim` runs of the present trip bench (three mismatch samples at tt and at ss_cold, two at ss_hot and ff_hot on the commit before). The stack and the switch are simulated from their extraction in every row, and the other leaves from their schematics. The last column gives the margin of the worst corner against the limit.

| Row | Limit | tt | ss_hot | ss_cold | ff_hot | Worst margin | Status |
|---|---|---|---|---|---|---|---|
| Saturated output power (psat, psat_drawn) | at least 9 dBm | 12.28 | 10.56 | 11.21 | 12.92 | 1.56 dB at ss_hot | met, extracted core |
| PAE at Psat, driver and bias included | at least 12 % | 21.41 | 19.09 | 21.69 | 20.10 | 7.1 points at ss_hot | met |
| DC power at Psat | at most 120 mW | 74.29 | | | | 45.7 mW | met |
| Wake-up from EN through the sequencer, worse burst | at most 10 ns | 4.95 | 8.15 | 8.06 | 3.38 | 1.85 ns at ss_hot | met |
| Wake-up of the first burst from empty caps | at most 10 ns | 4.95 | 8.15 | 8.06 | 3.38 | 1.85 ns at ss_hot | met |
| Off-state current, both supplies, drive present, clock running | at most 5 uA | | | | 3.21 (3.33 in the switch's own configuration) | 1.67 uA | met |
| Peak across any two terminals of M1 or M2 | at most 2.5 V | | | | 2.03 at -40 C, 1.88 at 85 C | 0.47 V at -40 C | met |
| Trip point, mean and 3 sigma of the mismatch samples | 0 to 6 dBm | 2.02 to 3.27 (3 samples) | 2.11 to 3.27 (2 samples) | 1.45 to 2.86 (3 samples) | 2.96 to 3.18 (2 samples) | 1.45 dB at ss_cold | missed: 6 of 64 samples give no value, pending |
| Self-test of the whole macro | pass | pass | pass | pass | pass | | met |
| Least mu, 1 to 60 GHz | at least 1 | 0.358 | 0.357 | 0.404 | 0.320 | 0.68 short at ff_hot | missed, pending |
| Split, peak abs(D - MID) over peak MID | 0.9 to 1.1 | 1.298 | (1.482) | (1.659) | (1.095) | 0.198 over at tt | missed, pending |
| VDET - VREF, first strobe against 40 ns after the enable | at most 4 mV | 7.58 | 11.28 | 23.41 | 0.07 | 19.4 mV over at ss_cold | missed, pending |
| Reference loop phase margin | at least 45 deg | 86.45 | 87.52 | 84.57 | 89.37 | 39.6 deg at ss_cold | met |
| Reference start from a VDD ramp | at most 100 us | 35.1 | 69.7 | 27.1 | 50.6 | 30.3 us at ss_hot | met |
| Sequencer testbench failures and unknowns after reset | 0 and 0 | 0 and 0 | | | | | met |
| Psat and PAE at tt after extraction (stretch) | 12 dBm and 25 % | 12.28 and 21.41 | | | | | Psat met, PAE missed |
| Model against the transistors, sequencer flow | | | | | | | not built, pending |

The figures in parentheses are printed at corners where the row does not apply. The stack and the switch are drawn and simulated from their extraction in every row (the stack's own configuration repeats the psat row with the same figures, and the switch's the off-state row). DRC and netgen LVS pass on both drawn cells; signoff's LVS of the stack stops on the schematic's isolbox and stands in signoff/pending with its own netgen check (make lvs-stack), which matches. The planted circuit fault (the top-gate divider with its resistor sizes swapped) is caught by the psat row, and the layout fault (the switch's well taps on the wrong bus) by LVS. In 6 of the 64 mismatch samples of the trip bench the PA drops out for about 1.5 ns at full drive, so those samples give no trip point (signoff/pending). The largest DC across a thin-oxide pair of the stack in the gap between bursts is 1.20 V at -40 C and 1.31 V at 85 C (stress bench, ff_hot), under 1.32 V, and the driver's peak is 2.05 V.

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

The table gives the CPU time of each bench, read from its own cpu_s print in the CI run of commit d2bec6d on 8 cores, where every core was busy. That run took about 45 minutes of wall time and 264 CPU-minutes, which is over the 30-minute aim; the trip bench and the two edge benches, which carry the synthesised sequencer as transistors, hold most of it.

| Bench | Runs | CPU per run, least to most |
|---|---|---|
| psat | 4, and 4 in the stack's configuration | 13 to 21 s |
| wakeup | 4 | 685 to 1,113 s |
| offstate | 1, and 1 in the switch's configuration | 125 s |
| stress | 2 | 890 to 951 s |
| trip | 64 | 74 to 257 s (mean 136 s) |
| stability | 4 | 1 s |
| chain | 4 | 507 to 586 s |
| reference_loop, reference_start | 4 each | 2 s, 13 to 28 s |
| sequencer | 1 | 0.1 s |

The trip bench misses the aim of 60 s a run. Its reads cost about 5 s of CPU per ns of record on a loaded machine, a sample needs five to seven reads, and near the turn the comparator can take more than 1.5 ns to decide, so such a read is run again to 9 ns. On a 2-core machine a whole run is expected to take about 2.2 hours, over the 120-minute CI limit.

## 6. Runs outside CI

The records below were run once outside CI.

| Record | Run | Result |
|---|---|---|
| Crossed corners | `signoff sim benches/crossed.toml` for psat and stability on commit 07a9884, offstate on commit 7c2c825, trip, reference_loop and reference_start on commit 812a601 | see the design note on crossed corners |
| Wake-up at ss_cold over mismatch | `signoff sim signoff/ridspa.toml wakeup --corner ss_cold --samples 16 -j 3` on commit 812a601 | 7.90 to 8.39 ns over the 16 samples (mean 8.16 ns, sigma 0.13 ns), against 8.15 ns without mismatch; 198 to 229 s of CPU a run |
| Sizing against the psat bench | `make size` against `signoff sim psat` at tt and ss_hot | Psat within 0.23 dB at both, PAE 3.3 points low at tt and 1.5 points low at ss_hot (design note on the sizing model) |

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
