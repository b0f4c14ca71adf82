# Idle current read after a burst

## 1. Attempt

The idle current of the switch, gate driver and bias was first read 200 ns after the last burst of the edge transient, with PA_ON and DET_ON low.

## 2. Result

That window read 0.33 uA on VDDPA at tt and 0.70 uA at ss_hot (ngspice transient of the three blocks, burst from 105 to 145 ns, average over 350 to 400 ns). A transient that never enables the blocks reads 0.4 nA on VDDPA at tt.

## 3. Cause

After the switch opens, C_B discharges through the VG2 divider with a time constant of about 45 ns. The drain junction and the gate-drain capacitance of the switch (about 2.6 pF together) are charged from VDDPA while VSW falls, so VDDPA carries a displacement current that is still 0.2 uA at 400 ns.

## 4. Fix

Idle current is now taken from a transient that holds PA_ON and DET_ON low from the start, averaged over 200 to 300 ns. An off-state bench that runs a burst first must wait at least 500 ns after it before averaging.
