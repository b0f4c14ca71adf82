# Radar frame on the envelope model

## 1. Design

make burst runs benches/burst.py, which drives the envelope model (model/ridspa.va with its tt defaults) through one radar frame at each end of the two supplies. The frame holds 64 chirps of 51.2 us with the PA on and 12.8 us off, 4.096 ms in all after a 2 us lead, with the 0 dBm drive present throughout and DET_ON low. Both supplies come through 200 pH and 0.3 ohm from their sources. PA_ON has 50 ps edges, and flat points of its source after every edge make the solver resolve the wake-up inside a record stepped at up to 0.64 us. The script prints the settled output and the wake-up of every chirp, the energy per frame from both sources and the mean current from each, and draws doc/burst.png (the first wake-up and the output of every chirp). It runs outside CI in about 8 s.

## 2. Results

The figures below were printed by `make burst` on commit df4d3df. Every chirp of a frame gave the same output to the printed 0.001 dB.

| VDDPA (V) | VDD (V) | Output per chirp (dBm) | Wake-up (ns) | Energy per frame (uJ) | Mean IVDDPA (mA) | Mean IVDD (mA) |
|---|---|---|---|---|---|---|
| 1.30 | 1.08 | 11.364 | 4.059 | 203.54 | 21.689 | 19.904 |
| 1.30 | 1.32 | 11.480 | 4.063 | 243.44 | 21.772 | 23.583 |
| 1.50 | 1.08 | 12.931 | 4.062 | 246.64 | 25.811 | 19.904 |
| 1.50 | 1.32 | 13.095 | 4.062 | 287.14 | 25.982 | 23.583 |

The wake-up runs from the PA_ON edge to within 1 dB of the chirp's settled output. The mean currents include the 12.8 us gaps, in which the model draws its off-state currents (1.17 uA from VDD, none from VDDPA). The energy leaves out the bypass charge that the supply switch draws at each enable edge, which the model does not carry (design note on the envelope model).

The figures are those of the tt model at the supply ends. The model takes its supply dependence from fit runs 0.1 V and 0.06 V about the tt supplies (design note on the envelope model), so VDD at 1.08 and 1.32 V lies beyond the fit runs by 0.06 V.
