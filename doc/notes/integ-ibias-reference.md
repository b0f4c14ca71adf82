# Test current from a bandgap-referenced source

## 1. Design

IBIAS is a 1/20 copy of the PBIAS reference, which is set by (VDD - Vsg) / RREF. The detector converts it into the replica offset IBIAS times ROFF, so the trip point follows the reference current. The operating points below come from ngspice runs of ridspa_bias alone with PA_ON and DET_ON high and the detector's diode on IBIAS.

| Corner | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|
| IBIAS (uA) | 18.2 | 11.5 | 11.2 | 26.2 |

The offset, and with it the trip, follows this spread of 0.62 to 1.44 of the tt value, against the 0.8 dB that the trip budget allows for supply and temperature.

## 2. Attempt

A current-mode bandgap was tried as a separate source for IBIAS in a scratch deck. An npn13G2 diode (Q1) and eight in parallel (Q2, with R0 of about 14.5 kohm in series) sit under two matched pMOS sources, each node has R1 of about 112 kohm to VSS, and an nMOS-input amplifier holds both nodes equal. Every resistor is rppd, like ROFF, so the product of the output current and ROFF depends only on resistor ratios, VBE and the thermal voltage. A skewed inverter on the Q1 node pulls the pMOS gates down until the core conducts. The table lists the output current times an rppd resistor drawn like ROFF, from ngspice operating points at VDD of the corner.

| Amplifier load | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|
| 4u / 1u pMOS mirror | 123.3 mV | 125.8 mV | 137.2 mV | 125.1 mV |
| 8u / 1u, matched to the core sources | 118.6 mV | 119.4 mV | 118.3 mV | 119.9 mV |

The start-up was checked by a transient from a 1 ns supply ramp. With 0.6 pF of compensation on the pMOS gates, the output took 15 ns (ff_hot) to 34 ns (ss_hot) to reach 9 uA. With 0.15 pF and a stronger start-up device it was faster at three corners, but at ss_cold it sat at 4.3 uA 50 ns after the ramp.

## 3. Cause

With the smaller load the amplifier's systematic offset reached 19 mV at ss_cold, a third of the 54 mV that the 8:1 junction pair gives, so the first row is 11% high there. Matching the load devices to the core sources removes that offset. The slow start comes from the compensation capacitance charged by the small core current, and the run with less compensation did not settle, which points to too little phase margin in the loop.

## 4. Status

The source is not in ridspa_bias. Before it can be used, the loop needs a stability check at every corner, the start-up must finish within the two clocks that the sequencer allows after DET_ON, and the whole circuit must switch off with DET_ON low. The mirror that feeds IBIAS would then be scaled to keep the tt offset of about 200 mV, and the trip bench rerun.
