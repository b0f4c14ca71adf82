# Reference: low-current bandgap core

## 1. Design

The reference core is a current-mode bandgap that stays on while VDD is up. Two matched pMOS sources on one gate line (PG) feed a pnpMPA diode (Q1) and eight times its area behind R0 (Q2), each node with R1 to VSS, and an nMOS-input amplifier holds both nodes equal. Every resistor is rppd, like ROFF, so the branch current times an rppd resistor is a bandgap voltage. The amplifier's diode load sits on the Q2 side and its output drives PG. A long pMOS pulls the start-up node high, an nMOS on the Q1 node pulls it low once the core conducts, and the start-up node pulls PG down.

## 2. Attempts

The figures below come from ngspice operating points of the core alone (scratch decks, 20 pF from PG to VDD). VBG is the Q1 branch current times an rppd resistor drawn like R1.

| Attempt | R1, R0 (rppd 0.5 um) | Core pMOS, amplifier pair | Corner | VBG (V) | Supply current (uA) |
|---|---|---|---|---|---|
| first | 5900 um, 530 um | 2u x 4u, 4u x 2u | tt | 1.263 | 2.26 |
| | | | ss_hot | 1.269 | 1.86 |
| | | | ss_cold | 1.242 | 1.98 |
| | | | ff_hot | 1.304 | 2.64 |
| second | 11800 um, 1100 um | 4u x 16u, 8u x 8u | tt | 1.248 | not read |
| | | | ss_cold | 0.387 (stuck) | not read |
| | | | ff_hot | 1.349 | not read |

## 3. Causes

The first sizing locks at every corner, but it draws twice the 1.2 uA that the always-on budget allows at ff_hot, and VBG moves by 5% between ss_cold and ff_hot. About half of that spread is the amplifier's systematic offset (2.3 mV at ss_hot against -0.15 mV at ff_hot), which adds to the 54 mV across R0.

The second sizing halves the branch currents, but at ss_cold the core rests in its low-current state. The start-up sense device on the Q1 node turns off at a node voltage that the low state already reaches, so the start-up node stays low. At ff_hot the amplifier offset grew to -7.5 mV, because its load devices no longer run at the current density of the core sources.

## 4. Next step

The start-up sense needs a threshold above the low state at ss_cold (a sense device in series with a diode), and the amplifier loads must be sized to the core's current density. The loop gain, phase margin and start-up from 100 us and 10 ns VDD ramps at ss_cold (1.08 V) and ff_hot (1.32 V) have not been run yet. The core is not in ridspa_bias.
