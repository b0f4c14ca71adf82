# RIDSPA datasheet

24.125 GHz transmit power amplifier hard macro for an FMCW radar chip, IHP SG13G2.

## 1. Description

RIDSPA delivers about 12 dBm into 50 ohm at 24.125 GHz from 0 dBm of drive. An L-section input match, a pre-driver and a common-source driver, each with its own coil, drive a stack of two sg13_lv nMOS devices (M1 550 um, M2 350 um, both 0.13 um long) that switches as a Class-E-like stage into 50 ohm with no impedance transformation. The top-gate capacitor C2 (2.25 pF) lets G2 follow the drain swing so that the swing is shared between the two devices, and M2 sits in an isolated p-well whose body follows MID. MID carries its junction, well and wiring capacitance in every simulation, because discharging that node is the main loss of the stack.

An sg13_hv pMOS switch (7 mm) gates the PA supply for every chirp burst, and its gate driver is slow enough that VSW rises in about 1 ns without ringing the drain above its stress limit. An always-on bandgap reference sets every bias current and the detector offset. The test path taps RFOUT through a cmim divider into a source-follower peak detector, compares it with a replica follower in a StrongARM comparator, and a self-test sequencer turns the result into one DC pass flag (section 5).

Coils are lumped models of Q 15 at 24.125 GHz and stay outside the drawn core. The drivers' coils return their carrier current to cmim decoupling inside the macro. The signal path and the test path are shown below.

```
 RFIN -- L_IN --+-- Cin -- pre-driver MP --+-- Cp -- driver MD --+-- Cc --+-- G1  M1 -- MID -- M2 (G2, C2) --+-- D -- C0 -- L0 --+-- RFOUT (50 ohm)
               C_IN       footer           L_P     footer        L_D      |                                  L_F                |
                          VGP (bias)       VDD     VGD (bias)    VDD     VG1 (bias)          VG2 (0.98 VSW)  VSW -- pMOS switch -- VDDPA
                                                                                                             C_B    (gate driver, level shift)
                                                          RFOUT -- cmim tap -- source follower --+
                                                                   replica follower + offset ----+-- StrongARM -- FLAG
 EN, TEST, CLK, RST_N -- self-test sequencer -- PA_ON, DET_ON, STROBE; FLAG -- DONE, PASS
```

The drawn core holds the stack with C2 and the supply switch with its bypass capacitor. It is drawn by layout/ridspa_core.tcl with the kit's Magic device generators, and both cells pass DRC and netgen LVS (section 8 gives how the stack's LVS is run). The stack occupies 153.7 by 116.5 um and the switch 221.8 by 187.9 um, the bounding boxes of the GDS that `make layout` writes.

![Drawn core](core_layout.png)

*Figure 1. The stack (left) and the supply switch (right), drawn by layout/plot_core.py from the GDS of `make layout` and committed with commit 0bf3273. The layout script has not changed since.*

## 2. Ports

The macro has the ports below. The logic inputs and outputs are VDD CMOS levels.

| Port   | Direction | Domain         | Function |
|--------|-----------|----------------|----------|
| RFIN   | input     | RF             | 24.125 GHz drive, rated 0 dBm available from 50 ohm, AC-coupled |
| RFOUT  | output    | RF             | Output into 50 ohm, DC-blocked |
| VDDPA  | supply    | 1.3 to 1.5 V   | PA stack supply, through the switch |
| VDD    | supply    | 1.08 to 1.32 V | Drivers, bias, test path and sequencer |
| VSS    | ground    |                | Common ground and substrate |
| EN     | input     | VDD logic      | Burst enable, high turns the PA on outside a self-test |
| TEST   | input     | VDD logic      | High at a CLK edge starts one self-test |
| CLK    | input     | VDD logic      | Test clock, 100 MHz |
| RST_N  | input     | VDD logic      | Asynchronous reset, active low. Hold it low until VDD is up, and release it before the first enable. |
| DONE   | output    | VDD logic      | High when a self-test has finished |
| PASS   | output    | VDD logic      | Result of the last self-test, valid while DONE is high |

## 3. Operating conditions

The macro is specified over the conditions below.

