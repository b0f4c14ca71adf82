# Kit buffer pin order in the first benches

## 1. Design

Every digital input of a bench passes through a kit sg13g2_buf_4, whose subcircuit pins are X A VDD VSS, with the output first.

## 2. Failed attempt

The first decks wired the buffers input first. The buffer then drove the bench logic supply and left PA_ON floating, the operating point of the whole macro failed, and after a numerical workaround PA_ON settled at 0.64 V with the PA off.

## 3. Fix

Every buffer instance now lists its output first, and the numerical workaround (rshunt) was removed once the operating point converged without it.

## 4. Later change

The buffers on the tester's inputs were later taken out of the trip and chain benches, and the settled bench has none: those inputs enter the sequencer's d_cosim bridges, stay static, or clock a flip-flop, so a source drives them directly. Where a kit cell drives an analog net in the macro (PA_ON through the mux2_1, DET_ON through a buf_1, STROBE from a flip-flop, FLAG into the mux2_1 and nor2b_1) the cell stays. Each kit transistor costs as much to evaluate as the macro's own: the four buffers of the trip bench took 6 % of its time (design note on the trip read cost).

The wakeup and stress benches keep all their buffers. Without them, in the CI run of commit 23254b0, the operating point of the wakeup bench at ss_hot failed (timestep too small at the stack's isolbox diode, with VSW and G2 held at zero for the burst from empty caps, after gmin and source stepping had failed). Taking out only the DONE and PASS buffers also failed, taking out only the input buffers converged, and leaving DONE and PASS off the output bridge altogether, so that no node was left open, failed as well: the convergence hung on the matrix, not on an open node. The decks with every buffer, which had converged at every corner in every earlier CI run, stay; at ss_hot that deck gave 8.228 ns again (`signoff sim signoff/ridspa.toml wakeup --corner ss_hot -j 1`).
