# Integration method and step of the RF benches

## 1. Design

Every RF bench takes the output power as the DFT fundamental of a settled transient. The stack, the driver tank and the output network carry Q of about 15, so the integration method must not damp the carrier.

## 2. Failed attempt

The first benches ran Gear integration at reltol 1e-4 with a 1 ps maximum step, as the tool notes suggest for convergence of the SG13G2 devices. The same trip step (PA and test path at tt, 3 ns, drive -13.5 dBm available) gave these outputs:

| Method | reltol | Max step | Output (dBm) | CPU (s) |
|---|---|---|---|---|
| Gear | 1e-3 | 2 ps | 0.97 | 9 |
| Gear | 1e-4 | 2 ps | 2.14 | 30 |
| Gear | 1e-4 | 1 ps | 2.52 | 18 |
| Gear | 1e-5 | 1 ps | 2.81 | 15 |
| Gear | 1e-4 | 0.5 ps | 2.87 | 24 |
| Trapezoidal | 1e-4 | 2 ps | 2.61 | 10 |
| Trapezoidal | 1e-4 | 1 ps | 2.87 | 14 |
| Trapezoidal | 1e-4 | 0.5 ps | 2.96 | 26 |

## 3. Cause

Gear integration damps a sine numerically, and the loss is multiplied by the Q of the tanks. At 1 ps it read the output about 0.45 dB low and at 2 ps about 0.8 dB low.

## 4. Fix

The psat, wakeup, stress and trip benches run trapezoidal integration at reltol 1e-4 with a 1 ps step, which reads about 0.1 dB low against the 0.5 ps run. The chain bench runs trapezoidal at reltol 1e-3 with a 2 ps step to stay within the CI budget, and its pout_dbm reads about 0.4 dB low. The offstate bench keeps Gear at reltol 1e-3, because it averages supply current and no tank amplitude enters its figure.

## 5. Present settings

The settings have since moved with the cost of the benches. The psat bench keeps trapezoidal integration at reltol 1e-4 with a 1 ps step. The stress bench runs at reltol 1e-3 with a 1 ps step, the wakeup bench and the chain and settled benches at reltol 1e-3 with a 2 ps step (design note on the cost of the edge benches), and the trip bench at reltol 1e-3 with a 1.5 ps step near the turn and a 2 ps step at its two brackets (design note on the trip read cost). At 1 and 1.5 ps the step, not the tolerance, sets the accuracy: a trip read near the turn gave the same output to 2 mdB at reltol 1e-3 and 1e-4, and 2.089, 2.296, 2.368 and 2.419 dBm at 1.5, 1, 0.75 and 0.5 ps. The trip figure, the output at which FLAG turns, moves by only a few hundredths of a dB over these steps, because the detector reads the same simulated output.
