# Detector: tap ratio and replica offset

## 1. Design

A cmim divider (CTOP from RFOUT, CBOT to VSS) feeds the gate of the sg13_lv follower MD, which charges the hold capacitor CH to the positive peak (VDET). The replica follower MR sits at the same bias plus the drop of IBIAS across ROFF and gives VREF. FLAG trips when the rectified tap swing equals that drop, so the trip is set by IBIAS times ROFF and by the tap ratio.

## 2. Failed attempts

The prototype runs below are transients at tt with a 24.125 GHz sine from 50 ohm into 50 ohm, 15 ns long, with VDET - VREF averaged over the last 2 ns. The trip point is where VDET - VREF crosses zero.

| Attempt | CTOP, CBOT (fF) | Tap ratio | VDET - VREF at 3 dBm (mV) | Slope (mV/dB) |
|---|---|---|---|---|
| first | 50, 17 | 0.57 | -80 | 23 |
| tap resized | 80, 14 | 0.70 | -14 | 29 |

In both, the offset came from a separate 5 uA level current, mirrored from IBIAS through an nMOS and a pMOS mirror into ROFF.

## 3. Causes

The gate of MD (16 um) and the tap bias resistor add about 20 fF to CBOT, which the first tap did not count, so the ratio fell to 0.57 and the slope with it.

The level current passed two mirrors of short, small devices. Their mismatch gives about 5% of current (1 sigma) and therefore about 12 mV of trip offset, which is 0.45 dB alone and larger than the whole mismatch share of the budget at 3 sigma. Larger mirror devices would have taken longer than the two clocks between DET_ON and the first strobe to settle from IBIAS.

## 4. Fixes

CTOP is 80 fF and CBOT 14 fF, which gives 0.70 with the device and wiring load, and RFOUT sees about 24 fF. The level current and its mirrors were removed. IBIAS now flows through ROFF (11 kohm) into the diode MB, so the replica offset is IBIAS times ROFF with no mirror in the path. The trip then follows IBIAS directly (10% of IBIAS moves it by about 0.8 dB), so IBIAS must be a referenced current.
