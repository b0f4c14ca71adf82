# Mirror finger width in the kit model

## 1. Attempt

The first VG1 mirror was drawn as one sg13_lv pMOS of 300u at L 1u with 10 fingers, on the reference gate line PG.

## 2. Result

An ngspice operating point at tt gave 23.8 uA through it at a source-gate voltage of 0.445 V. The same device drawn with 30 fingers (10u each) gave 154 uA, and a 10u device with one finger gave 5.1 uA, so the 30u fingers read about six times low.

## 3. Cause

The kit model gives wrong currents for fingers wider than about 10u. Nothing in the netlist or the simulator log warns of it.

## 4. Fix

Every finger in ridspa_bias is 5u wide or less.
