# Bias levels for the RF chain

## 1. Design

The RF chain was tuned with VG1 at 0.70 V, VGD at 0.90 V and VG2 at 0.95 of VSW. The bias block sets VG1 and VGD with diode-connected sg13_lv nMOS devices (M16 and M20) fed from the PBIAS mirror, so both follow the threshold of the stack and of the driver. M16 uses 2u fingers at L 0.13u, like the replica devices of the footer enable, and M20 uses the 2u finger of MD, so each diode runs at the current density of the device that it biases. VG2 comes from the rppd divider RV2TOP and RV2BOT on VSW.

## 2. Failed attempt

The first retune kept the reference at 185 uA and set M16 from the density that a single 1u diode needs for 0.70 V at tt (46 uA per um). The levels below are ngspice operating points of ridspa_bias alone at tt, with VSW at 0.97 of VDDPA and the detector's diode on IBIAS.

| M16 | M18 | VG1 (V) | VGD (V) |
|---|---|---|---|
| 36u | 60u | 0.660 | 0.836 |
| 32u | 80u | 0.673 | 0.885 |
| 26u | 90u | 0.699 | 0.904 |

## 3. Cause

The mirror branches deliver less than their width ratio. The branch switches M15 and M19 drop 0.18 V and 0.10 V at tt, so M14 and M18 run with a smaller source-drain voltage than the M11 diode, and the VGD branch has only about 0.3 V of headroom at 1.2 V. The single-finger density therefore underestimated the width change needed.

## 4. Fix

M16 is 26u and M18 90u. The reference was later raised to about 360 uA (M11 40u, RREF 1.3 kohm) for the wake-up, which left the mirror currents unchanged. The operating points of the final block are listed below, from the same ngspice operating point at each corner with PA_ON and DET_ON high.

| Corner | VG1 (V) | VGD (V) | VG2 / VSW | IBIAS (uA) | VDD current (mA) |
|---|---|---|---|---|---|
| tt | 0.697 | 0.902 | 0.950 | 18.2 | 2.85 |
| ss_hot | 0.672 | 0.848 | 0.950 | 11.5 | 1.75 |
| ss_cold | 0.719 | 0.872 | 0.950 | 11.2 | 1.72 |
| ff_hot | 0.673 | 0.937 | 0.950 | 26.2 | 4.19 |

The psat bench (signoff sim signoff/ridspa.toml psat) gave the results below. The ideal-source rows replace the bias block with fixed sources of 0.70 V, 0.90 V, 0.95 VSW and FOOT at VDD in a copy of the same deck.

| Corner | Bias | Gate feeds | Pout (dBm) | PAE (%) | PDC (mW) |
|---|---|---|---|---|---|
| tt | ideal sources | RG1 1.1k, RGD 2.1k, RG2 2.1k | 11.48 | 20.8 | 62.8 |
| tt | ideal sources | RG1 200, RGD 700, RG2 300 | 11.32 | 20.1 | 62.5 |
| tt | ridspa_bias | RG1 200, RGD 700, RG2 300 | 11.32 | 19.1 | 65.7 |
| ss_hot | ideal sources | RG1 200, RGD 700, RG2 300 | 8.91 | 15.7 | 43.3 |
| ss_hot | ridspa_bias | RG1 200, RGD 700, RG2 300 | 8.51 | 15.1 | 40.5 |
| ss_cold | ridspa_bias | RG1 200, RGD 700, RG2 300 | 9.62 | 19.4 | 42.1 |
| ff_hot | ridspa_bias | RG1 200, RGD 700, RG2 300 | 12.14 | 16.2 | 94.7 |

At tt the block gives the same output as ideal sources, and the 3.2 mW of bias current costs 1.0 point of PAE. At ss_hot the reference current falls with VDD to 0.63 of its tt value, so VG1 and VGD sit 28 mV and 52 mV below the tuned levels and Psat is 0.4 dB below the ideal-source figure. The Psat row of 9 dBm at every corner is not met at ss_hot, and it is missed there even with ideal sources and the lower gate feeds. Part of the VGD shortfall is headroom, because M19 leaves M18 very little source-drain voltage at 1.08 V. A wider switch, or one that turns the mirror off at its gate, is the cheaper step. A reference current that does not follow VDD is the larger one, and the stress at ff_hot must be rechecked with it, because VG1 at ff_hot will then fall with the threshold.

Because the reference current rises with VDD, VG1 at ff_hot stays at 0.673 V instead of falling with the threshold. The stress bench (signoff sim signoff/ridspa.toml stress --corner ff_hot) gave a worst terminal-pair peak of 1.62 V at -40 C and 1.50 V at 85 C, both across M2 from drain to source, with Vdg1 at 1.18 V and 1.28 V.