| Condition                        | Min   | Typ    | Max   | Unit |
|----------------------------------|-------|--------|-------|------|
| VDDPA                            | 1.3   | 1.4    | 1.5   | V    |
| VDD                              | 1.08  | 1.2    | 1.32  | V    |
| Temperature                      | -40   | 27     | 85    | C    |
| Carrier frequency                |       | 24.125 |       | GHz  |
| Drive, available from 50 ohm     |       | 0      |       | dBm  |
| Load                             |       | 50     |       | ohm  |
| CLK frequency, self-test         |       | 100    |       | MHz  |
| VDD up to the first enable       | 100   |        |       | us   |

The rated drive may stay on at RFIN between bursts, because the radar LO keeps running. Every bench drives RFIN from 50 ohm, feeds VDD and VDDPA through 200 pH and 0.3 ohm from ideal sources with nothing else at the pins, and applies the logic inputs through kit standard cells.

The figures are taken at the four corners below. Each corner sets the MOS, resistor, capacitor and HBT models of the kit together with the supplies and the temperature.

| Corner  | MOS | Res, cap, HBT | VDD (V) | VDDPA (V) | Temperature (C) |
|---------|-----|---------------|---------|-----------|-----------------|
| tt      | tt  | typical       | 1.2     | 1.4       | 27              |
| ss_hot  | ss  | wcs           | 1.08    | 1.3       | 85              |
| ss_cold | ss  | wcs           | 1.08    | 1.3       | -40             |
| ff_hot  | ff  | bcs           | 1.32    | 1.5       | 85              |

## 4. Electrical characteristics

### 4.1 Runs and views

This revision is not signed off, and the items still open in signoff/pending are listed in section 8. The figures of this section come from the runs below. A figure marked *extracted* was simulated with the stack and the switch from their extraction and every other leaf from its xschem schematic with estimated wire loads. The sequencer runs as its RTL in d_cosim in the chain and settled benches, as its synthesised gate-level netlist in d_cosim in the wakeup and stress benches, and as kit transistors in the offstate bench. A figure marked *schematic* comes from a bench that holds no drawn cell, *model* from the envelope model, and *routed* from the OpenROAD flow.

| Run | Command                                                                                  | Commit  |
|-----|------------------------------------------------------------------------------------------|---------|
| A   | `signoff run` on every configuration in CI (.ci/run), clean clone, 8 cores               | 561c9ef |
| D   | `make plots`, which runs the `signoff sim` sweeps named in the captions of section 4.3   | 51ba987 |

The netlists of every run are those of the present revision. The curves of run D were drawn before the bias senses were latched (section 5), which leaves the steady-state figures unchanged: the 0 dBm points of run D repeat those of run A exactly, but the wake-up of figure 5 (4.95 ns) is that of the earlier netlist, against 5.00 ns in run A.

### 4.2 Figures at every corner

The table gives every row of the specification and the project's own rows. The last columns give the margin of the worst corner and the status. A figure in parentheses is printed at a corner where its row does not apply.

