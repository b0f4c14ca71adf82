# Gate driver chain from the slow shifter output

## 1. Attempt

The first gate driver took the chain input from SHIFT, the level shifter node that rises through its cross-coupled pMOS. Three inverters followed (nMOS 4u, 25u and 150u, pMOS 8u, 40u and 100u), with 1u shifter pMOS devices and 4u shifter nMOS devices.

## 2. Result

The timing below comes from an ngspice transient of the gate driver and switch with a 35 ohm load on VSW, run at ss_cold (1.08 V, 1.3 V, -40 C) with the first-cut sizes.

| Interval | Measured | Budget |
|---|---|---|
| PA_ON to shifter output | 1.26 ns | 0.3 ns |
| Shifter output to GATE at half swing | 2.24 ns | 1.5 ns |

## 3. Cause

SHIFT rises only after SHIFT_B has fallen and then through a 1u sg13_hv pMOS, which has about a quarter of the drive of an nMOS of the same width. Every sg13_hv stage took 0.6 to 0.8 ns because each edge arrived slowly from the stage before.

## 4. Fix

The chain now taps SHIFT_B, whose fall is pulled by a 20u nMOS driven straight from PA_ON. Two stages follow (an 80u pMOS predriver and the final 150u nMOS), so the timed edge is one pMOS rise and one nMOS fall. The same transient at ss_cold then gave 0.33 ns for the level shift, 1.08 ns for the chain and 0.77 ns for the VSW rise.
