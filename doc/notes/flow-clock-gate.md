# Sequencer flow: the clock gate in clock tree synthesis and timing

## 1. Design

The sequencer registers run from a gated copy of CLK. The gate is a set-reset latch of kit NOR cells (set_gate, reset_gate, latch_true, latch_false) and an AND2 (output_gate) that passes CLK while the latch is open. The latch is enabled by TEST or by a state other than IDLE, so the state registers, clocked by the gated clock, feed the enable of their own gate. The flow (make flow) takes the RTL through the kit's OpenROAD flow to detailed routing and times the routed block at the slow and the fast corner, one corner in each session.

## 2. Failed attempts

The platform's supply grid stopped the floorplan with PDN-0185, because its TopMetal stripes are 75.6 um apart and the block core is about 53 um wide.

With the flow's clock tree settings, clock_tree_synthesis reached "Balancing latency for clock CLK" and grew to 24 GB in three minutes until the process was killed. A first run, without the clock gate exceptions and on all eight threads, had stopped in the same step with signal 11.

With only the clock defined, the timer let CLK pass through the set and reset gates into the latch loop, so the registers saw a second, falling-edge clock through the output gate's enable input, and a setup check came out at half a period. The gate check of the output gate was not inferred, because its enable input counted as a clock.

With the CLK arcs of the set and reset gates cut, the timer still cut a loop at the enable NAND (two of its input arcs, loop flag in report_disabled_edges). That loop runs from the gated clock through the state registers into the enable and back through the output gate. No path from a state register then reached the gate check. The cut is made when the design is read, before the SDC, and set_disable_timing on the output gate or on its enable pin, read before the first timing update, did not move it.

## 3. Causes

The block is narrower than the platform grid's stripe pitch.

The latency balancer of the clock tree tool follows the clock network through combinational cells, and the network here holds the latch loop, which it enters and never leaves.

The set and reset gates have CLK on one input, so the timer takes them as part of the clock network. Their outputs move only with the enable, and CLK only blocks them while it is high.

The timer breaks loops by a depth-first search when it builds its graph, and it counts the clock-to-output arcs of registers in that search. Which arc it cuts follows from its search order, not from the SDC.

## 4. Fixes

The block has a grid of its own (flow/pdn.tcl): Metal1 rails, Metal4 stripes and a Metal4 and Metal5 ring.

The flow builds the clock tree with -no_insertion_delay, which skips the latency balancer. The tree then has two levels on CLK and two on the gated clock, and the clock tree step takes about 10 CPU seconds.

The SDC cuts the CLK arcs of the set and reset gates and the two feedback arcs of the latch, so that the clock reaches the registers through the output gate alone and the enable path stays timed through the latch. The timer then infers the gate check at the output gate: the latch output must settle before the next CLK rise. Its hold check is false for paths through the set and reset gates, which are blocked while CLK is high, and for the reset of the latch, which clears the gate together with every register. Each exception carries its reason in the SDC.

The timing script sets dynamic loop breaking before it reads the design, so paths from the state registers pass the cut at the enable NAND once and reach the gate check. With it, the gate check lists the paths from the state registers (slack about 8 ns at the slow corner) beside those from TEST (about 6.8 ns). In these paths the timer gives the cut NAND arc no delay, which leaves out about 0.15 ns. The repair steps inside the flow do not see these paths, and they need no repair at 100 MHz.

Measured by `signoff sim signoff/ridspa.toml flow` on commit fbf4d30, the routed block has the figures below, from one run of 105 CPU seconds.

| Figure | Slow corner | Fast corner |
|---|---|---|
| Worst setup slack (ns) | 5.384 | 5.629 |
| Worst hold slack (ns) | 0.426 | 0.147 |
| Route violations | 0 | |

The kit gives one set of extraction rules, so the timing script scales wire R and C by 1.1 at the slow corner and by 0.9 at the fast one. The flow stops after detailed routing and fill cells, and writes no GDS.