| Parameter | Limit | tt | ss_hot | ss_cold | ff_hot | Worst margin | View | Run | Status |
|---|---|---|---|---|---|---|---|---|---|
| Saturated output power (dBm) | at least 9 | 12.28 | 10.56 | 11.21 | 12.92 | 1.56 dB at ss_hot | extracted | A | met |
| PAE at Psat, driver and bias included (%) | at least 12 | 21.41 | 19.09 | 21.69 | 20.10 | 7.1 points at ss_hot | extracted | A | met |
| DC power at Psat (mW) | at most 120 | 74.29 | | | | 45.7 mW | extracted | A | met |
| Wake-up from EN through the sequencer, worse burst (ns) | at most 10 | 5.00 | 8.23 | 8.15 | 3.42 | 1.77 ns at ss_hot | extracted | A | met |
| Wake-up of the first burst from empty caps (ns) | at most 10 | 5.00 | 8.23 | 8.15 | 3.42 | 1.77 ns at ss_hot | extracted | A | met |
| Off-state current, both supplies, drive present, clock running (uA) | at most 5 | | | | 3.22 (3.33 in the switch's own configuration) | 1.68 uA | extracted | A | met |
| Peak across any two terminals of M1 or M2 (V) | at most 2.5 | | | | 2.03 at -40 C, 1.88 at 85 C | 0.47 V at -40 C | extracted | A | met |
| Trip point, mean (mean - 3 sigma to mean + 3 sigma) of 16 mismatch samples (dBm) | 0 to 6 | 2.64 (2.13 to 3.16) | 2.80 (2.37 to 3.22) | 2.21 (1.71 to 2.70) | 3.15 (2.61 to 3.69) | 1.71 dB at ss_cold | extracted | A | met |
| Self-test of the whole macro | pass | pass | pass | pass | pass | | extracted | A | met |
| Model Psat against the transistors, magnitude (dB) | at most 0.5 | 0.006 | 0.011 | 0.025 | 0.004 | 0.475 dB at ss_cold | model against extracted | A | met |
| Least mu, 1 to 60 GHz | at least 1 | 0.358 | 0.357 | 0.404 | 0.320 | 0.68 short at ff_hot | extracted | A | missed |
| Split, peak abs(D - MID) over peak MID | 0.9 to 1.1 | 1.298 | (1.482) | (1.659) | (1.095) | 0.198 over at tt | extracted | A | missed |
| VDET - VREF where the first strobe comes (20 ns after PA_ON) against 40 ns after PA_ON (mV) | at most 4 | 13.64 | 7.56 | 12.87 | 10.96 | 9.6 mV over at tt | extracted | A | missed |
| Reference loop phase margin (deg) | at least 45 | 86.45 | 87.52 | 84.57 | 89.37 | 39.6 deg at ss_cold | schematic | A | met |
| Reference start from a VDD ramp (us) | at most 100 | 35.5 | 69.7 | 27.1 | 50.6 | 30.3 us at ss_hot | schematic | A | met |
| Sequencer testbench failures (around the model) and unknowns after reset (Icarus) | 0 and 0 | 0 and 0 | | | | | model, RTL | A | met |
| Sequencer setup slack, slow corner, 5 % derate (ns) | at least 0 | 5.384 | | | | 5.384 ns | routed | A | met |
| Sequencer hold slack, fast corner, 5 % derate (ns) | at least 0 | 0.147 | | | | 0.147 ns | routed | A | met |
| Sequencer route violations | 0 | 0 | | | | | routed | A | met |
| Psat and PAE at tt after extraction, stretch (dBm, %) | 12 and 25 | 12.28 and 21.41 | | | | | extracted | A | Psat met, PAE missed |

The stack's own configuration repeats the psat row with the same figures, and the switch's repeats the off-state row. Four planted faults are caught in run A: the top-gate divider with its resistor sizes swapped and the feed and output coil values swapped (by the psat row), the on-state sample taken in the state that raises STROBE (by the sequencer testbench), and the switch's well taps on the wrong bus (by LVS). The largest DC across a thin-oxide pair of the stack in the gap between bursts is 1.17 V at -40 C and 1.24 V at 85 C (stress bench at ff_hot, run A), under 1.32 V. The peak across the pre-driver and driver devices is 2.21 V, and across the detector follower 2.25 V, between its gate and drain at -40 C.

### 4.3 Curves

The curves were drawn by doc/plots.py (`make plots`), which runs each sweep through `signoff sim` at one simulator thread a run and two runs at a time, and reads the figures that signoff records. Every point is *extracted*.

![Pout and PAE against drive](pout_pae_drive.png)

*Figure 2. Output power and PAE against available drive at every corner, with the 9 dBm and 12 % limits dashed and the rated drive dotted. Run D, `signoff sim signoff/ridspa.toml psat --corner CORNER --at pin_dbm=-15,-12,-9,-6,-3,0,3 -j 2` at each corner (28 runs, 694 s of CPU).*

The stage is well into compression at the rated drive. From -3 to +3 dBm of drive the output rises by only 0.3 to 0.5 dB, and PAE peaks between -3 and 0 dBm. At ss_hot the output falls below 9 dBm under about -8 dBm of drive.

![Pout and PAE against VDDPA](pout_supply.png)

*Figure 3. Output power and PAE at the rated drive against VDDPA at tt, with the limits dashed. Run D, `signoff sim signoff/ridspa.toml psat --corner tt --at vddpa=1.3,1.35,1.4,1.45,1.5 -j 2` (5 runs, 132 s of CPU).*

Over the VDDPA range the output moves from 11.45 to 13.00 dBm, about 7.7 dB per volt, and PAE from 19.1 to 23.4 %.

![Drain swing split](split.png)

*Figure 4. The drain swing shared between M2 (abs(V(D) - V(MID))) and M1 (abs(V(MID))) over the last two carrier periods of the psat bench at tt and rated drive. The split of 1.298 is taken over the last 24 periods. Run D, the 0 dBm point of the tt drive sweep of figure 2.*

M2 carries about 30 % more swing than M1, because MID cannot rise above about VG2 - Vt unless G2 swings (section 8).

![Wake-up envelope](wakeup.png)

*Figure 5. Output power in one-period windows through a first burst from empty caps, a 6 ns gap and the measured burst, with EN. The dashed lines mark where each burst enters and stays within 1 dB of its settled output, 4.95 ns after EN for the first burst and 4.66 ns for the measured one. Run D, `signoff sim signoff/ridspa.toml wakeup --corner tt -j 1` (1 run, 1,099 s of CPU).*

![Trip points of the mismatch samples](trip.png)

*Figure 6. The trip point of every mismatch sample at each corner, with the mean and 3 sigma band and the 0 to 6 dBm window dashed, drawn by doc/plots.py from the report of run A (`python3 doc/plots.py --report REPORT --reuse trip`).*


## 5. Self-test

After a reset, PA_ON follows EN in mission mode, and the sequencer's flip-flops see no clock edge, because the clock is gated at the sequencer input. A self-test starts when TEST is seen high at a rising CLK edge, and then runs as below. Edge n is the edge that sees TEST.

| CLK edge | Action |
|----------|--------|
| n        | PA_ON and DET_ON rise, DONE and PASS fall |
| n + 2    | STROBE rises and the comparator decides, PA on |
| n + 3    | FLAG is stored, STROBE and PA_ON fall |
| n + 5    | STROBE rises and the comparator decides, PA off |
| n + 6    | DET_ON falls, DONE rises, PASS = stored FLAG and not FLAG |

At 100 MHz the comparator reads the output 20 ns after PA_ON rises and again 20 ns after it falls, and DONE rises 60 ns after edge n. DONE and PASS hold until the next self-test or reset. TEST must fall before another self-test can start, so a TEST held high runs once.

FLAG reads high when the positive peak at the detector tap exceeds the replica reference. The tap ratio is about 0.7 and the replica offset is the reference current through an 11 kohm rppd resistor, so the trip sits at 0.447 V peak of the fundamental at RFOUT, which is 3 dBm into 50 ohm. The comparator is not trimmed. The trip must lie between 0 and 6 dBm at every corner, for the mean and 3 sigma of 16 mismatch samples, and is measured with the PA itself driving RFOUT. The 64 samples of run A lie between 1.89 and 3.36 dBm, and the widest 3 sigma band reaches down to 1.71 dBm at ss_cold (section 4.2).

A tester needs a running 100 MHz CLK, RST_N high, EN low and the rated drive at RFIN. It raises TEST for at least one clock, waits at least seven clocks and reads DONE and PASS as DC levels. DONE high with PASS high shows that the output exceeded about 3 dBm with the PA on and fell below it with the PA off. A PA that delivers its rated output sits 7 to 10 dB above the trip.

## 6. Behavioural model and sequencer layout

### 6.1 Envelope model

model/ridspa.va is a Verilog-A model of the macro for OpenVAF (`make model`). It works on the envelope, so RFIN carries the peak voltage of the available drive into 50 ohm (0 dBm is 0.316 V) and RFOUT the peak amplitude of the output fundamental. Its ports are those of the analog macro below the sequencer.

| Port | Function |
|------|----------|
| RFIN, RFOUT | drive and output envelopes, in volts peak |
| VDDPA, VDD, VSS | supplies, drawing the PA and driver currents in both states |
| PA_ON, DET_ON | VDD logic inputs |
| VDET, VREF | detector hold node and replica reference, each behind 2.6 kohm, for the transistor comparator |

The output follows a Rapp compression curve whose small-signal gain and saturated amplitude move linearly with VDD and VDDPA. The enable envelope is continuous in time and holds the supply switch, the bias and the footer's dead time. The supply currents hold an idle term, a supply term and a term that grows with the output or the drive, and fall to the off-state currents with PA_ON low. The detector follows the output through a square-law to linear curve with its attack and hold time constants, and VREF is set so that VDET - VREF crosses zero at the trip point of the transistors at tt.

The model bench (`model`) fits the compression curve and the supply currents at each corner from six transistor runs of the macro, with VDDPA 0.1 V and VDD 0.06 V about the corner's supplies and drives of -12, -3 and +4 dBm. It then compares the model's Psat with the transistors' at 0 dBm and the corner's own supplies, which no fit run uses. The envelope and detector time constants come from one transistor burst at tt (`make model-envelope`) and are held at every corner.

The table gives the model bench's figures at every corner (run A).

| Corner | Psat, transistors (dBm) | Psat, model (dBm) | psat_error_db | Fitted gain | Fitted saturated amplitude (V) | CPU (s) |
|---|---|---|---|---|---|---|
| tt | 12.280 | 12.274 | 0.006 | 18.70 | 1.349 | 97 |
| ss_hot | 10.564 | 10.553 | 0.011 | 10.77 | 1.108 | 87 |
| ss_cold | 11.211 | 11.186 | 0.025 | 15.09 | 1.184 | 108 |
| ff_hot | 12.920 | 12.916 | 0.004 | 18.16 | 1.456 | 99 |

### 6.2 Radar frame on the model

`make burst` drives the model through a radar frame of 64 chirps of 51.2 us on and 12.8 us off, with the drive present throughout, at each end of both supplies. The figures below were printed on commit df4d3df. Every chirp of a frame gives the same output.

| VDDPA (V) | VDD (V) | Output per chirp (dBm) | Wake-up (ns) | Energy per frame (uJ) | Mean IVDDPA (mA) | Mean IVDD (mA) |
|---|---|---|---|---|---|---|
| 1.30 | 1.08 | 11.364 | 4.059 | 203.54 | 21.689 | 19.904 |
| 1.30 | 1.32 | 11.480 | 4.063 | 243.44 | 21.772 | 23.583 |
| 1.50 | 1.08 | 12.931 | 4.062 | 246.64 | 25.811 | 19.904 |
| 1.50 | 1.32 | 13.095 | 4.062 | 287.14 | 25.982 | 23.583 |

![Radar frame on the model](burst.png)

*Figure 7. The first wake-up and the output of every chirp of the frame at the four supply corners, drawn by benches/burst.py (`make burst`, commit df4d3df).*

The record uses the tt model, so it shows the supply ends and not the process corners. It leaves out the bypass charge that the supply switch draws at each enable edge (design note on the envelope model).

### 6.3 Sequencer testbench and layout

The sequencer's testbench (`sequencer`) runs the RTL in d_cosim against the envelope model and the transistor StrongARM comparator, over a good part and five parts that a tester must reject: no output (VDDPA at 0 V), an output that does not power down (the model's PA_ON held high), FLAG stuck high, FLAG stuck low and drive too low (-40 dBm). A part fails the testbench when DONE does not rise or PASS differs from the tester's expectation. The Icarus reset test runs in the same bench and counts every unknown output after reset.

