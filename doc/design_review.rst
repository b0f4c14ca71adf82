.. ============================================================================
.. design_review.rst   RIDSPA plan review findings and their coverage
.. ============================================================================

RIDSPA design review
====================

1. Findings
-----------

The plan was reviewed before any design work by reading it against the
specification, and again later by a second reading. Each finding below was
worked as a concrete case. The table gives the failing case, its severity, the
fix taken into the design, and the bench or run that covers it. A finding whose
covering run does not exist yet says so.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - A sizing that chases PAE alone heads for the zero-voltage-switching
       waveform, whose drain peak of 3.56 VDDPA puts more than 2.5 V across
       each device at ff with 1.5 V, even with an ideal split.
     - make size keeps the best PAE only among points with a drain peak of at
       most 4.5 V, a split within 0.95 to 1.05 and Vdg1 under 2.3 V at
       ff_hot, and budgets Psat from that constrained waveform.
     - stress row at ff_hot, -40 and 85 C (stress bench); make size prints the
       constrained peak, split and Vdg1; psat row at ss_hot.
   * - R2
     - serious
     - A driver whose G1 swing grows with VDD, with a VG1 that falls with Vt,
       lets Vdg1 reach 2.5 to 2.75 V at ff_hot.
     - The driver is biased from a referenced mirror so that its fundamental
       current into the fixed loss of L_D, not VDD, sets the G1 swing.
     - stress bench, which prints every terminal pair of M1 and M2; stress row.
   * - R3
     - serious
     - A strobed ramp covers only a few strobes, so every mismatch sample trips
       on the same strobe and a FLAG stuck high reads as the ramp start.
     - Each sample is bisected on a settled drive level in one simulator
       session (alterparam and reset keep the mismatch draw) to 0.1 dB, with no
       value unless FLAG is low at or below -2 dBm and high at or above 8 dBm.
     - trip row, 16 samples at four corners (trip bench); pytest cases of the
       bisection and its brackets; .ci/run prints its wall time.
   * - R4
     - serious
     - A trip budget with no margin, an offset taken from VDD, and a bench fed
       from a clean sine that never sees the harmonics at RFOUT.
     - Trip budget of at most 2.4 dB. The trip is always measured with the PA
       itself driving RFOUT, and power is the DFT fundamental.
     - trip row (trip bench holds the whole PA chain).
   * - R5
     - serious
     - A test path fed from the reference that PA_ON switches keeps the hold
       capacitor charged after PA_ON falls, so a good part fails its self-test.
     - The reference is on while PA_ON or DET_ON is high, every test-path
       branch follows DET_ON alone, and the hold capacitor decays within two
       clocks.
     - function_typ and function rows (chain bench).
   * - R6
     - serious
     - Magic extracts no p-well to nBuLay junction, about 0.24 pF between MID
       and D at W2 near 250 um, so an extraction without it reads Psat and PAE
       high and sets C2 for the wrong split.
     - isolbox stays in the stack schematic, and the drawn core is to be signed
       off on an extraction that keeps it.
     - Not covered yet: the core is not drawn. The schematic carries isolbox
       and the psat and stress benches simulate it.
   * - R7
     - serious
     - A configuration of kind models checks no DRC, LVS or extraction, so a
       faulty drawn core would still pass.
     - The drawn leaves get layout keys and an analog configuration of their
       own.
     - Not covered yet: the core is not drawn.
   * - R8
     - minor
     - VG2 from a VDD divider leaves M2 with about 0.67 V of on-phase drive at
       ss_hot and costs about 1 dB of Psat.
     - VG2 comes from an rppd divider on the switched PA supply, and make size
       models M2 at its real gate drive.
     - psat row at ss_hot; make size output.
   * - R9
     - minor
     - Edge benches starting with the caps empty switch the stack on before the
       supply, with G1 below its bias.
     - Every edge bench runs a burst, a gap and the measured burst. The footer
       closes only once G1 is within 10% of its bias.
     - wakeup and stress benches.
   * - R10
     - minor
     - The off-state figure left out the sequencer.
     - The offstate deck holds the synthesised sequencer as kit stdcells.
     - off_current row (offstate bench).
   * - R11
     - minor
     - The driver power was under-counted.
     - Budgets of PAE, off current and DC power updated.
     - pae, off_current and pdc rows (psat and offstate benches).
   * - R12
     - serious
     - After power-up or a long frame gap C_B and C2 are empty, and a slow VG2
       divider lets the first burst miss the wake-up limit and overstress M2,
       while a bench that measures only a burst after a short gap passes.
     - The wakeup and stress benches also run the first burst from empty caps
       and report the worse of the two bursts.
     - wakeup and stress rows (wakeup_first_ns, wakeup_measured_ns and every
       terminal-pair peak are printed).
   * - R13
     - serious
     - In mission mode the 100 MHz clock keeps running with RST_N high. Clocked
       flip-flops alone draw about 10 uA, twice the off-state limit, and a bench
       that holds the sequencer in reset never sees it.
     - CLK is gated at the sequencer input by a latch built from kit cells, so
       the flip-flops see no edge between self-tests.
     - off_current row: the offstate bench runs RST_N high with CLK toggling at
       100 MHz; the sequencer testbench counts gated clock edges in mission mode.

