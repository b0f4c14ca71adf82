# Speed-up capacitor across the VG2 divider

## 1. Attempt

A cmim capacitor across the upper divider resistor (VSW to VG2) was tried, so that the VSW edge would kick charge into C2 through the stack's gate feed resistor.

## 2. Result

The settling below comes from an ngspice transient of the switch, gate driver and bias at tt, with 1 kOhm and 2 pF standing in for the G2 feed and C2, and a 300 ohm divider.

| Speed-up capacitor | G2 to 90%, first burst from empty C2 | G2 to 90%, after a 60 ns gap |
|---|---|---|
| none | 7.19 ns | 6.12 ns |
| 2 pF | 7.11 ns | 5.97 ns |
| 4 pF | 6.77 ns | 5.54 ns |

## 3. Cause

The divider node settles quickly. G2 then charges through the feed resistor, and 1 kOhm with 2 pF is a 2 ns time constant that no change at the divider node removes. The charge that a few pF can pass from a 1.3 V step is a fraction of what C2 needs.

## 4. Fix

No capacitor was kept. The divider was set to a Thevenin resistance of 300 ohm. G2 settling is shortened only by a smaller feed resistor or a smaller C2 in the stack.