The sequencer is placed and routed by the kit's OpenROAD flow (`make flow`, flow/config.mk and flow/ridspa_selftest.sdc) and timed at the slow and fast corners with a 5 % derate on a 100 MHz clock. The latch-based clock gate needs its own timing exceptions, which the SDC gives with their reasons (design note on the sequencer flow).

The sequencer's figures of run A are given below.

| Figure | Value |
|---|---|
| Testbench failures over the six parts, around the model | 0 |
| Unknown outputs after reset, Icarus | 0 |
| Setup slack, slow corner, 5 % derate | 5.384 ns |
| Hold slack, fast corner, 5 % derate | 0.147 ns |
| Violations after detailed routing | 0 |

## 7. CPU cost of the benches

The CPU time of each bench is read from its own cpu_s print. The table gives the times of run A. Run A took 1,404 s of wall time and 165 CPU-minutes on 8 cores, within the 30-minute aim of CI; the macro's sign-off ran on every core for most of the run, and the tests and the drawn leaves' configurations ran beside it at a lower priority.

| Bench                             | Runs in run A                             | CPU per run, least to most |
|-----------------------------------|-------------------------------------------|----------------------------|
| trip                              | 64                                        | 50 to 125 s (mean 80 s)    |
| chain                             | 4                                         | 282 to 292 s               |
| settled                           | 4                                         | 193 to 247 s               |
| wakeup                            | 4                                         | 156 to 185 s               |
| stress                            | 2                                         | 255 to 289 s               |
| model                             | 4                                         | 87 to 108 s                |
| offstate                          | 1, and 1 in the switch's configuration    | 127 s, 137 s               |
| psat                              | 4, and 4 in the stack's configuration     | 20 to 22 s, 26 to 30 s     |
| stability                         | 4                                         | 1 s                        |
| reference_loop, reference_start   | 4 each                                    | 2 s, 7 to 11 s             |
| sequencer                         | 1                                         | 26 s                       |
| flow                              | 1                                         | 86 s                       |

