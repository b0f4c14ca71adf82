# Off-state current with the LO drive present

## 1. Design

Between bursts the footer MF opens and VGD is pulled to VSS, while the rated 0 dBm drive stays on at RFIN. The off-state row allows 5 uA at ff_hot, summed over VDD and VDDPA, with the sequencer clocked at 100 MHz.

## 2. Attempts

The figures below come from the offstate bench at ff_hot (1.32 V, 1.5 V, 85 C), one clock period after the operating point.

| Change | ioff (uA) | Psat at ss_hot (dBm) |
|---|---|---|
| First cut with the retuned bias block (footer 300 um, L 0.13 um) | 5.46 | 9.35 |
| Footer 450 um, L 0.2 um | 5.26 | 9.41 |
| Gate clamp MSH (60 um) on the MD gate while FOOT is low | 0.70 | 9.19 |
| Same design, supply current read behind a 1 ohm and 1 nF bypass | 0.42 | 9.19 |

## 3. Cause

With the footer open, its drain capacitance still grounds the source of MD at the carrier. The LO swings the MD gate by about 0.3 V around VSS, so MD conducts on every positive peak and the rectified current flows from VDD through L_D into the footer node, where the footer's leakage carries it away. A per-block breakdown of the first cut put about 3.9 uA of the 5.3 uA drawn from VDD into L_D. The longer footer barely helped, because the footer node simply settles higher.

The first readings also carried a measurement error. The driver coil carries several mA of carrier current, and a one-clock window holds 241.25 carrier periods, so part of a cycle was left in the mean. The post script now averages over one carrier period before it averages over the clock period, and the bench feeds both supplies through a 1 ohm and 1 nF bypass so that the sources carry only the mean.

## 4. Fix

The clamp MSH shorts the MD gate to VSS through about 17 ohm while FOOT is low, which cuts the gate swing by about three and the rectified current by far more. Its capacitance costs about 0.2 dB of Psat at ss_hot. It opens with FOOT, so it adds nothing to the wake-up path.
