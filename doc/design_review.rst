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