The trip bench misses its aim of 60 s a run and holds 52 % of the time. Each of its reads near the turn runs the whole macro at 1.5 ps steps until the comparator has decided, 3.5 to 4.4 ns, and a search needs two to four of them besides its brackets and probe. The CPU time of a run moves with the machine's load: in an earlier CI run with the trip at 1 ps, the chain, settled, psat, model and flow benches took 25 to 45 % more than in a run an hour before with the same decks, and the run took 1,975 s. On a 2-core machine a whole run would take about 1.4 hours, estimated from the CPU time of run A.

The runs of this datasheet outside CI were made on a machine shared with other work, two runs at a time. Their CPU times are given below.

| Run                                      | Runs | CPU per run         | CPU in all |
|------------------------------------------|------|---------------------|------------|
| D, psat over drive, four corners         | 28   | 20.8 to 30.8 s      | 694 s      |
| D, psat over VDDPA, tt                   | 5    | 25.5 to 27.2 s      | 132 s      |
| D, wakeup, tt                            | 1    | 1,099 s             | 1,099 s    |

## 8. Open items

The rows below are open in signoff/pending, which CI prints. Each is given with its best figure. No row, cell or fault of the specification is left unbuilt.

| Key | Status | Best figure | Reason |
|---|---|---|---|
| ridspa:spec:stability | missed | mu_min 0.32 (ff_hot) to 0.40 (ss_cold) at 22.5 to 23.5 GHz on the extracted core. Best worst-corner figure 0.44, first pre-driver cut, schematic with wire-load estimates | abs(S22) exceeds 1 near the carrier band while the chain is stable at 50 ohm. The negative conductance at D comes from the stack itself, and every passive fix that reached mu of 1 cost the 9 dBm row at ss_hot. 34 recorded attempts |
| ridspa:spec:split_typ | missed | 1.30 at tt on the extracted core. Best figure that keeps every binding row 1.119 at tt | VG2 stays at 0.98 of VSW. Seven drain-rectifier forms to lift it above VDDPA failed. Three L_F and C2 moves on the extracted core reached 1.12 at tt with 9.22 dBm at ss_hot, and 1.06 only with 8.61 dBm, below the 9 dBm row |
| ridspa:spec:strobe_settled | missed | 13.6 mV at tt, 7.6 at ss_hot, 12.9 at ss_cold, 11.0 at ff_hot (run A, settled bench). Best 3.77 mV at tt, with a filtered gate line that broke the reference start row at ss_hot | Five recorded attempts on the gate line kick, of which the MOS charge compensation is kept. In the earlier two-test chain the output drooped by 0.4 dB over the 25 ns of the settled reading at tt, which has not been traced |
| ridspa_stack:lvs | tool | netgen match, unique, no property error (make lvs-stack) | signoff's LVS stops on the isolbox of the stack's schematic, so netgen with the kit's setup compares the extracted devices with the schematic in its stead |
