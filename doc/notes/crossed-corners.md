# Crossed corners

## 1. Design

The locked corners pair slow devices with worst-case passives and a low supply, and fast devices with best-case passives and a high supply. The crossed corners below take each block's shortest bench once at the combinations that the specification's ranges also allow. They run outside CI with `make crossed`, from benches/crossed.toml, on the same netlists as the sign-off (the stack and the switch from their extraction).

| Corner | Process | VDD (V) | VDDPA (V) | Temperature (C) | Passives |
|---|---|---|---|---|---|
| ss_cold_bcs | ss | 1.08 | 1.3 | -40 | bcs |
| ff_hot_low | ff | 1.08 | 1.3 | 85 | bcs |
| ff_hot_wcs | ff | 1.32 | 1.5 | 85 | wcs |
| ss_hot_bcs | ss | 1.08 | 1.3 | 85 | bcs |

## 2. Results

The figures below come from `signoff sim benches/crossed.toml` on the present netlists: psat and stability on commit 07a9884, offstate on commit 7c2c825 (the bias with its kick compensation; psat, stability and the off state do not depend on the compensation devices beyond their gate capacitance).

| Corner | Psat (dBm) | PAE (%) | PDC (mW) | Split | mu_min | Off-state current (uA) |
|---|---|---|---|---|---|---|
| ss_cold_bcs | 11.13 | 20.26 | 59.2 | 1.686 | 0.398 at 23.5 GHz | 1.41 |
| ff_hot_low | 11.15 | 18.46 | 65.2 | 1.217 | 0.386 at 22.5 GHz | 2.93 |
| ff_hot_wcs | 12.83 | 21.09 | 86.3 | 1.086 | 0.332 at 22.5 GHz | 2.16 |
| ss_hot_bcs | 10.49 | 17.85 | 57.1 | 1.527 | 0.356 at 23.5 GHz | 1.80 |

The trip bench (without mismatch) and the bias block's two reference benches ran on commit 812a601, with the latched bias senses.

| Corner | Trip (dBm) | Reference phase margin (deg) | Reference start (us) |
|---|---|---|---|
| ss_cold_bcs | 2.589 | 84.42 | 21.24 |
| ff_hot_low | 3.153 | 88.49 | 74.30 |
| ff_hot_wcs | 2.898 | 90.98 | 53.49 |
| ss_hot_bcs | 3.158 | 87.36 | 76.65 |

## 3. Outcome

Every block that these benches reach works at the crossed corners, and every binding row that they print is met: Psat at least 10.49 dBm, PAE at least 17.85 %, the off-state current at most 2.93 uA, the trip point within 2.59 to 3.16 dBm, the reference's phase margin at least 84.4 degrees and its start at most 76.7 us. mu stays below 1 at every crossed corner as at the locked ones (row stability, in signoff/pending). No case needed a new row. The wake-up and the stress were not run at these corners.