2. Findings on the first circuit
--------------------------------

The first circuit was read again after it landed, with benches rerun at one
corner each and deliberate slips applied to a copy of the measurement code.
The plan and the work order that followed were read once more before the
changes were built. The table gives each finding and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - L1
     - serious
     - The stack does not split its swing: at tt peak abs(D - MID) is 1.36
       times peak MID, because MID cannot rise above about VG2 - Vt unless G2
       swings.
     - W2, C2, VG2 and L_F chosen together; a drain rectifier to lift VG2
       above VDDPA was tried in seven forms and dropped (design note on the
       top-gate bias). Open: the split stays above 1.1 at tt.
     - split_typ row (psat bench prints split_ratio at every corner);
       signoff/pending.
   * - L2
     - serious
     - M1 never switches, because G1 swings only 0.30 to 1.02 V, so the drain
       efficiency is 34 % and the driver takes 25.5 of 67.5 mW.
     - An input match and a pre-driver ahead of the driver raise the G1 swing.
       PAE at tt stays short of the 22 % aimed at (design note on the
       pre-driver chain).
     - psat bench (pae row, drain_eff_pct).
   * - L3
     - serious
     - abs(S22) exceeds 1 from 19 to 24 GHz and mu is 0.42, so a load at the
       wrong phase makes the PA oscillate.
     - Damping placed where the pre-driver pays for it; every form tried is in
       the design note on stability with the pre-driver. Open: mu stays
       below 1.
     - stability row (stability bench); a kick transient with EN high and no
       drive, run once (design note).
   * - L4
     - serious
     - The driver coil returns its carrier current into the VDD pin, and
       every bench fed the supplies from ideal sources.
     - cmim decoupling inside the driver; every RF bench feeds VDD and VDDPA
       through 200 pH and 0.3 ohm with nothing else at the pins.
     - every RF bench deck.
   * - L5
     - serious
     - The wake-up bench drove PA_ON from a buffer instead of the sequencer,
       and took the settled level without checking that it had settled.
     - wakeup and stress drive EN through the synthesised sequencer and
       measure from EN; a burst whose last two windows differ by more than
       0.05 dB has no figure.
     - wakeup row; pytest cases of a drooping burst and of each burst's own
       figure; 16 mismatch samples at ss_cold run once outside CI (README,
       section 6). The edge benches run the synthesised gate-level netlist in
       d_cosim with the netlist's own output cells as transistors (design
       note on the cost of the edge benches).
   * - L6
     - serious
     - The bias current follows VDD minus a threshold, which spreads the trip
       point and the DC power over corners.
     - One always-on bandgap reference feeds the mirrors and the detector
       offset.
     - trip row; reference_stability and reference_startup rows; pdc row.
   * - L7
     - serious
     - MID and D carried 20 fF estimates, and bias, gate driver and switch
       carried none.
     - Estimates from a floorplan, then the drawn core's extraction; wire
       loads on every leaf that is not drawn.
     - psat row on the extracted core; design note on the core's wire loads.
   * - L8
     - serious
     - Psat at ss_hot cleared its row by 0.19 dB and the wake-up at ss_cold by
       0.3 ns on the schematic.
     - Margins of 9.8 dBm and 8.5 ns aimed at before drawing.
     - psat and wakeup rows (README, section 2).
   * - L9
     - serious
     - make size printed a point that the schematic does not hold, and its
       losses did not add up to its PDC.
     - make size models the swinging top gate and the real drive and prints
       the schematic's point.
     - make size; tests/test_size.py.
   * - L10
     - minor
     - FLAG was unloaded and STROBE came from a buffer in the trip and chain
       benches.
     - FLAG carries the sequencer's mux2_1 and nor2b_1 inputs, and STROBE
       comes from a kit flip-flop, in both benches. The stress bench prints
       the detector follower's largest terminal pair.
     - trip and chain benches; detector_vpeak_v of the stress bench, 2.25 V
       between gate and drain at ff_hot and -40 C.
   * - L11
     - serious
     - The trip bench held 86 % of CI's CPU time.
     - Probe reads without a strobe locate the zero of VDET - VREF; every
       flagged read pauses once the comparator can have decided and runs on
       only while it or FLAG has not settled; the brackets strobe once the
       output has settled; reads near the turn step at 1.5 ps; the chain's
       settled reading has its own bench; the tests and the drawn leaves'
       runs go beside the macro's at a lower priority.
     - cpu_s printed by every bench; README CPU table; CI's wall time, 1,404 s
       for commit 561c9ef. The trip's 60 s aim is missed (README, section 5).
   * - L12
     - serious
     - 13 of 24 deliberate slips in the measurement code passed pytest.
     - Known-answer tests for each (design note on measurement slips).
     - pytest, with every slip of that note caught.
   * - L13
     - minor
     - The stability row in signoff/pending counted one attempt of about a
       dozen.
     - Pending reasons name the notes that hold the attempts.
     - signoff/pending.
   * - L14
     - serious
     - Flip-flops powering up in IDLE with their running flip-flop set keep
       CLK gated, so PA_ON ignores EN.
     - RST_N low until VDD is up, released before the first enable
       (datasheet).
     - None; every sequencer bench starts with RST_N low.
   * - P1
     - serious
     - A reference switched with PA_ON restarts on every edge and took 15 to
       34 ns; left on, that attempt drew about 19 uA.
     - The reference stays on within the off-state budget.
     - off_current row; wakeup row; reference_startup row.
   * - P2
     - serious
     - A trip read costs about 15 s, so four reads pass 40 s.
     - Fewer and shorter reads, at most 60 s a run from a timed run.
     - cpu_s of the trip bench; README CPU table. Missed: 50 to 125 s a run
       (mean 80 s) in the CI run of commit 561c9ef, against 100 to 297 s in
       that of commit 9fb6c30 (design note on the cost of one trip read).
   * - P3
     - serious
     - The zero of VDET - VREF leaves out the comparator's own offset.
     - The search ends only on a 0.1 dB bracket of two flagged reads; VDET -
       VREF only proposes drive levels.
     - trip row; pytest cases of the search. The settled bench reads VDET -
       VREF where the sequencer's first strobe comes and 40 ns after PA_ON
       (strobe_settled row, missed, pending).
   * - P4
     - minor
     - A G2 above VDDPA held on C2 would put more than 1.5 V DC on M2 in the
       gap.
     - VG2 stays at 0.98 of VSW and falls with it; the stress bench prints the
       largest DC across a thin-oxide pair in the gap.
     - stress bench (gap_dc_v).
   * - P5
     - minor
     - A bypass capacitor at a bench's supply pin would hide missing
       decoupling.
     - Only the series R and L stand between the source and the pin.
     - every RF bench deck.

