# Kit buffer pin order in the first benches

## 1. Design

Every digital input of a bench passes through a kit sg13g2_buf_4, whose subcircuit pins are X A VDD VSS, with the output first.

## 2. Failed attempt

The first decks wired the buffers input first. The buffer then drove the bench logic supply and left PA_ON floating, the operating point of the whole macro failed, and after a numerical workaround PA_ON settled at 0.64 V with the PA off.

## 3. Fix

Every buffer instance now lists its output first, and the numerical workaround (rshunt) was removed once the operating point converged without it.
