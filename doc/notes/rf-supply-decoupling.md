# RF driver: carrier current through the VDD feed

## 1. Design

The driver coil L_D (and now L_P) returns its carrier current to two cap_cmim capacitors of 9.6 pF each (80 um square) between VDD and VSS inside ridspa_driver. At 24.125 GHz they are 0.35 ohm, so the coil's return current stays inside the macro and the VDD pin carries only the mean current.

## 2. Failed attempt

With the benches feeding VDD and VDDPA through 200 pH and 0.3 ohm, the first circuit had no decoupling in the macro. The coil returned about 118 mA peak to peak at the carrier through the VDD pin, and the 30 ohm of the feed inductance at f0 took the swing off DRV.

| Circuit | Psat tt (dBm) | PAE tt (%) | Psat ss_hot (dBm) | mu_min tt |
|---|---|---|---|---|
| First circuit, package feed, no decoupling | 4.29 | 2.6 | not run | not run |
| Same with CDEC1 and CDEC2 | 11.48 | 19.7 | 9.01 | 0.39 at 23 GHz |

The figures come from signoff sim psat and stability on the schematic netlists.

## 3. Fix

CDEC1 and CDEC2 stay in ridspa_driver. With them the VDD node ripples by about 30 to 70 mV peak to peak at Psat in the chain with the pre-driver (psat deck copies, tt to ff_hot). The 200 pH feed and 19 pF resonate near 2.6 GHz with a Q of about 10, and the no-drive transient in "RF chain: stability with the pre-driver" shows no ringing that grows.
