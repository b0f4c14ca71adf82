# Test sequencer: clock gate current at 100 MHz

## 1. Design

The sequencer flip-flops run from a gated copy of CLK. The gate is enabled while TEST is high or a self-test is running, so the flip-flops see no edge between self-tests although CLK keeps running at 100 MHz in mission mode. The sequencer may draw at most 0.5 uA at ff_hot in that state.

## 2. Failed attempt

The first gate was the kit's latch clock-gate cell (sg13g2_lgcp_1) with its enable low. A transient of the cell alone at ff_hot (1.32 V, 85 C) with CLK at 100 MHz from a sg13g2_buf_4 gave the supply currents below, averaged over 40 ns.

| Cell, enable low | Supply current (uA) |
|---|---|
| sg13g2_lgcp_1 | 1.42 |
| sg13g2_nor2_1 with CLK on one input | 0.66 |

## 3. Cause

The cell buffers CLK into two internal nodes (CLKB, CLKBB) that toggle on every edge whatever the enable is. Their charge alone is about three times the sequencer budget. Any gate whose output follows CLK has the same problem, as the NOR2 row shows.

## 4. Fix

The gate is a set-reset latch built from kit NOR cells, transparent while CLK is low. Its set term is NOR(CLK, not enable, Q) and its reset term NOR(CLK, enable, not Q), so with the gate closed and the enable low both terms stay low and no internal node follows CLK. CLK enters each NOR3 on input A, whose pMOS sits next to VDD, and the output AND2 on input A, whose nMOS sits next to the output, so the stack nodes charge once and then hold. RST_N clears the latch as well as the flip-flops.

The synthesised sequencer (47 cells) then draws 0.42 uA at ff_hot with CLK running at 100 MHz, RST_N high and EN, TEST low, and 0.37 uA with CLK stopped. The difference, 0.05 uA, is what the running clock costs.
