# RIDSPA

RIDSPA is a 24.125 GHz transmit power amplifier hard macro for an FMCW radar chip on IHP SG13G2. A common-source driver with a coil load drives a stack of two sg13_lv nMOS devices that works as a Class-E-like switch into 50 ohm, with no impedance transformation. The top-gate capacitor C2 is sized to split the drain swing across the two devices, and the top device sits in an isolated p-well whose body follows MID. An sg13_hv pMOS switch gates the PA supply for every chirp burst. A self-test sequencer compares a peak detector at the output with a replica reference in a StrongARM comparator, so a tester reads one DC pass flag.

Only a SIGNOFF PASS from `signoff run` is signed off. The macro is not signed off yet: the open items are listed in signoff/pending, which CI prints.

## 1. Block diagram

The signal path and the self-test path are shown below. Coils are lumped models of Q 15 and stay outside the core.

```
 RFIN -- Cin --+-- driver MD --+-- Cc --+-- G1  M1 -- MID -- M2 (G2, C2) --+-- D -- C0 -- L0 --+-- RFOUT (50 ohm)
               |   footer      L_D      |                                   L_F                |
          VGD (bias)           VDD     VG1 (bias)                          VSW -- pMOS switch -- VDDPA
                                                                           C_B    (gate driver, level shift)
                                                      RFOUT -- cmim tap -- source follower --+
                                                               replica follower + offset ----+-- StrongARM -- FLAG
 EN, TEST, CLK, RST_N -- self-test sequencer -- PA_ON, DET_ON, STROBE; FLAG -- DONE, PASS
```

## 2. Results at typical

The table below holds the figures of the CI run of `signoff run` at the typical corner (tt, 1.2 V, VDDPA 1.4 V, 27 C) and the worst corner of each row. Every figure is simulated on the schematics of the leaf cells with estimated wire loads.

| Figure | Limit | Typical | Worst over corners | Status |
|---|---|---|---|---|
| Saturated output power | at least 9 dBm | 11.54 dBm | 9.19 dBm at ss_hot | met |
| PAE at Psat, driver and bias included | at least 12 % | 19.6 % | 16.0 % at ff_hot | met |
| DC power at Psat | at most 120 mW | 67.5 mW | (typical only) | met |
| Wake-up, worse of the first burst and the burst after a gap | at most 10 ns | 6.32 ns | 9.68 ns at ss_cold | met |
| Off-state current, both supplies, drive present, clock running | at most 5 uA | (ff_hot only) | 0.42 uA at ff_hot | met |
| Peak voltage across any two terminals of M1 or M2 | at most 2.5 V | (ff_hot only) | 1.71 V at ff_hot, -40 C | met |
| Test-flag trip point, mean and 3 sigma of 16 samples | 0 to 6 dBm | 1.84 to 2.93 dBm | -1.74 dBm at ss_cold | missed |
| Least Edwards-Sinsky mu, 1 to 60 GHz | at least 1 | 0.42 | 0.39 at ff_hot | missed |
| Self-test of the whole macro with its sequencer | pass | pass | pass at every corner | met |
| Sequencer testbench failures and unknown outputs after reset | 0 and 0 | 0 and 0 | (one run) | met |
| Psat and PAE after extraction (stretch) | 12 dBm and 25 % | 11.54 dBm and 19.6 % | (typical only) | missed, no layout yet |

The model row and the sequencer's flow rows are not built yet. Every figure comes from the CI run of `signoff run signoff/ridspa.toml` on the schematic netlists, and nothing is extracted. The split of the drain swing at ff_hot is 1.24 at -40 C and 1.15 at 85 C (M2 over M1, stress bench), outside the 0.95 to 1.05 that the sizing aims at, although the stress row holds with 0.8 V to spare. The design note "Stack split: C2 with the feed coil at 90 pH" gives the trade-off against Psat at ss_hot.

## 3. Getting started

Two commands set up and run RIDSPA on a fresh machine with the tools of section 4:

| Command | What it does |
|---|---|
| `make signoff` | Installs the Python packages, netlists the leaves, builds the sequencer, and runs `signoff run signoff/ridspa.toml` over every corner and mismatch sample |
| `make test` | Installs the Python packages, builds the same views and runs the pytest suite |

Other targets are `make typ` (every bench at tt through `signoff sim`), `make corners` (the whole sign-off run), `make size STACK=2 F0=24.125e9` (the Class-E sizing), `make fit` (the device fit that the sizing reads) and `make rtl-test` (the sequencer testbench in Icarus).

## 4. Tools

The project needs the IHP SG13G2 PDK under PDK_ROOT, ngspice 45 with its XSPICE code models and libngspice, xschem, Icarus Verilog 13, Yosys with its SystemVerilog reader, GNU make, Python 3.11 and `signoff`, the sign-off command. These come with the machine image. numpy, scipy and pytest are installed from PyPI by `make setup`, and every one of them was served. matplotlib is left out until the project draws its first plot.

## 5. CPU time

A whole CI run took 1,562 s and, in a second run of the same figures, 1,836 s of wall time on 8 cores. The benches used about 190 CPU-minutes, measured by each run's own CPU print:

| Bench | Runs | CPU per run |
|---|---|---|
| psat | 4 | 14 s |
| wakeup | 4 | 113 s |
| offstate | 1 | 98 s |
| stress | 2 | 128 s |
| trip | 64 | 153 s |
| stability | 4 | 1 s |
| chain | 4 | 183 s |
| sequencer | 1 | under 1 s |

The trip bench holds 86 % of the CPU time, with 16 mismatch samples at each of four corners, each a bisection of about ten transients. On a 2-core machine a whole run is expected to take about 100 minutes, which is within the 120-minute CI limit and over the 30-minute aim.

## 6. Repository

| Folder | Contents |
|---|---|
| xschem | one xschem schematic for each leaf cell |
| spice | the coil model and the hand-written analog top |
| rtl | the self-test sequencer and its synthesis script |
| benches | ngspice decks and the trip search |
| ridspa | the measurement package that reads the bench data |
| sizing | the device fit and the Class-E sizing |
| signoff | the sign-off configuration, the locked limits and the pending list |
| tests | pytest tests and the sequencer testbench |
| doc | the design review table and the design notes |
