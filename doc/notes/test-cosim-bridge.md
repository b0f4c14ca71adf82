# Test sequencer: d_cosim bridge and reset at time zero

## 1. Design

In the whole-chain bench the sequencer runs in Icarus through the d_cosim code model. Its inputs come from kit buffers through an adc_bridge, and its outputs leave through a dac_bridge into kit buffers, so the analog nets see real edges.

## 2. Failed attempts

The first bridge used in_low = 0.4 VDD and in_high = 0.6 VDD. The self-test then ran its states too fast (PA_ON fell 10 ns after it rose, one strobe only, DONE 30 ns early). With a reset held low from time zero, PA_ON did not follow EN in mission mode before the first self-test.

## 3. Causes

An adc_bridge reports an unknown value while its input is between in_low and in_high. A clock edge thus becomes 0 to X to 1, which is two rising edges for a Verilog flip-flop, so every gated clock edge advanced the state twice.

The co-simulation shim sets every Verilog input to 0 before the processes start to wait. A reset that is low from time zero therefore produces no falling edge, the flip-flops stay unknown, and the mux select (the running flag) stays unknown until the first gated clock.

## 4. Fixes

The adc_bridge uses one threshold (in_low = in_high = VDD/2). The bench releases RST_N high at time zero and asserts it from 1 ns to 5 ns, so the reset edge is seen. Both points apply to every bench that runs the sequencer in d_cosim. A real reset pad has no such problem, and the Icarus testbench checks the reset with unknown outputs counted.
