# Gate line kick when the mirrors switch on

## 1. Design

Every mirror of ridspa_bias hangs on PG, which has 20 pF to VDD and is held by the reference loop with a crossover near 20 kHz. When PA_ON or DET_ON rises, the mirror drains fall from VDD into saturation, and the channel and overlap charge they take from PG moves the line for several microseconds. IBIAS and the gate levels are off by that much until the loop recovers, while the trip bench reads them from an operating point. The compensation devices MCP (on PA_ON) and MCI (on DET_ON) are pMOS gates whose channels form as the enable rises, so they return a charge of the opposite sign at the same edge. The test current mirror M22 and MCI sit on PGI, a copy of PG through RPGI (rppd, about 150 kohm) with CPGI (10 pF) to VDD, so the PA mirrors' kicks and any drift of PG reach IBIAS only after about 2 us.

## 2. Attempts

The table lists the source-gate voltage of PG 20 ns after the edge against the operating point with the mirrors on, and VDET - VREF at 30 ns against its operating point. The figures come from scratch transients of ridspa_bias and ridspa_detector with the driver and stack as loads, RFOUT at VSS and both enables rising at 10 ns.

| Attempt | Corner | PG step (mV) | VDET - VREF error (mV) |
|---|---|---|---|
| no compensation, both edges | tt | 12.9 | 37.8 |
| no compensation, DET_ON alone | tt | 8.4 | 24.0 |
| no compensation, PA_ON alone | tt | 4.5 | not read |
| MCI 56u/4u, MCP 110u/0.5u, bulks at VDD | tt | -0.1 | 0.4 |
| | ss_cold | -1.3 | 4.4 |
| | ff_hot | 1.2 | 3.0 |
| cmim of 11.3u by 11.3u in place of MCI | tt | -0.3 | 1.2 |
| | ss_cold | -2.4 | 8.3 |
| | ff_hot | 2.3 | 4.9 |
| MCI with its bulk on DET_ON | tt | -25.3 | 62.3 |
| M22 and MCI (56u) on PGI, CPGI 10 pF, MCP on PG | tt | 0.0 (PGI) | 0.1 |
| | ss_cold | -0.5 (PGI) | 2.0 |

The reference_start bench at ss_hot did not finish with MCI at 56u (14 fingers) or 55u (11 fingers). It stopped with a timestep too small in the isolation diode of the stack, whose MID node floats in that bench, at 3.4 us on either ramp, and at 66 us of the 100 us ramp with MCI alone. The same deck without MCI, and with MCI at 60u (12 fingers), completes both ramps.

## 3. Cause

The test current mirror M22 (156u/4u) alone gives two thirds of the kick, because its large channel leaves triode when its drain falls. A linear capacitor cannot follow that charge over the corners, since the channel charge tracks the threshold and the cmim does not. The MOS compensation tracks it to within 1.3 mV of PG, which is still up to 4.4 mV of VDET - VREF at ss_cold.

## 4. Fix

MCP (110u/0.5u) and MCI (60u/4u), both with the bulk at VDD, were first drawn with M22 and MCI on PG. The chain bench (signoff sim, tt) then read 479.6 mV at the first strobe against 466.3 mV settled, a change of 13.25 mV against 16.29 mV before. A copy of that run with internal nodes saved showed the source-gate voltage of PG rising at about 0.05 mV/ns from the first enable edge on, with PA_ON low as well as high, which the scratch deck without drive does not show. VREF followed it by 5.1 mV from 20 to 50 ns after the edge, and VDET fell by 3.7 mV as the PA settled (the second harmonic at RFOUT fell from 109 to 101 mV while the fundamental held within 0.03 dB). The source of the PG ramp under drive was not found, so PGI filters it from IBIAS.

## 5. Status

The cell keeps MCP (110u/0.5u) and MCI (60u/4u) on PG, without PGI, because PGI broke the reference_start row at ss_hot and slowed the start at every other corner to 74 to 79 us for a cause that was not found. With this version the chain bench (signoff sim, tt) read 479.6 mV at the first strobe against 466.3 mV settled, a change of 13.25 mV, and 14.17 mV at ss_cold, so the strobe_settled row stays missed; PGI gave 3.77 mV at tt. reference_start passed at every corner (35.3, 69.5, 27.1 and 50.6 us at tt, ss_hot, ss_cold and ff_hot), and wakeup at ss_cold gave 8.35 ns. The remaining drift under drive (the ramp of PG from the first edge on, and the PA's own settling of 3.7 mV in VDET) is open.
