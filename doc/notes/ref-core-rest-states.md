# Rest states of the reference core

## 1. Design

The reference core holds VA and VB equal with an nMOS-input amplifier whose output is the gate line PG. Besides the working point it has two other states that an operating point or a supply ramp can reach: a low state in which neither pnpMPA conducts and VA equals VB on the resistors alone, and a high state in which PG sits near VSS.

## 2. Attempts

The table lists the sizings that rested in a wrong state. The figures come from ngspice operating points of ridspa_bias alone (scratch decks), the last two with PG started at 0.2 V.

| Sizing | Corner | State found | Figures |
|---|---|---|---|
| MI1 and MI2 both 4u, loads 1u/8u, tail 1:1 | ss_cold | low | core branch 0.08 uA, VA 0.35 V, VA - VB 0.1 mV |
| MI1 4.3u, loads 0.5u/10u, tail 1:1 | tt, ss_cold | high | PG 0.20 V, core branch 8.2 uA, VA - VB -382 mV, 14 uA standby |
| MI1 4.6u, loads 1u/8u, tail 1:2 | tt, ss_hot, ss_cold | high | 13, 6.4 and 10.9 uA standby |

## 3. Cause

In the low state VA - VB is zero, so the amplifier's own offset decides whether the core climbs or stays. In the high state the tail current grows with the core current, and the long loads need more source-gate voltage than the headroom leaves, so LOAD falls below TAIL and MI2 stops steering the tail.

## 4. Fix

MI1 is 4.6u against 4u for MI2, so the amplifier pulls PG down whenever VA equals VB. The loads are 2u/8u, and with the tail at twice the bias branch the operating point from PG at 0.2 V returns to the working point at tt, ss_hot, ss_cold and ff_hot.
