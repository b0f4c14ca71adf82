# Hold capacitor decay in the first self-test

## 1. Design

The detector's follower sinks discharge the hold capacitors while DET_ON stays high, so that the second strobe, two clocks after PA_ON falls, reads VDET below VREF.

## 2. Failed attempt

The first chain run at tt (chain bench, 80 ns) ended with DONE high and PASS low. With 5 uA sinks and 200 fF hold capacitors, VDET fell at about 25 mV/ns from 0.68 V at Psat and was still 0.27 V against a VREF of 0.22 V at the second strobe, so FLAG read high in the off phase.

## 3. Cause

The decay was sized at 8 dBm (6.7 ns), but at Psat the hold capacitor charges to about 0.46 V above VREF, which takes 18 ns at 25 mV/ns.

## 4. Fix

Both sinks (MSD, MSR) were widened from 2 um to 6 um, so each carries 15 uA and the hold capacitor slews at about 75 mV/ns. The replica sink was widened with the detector sink to keep the offset symmetric. The chain bench then passed at tt (selftest_pass 1, run of the chain bench at tt with trapezoidal integration at a 2 ps step).