3. Findings on the changed plan
-------------------------------

The changes to the architecture that followed (the input match and the
pre-driver, a top-gate bias above VDDPA, the always-on reference) were read by
a reviewer who had only the specification and the changed plan, before they
were built (Q rows). The plan as built, with the rectifier dropped and the
damping moved to the pre-driver, was read once more by another such reviewer
after its first cut had been built (S rows).

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - Q1
     - serious
     - No divider behind a drain rectifier meets wake-up, start and loss at
       once: a fast one burns about 13 mW of drain power, a slow one leaves VG2
       near its gap level for 37 ns.
     - The rectifier was tried in seven forms and dropped; VG2 stays an rppd
       divider at 0.98 of VSW, so G2 follows VSW within about 1 ns.
     - wakeup row at ss_cold; design note on the top-gate bias.
   * - Q2
     - serious
     - A damping resistor in series with C2 carries 68 to 102 mA of carrier
       current and burns 2.3 to 5.2 mW per ohm.
     - No resistor in series with C2; the damping sits at the pre-driver and
       the driver gate, where the gain pays for it.
     - psat row at ss_hot; stability row.
   * - Q3
     - serious
     - A stability run with no drive sees VG2 at its floor, not at its burst
       level, and a port test cannot see a loop closed inside the macro.
     - VG2 no longer depends on the drive. Kick transients into G2 and MID
       with EN high and no drive, and during a full-drive burst, were run once
       and decay.
     - stability row; design note on stability with the pre-driver.
   * - Q4
     - serious
     - Mirrors switched at their gate lines from a sub-uA reference settle in
       hundreds of ns.
     - Every gate line stays biased, carries 20 pF of cmim and feeds outputs
       switched at series devices; VG1, VGD and VGP get a precharge that ends
       when FOOT rises.
     - wakeup row at ss_cold; trip row; settled bench (strobe_settled row).
   * - Q5
     - minor
     - A pMOS-input amplifier or a pMOS cascode has no headroom at 1.08 V and
       -40 C.
     - nMOS-input amplifier and no pMOS cascode in the core; start-up and
       loop runs at every corner.
     - reference_stability and reference_startup rows.
   * - Q6
     - minor
     - A drain rectifier gives VG2 of 1.05 to 1.19 VDDPA over corners and puts
       3.4 V on the hv diode.
     - Lapses with the rectifier.
     - stress row.
   * - S1
     - serious
     - The budget still asks for a split of 0.95 to 1.05 with a 4.5 V drain
       peak, while a VG2 held under VSW gives 1.35 to 1.45, which would put
       2.66 V across M2.
     - The stress row is met directly on the stack at ff_hot, and make size
       constrains each device's peak rather than the split.
     - stress row (vpeak_v, split_ratio); make size.
   * - S2
     - serious
     - VG1 recharged from a mirror alone takes 6 to 10 ns at ss_cold.
     - The precharge of Q4, released by FOOT.
     - wakeup row at every corner, first burst from empty caps.
   * - S3
     - serious
     - A port mu to 60 GHz cannot see a loop above the band, where the
       devices' fT lies.
     - The stability bench sweeps to 120 GHz and prints mu_min_wide beside the
       row's figure.
     - stability bench (mu_min_wide).
   * - S4
     - serious
     - Weak-inversion mirrors for the detector offset spread the trip by up to
       1.9 dB at 3 sigma.
     - The offset current comes from the referenced mirror at about 19 uA.
     - trip row, 16 samples at four corners.
   * - S5
     - minor
     - The off-state budget books the reference at 1.2 uA, and VGP was not
       pulled down.
     - VGP is pulled to VSS with VG1 and VGD; the reference draws 0.7 to
       1.2 uA.
     - off_current row.
   * - S6
     - minor
     - The divider bleeds VSW in a long gap, so real bursts start from empty
       caps.
     - The first burst of every edge bench starts from empty caps.
     - wakeup_first_burst row; stress bench.
   * - S7
     - minor
     - The pre-driver and driver drains swing above VDD and no bench reads
       their peaks.
     - The stress bench prints driver_vpeak_v over MD and MP.
     - stress bench.
   * - S8
     - minor
     - The PAE and DC-power budgets disagree.
     - PAE and PDC are read from the psat bench at every corner.
     - pae and pdc rows.
