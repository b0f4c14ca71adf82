# Loop break with a shared supply

## 1. Attempt

The first reference_loop deck fed both copies of ridspa_bias from one package feed.

## 2. Result

With PA_ON high the loop gain started at -180 degrees (24.9 dB at tt) and kept a floor of -24 dB up to 10 MHz. With PA_ON low it started at 0 degrees as expected.

## 3. Cause

The AC on the driven gate line moves the mirror currents and the driver current of the first copy, the shared 0.3 ohm feed turns that into VDD ripple, and the gate line of the second copy follows VDD through CPG. That path bypasses the amplifier and has the opposite sign.

## 4. Fix

Each copy has its own source, 200 pH and 0.3 ohm. The enabled loop then starts at 0 degrees at every corner.
