# Start-up time of the reference

## 1. Design

A long pMOS (MSP) pulls SU high, an nMOS copy of the amplifier bias (MSS) pulls it low once the core carries current, and SU drives MSU, which pulls PG down. The start time runs from VDD at 90 % to the IBIAS current within 1 % of its final value, for a 100 us and a 10 ns ramp.

## 2. Attempts

The table lists the start-up forms that were too slow. The figures come from scratch transients of ridspa_bias with the loads of the reference_start bench.

| Form | Corner, ramp | Start (us) | What was seen |
|---|---|---|---|
| MSP 0.3u/40u gated by VA, MSU 0.5u/1u, CPG 20 pF | ss_cold, 10 ns | over 20 | IBIAS overshot to 30 uA and VA - VB was still -50 mV at 20 us. A 60 us run did not finish in 300 s of CPU |
| the same with MSU 0.3u/4u, CPG 5 pF | ss_cold, 100 us | 121.6 | SU released at low VDD, the core climbed from 5.6 to 17.1 uA over 110 us |
| MSP 0.3u/250u gated by VSS, tail 1:1, CPG 20 pF | ss_hot, 100 us | about 200 | VA - VB 36 to 41 mV during the climb, PG slewing at the tail current |
| the same with MI1 6u | ss_hot, 100 us | 126 | currents 14 % higher, VA - VB -20 mV at the working point |

## 3. Cause

The start-up releases once the core carries 0.1 to 0.2 uA. Above that the amplifier slews the 20 pF of CPG and the mirror gates at its tail current, which is a quarter of the core branch current in the first forms.

## 4. Fix

MSP is gated by VSS and MSS copies the bias branch one to one, so release is set by current, not by VA. The tail runs at twice the bias branch (MAT 1u) with 2u/8u loads. The reference_start bench then gives 25 to 61 us over the four corners, worst at ss_hot on the 100 us ramp.
