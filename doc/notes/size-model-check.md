# Sizing model against the psat bench

## 1. Design

make size finds the periodic steady state of the stack in the time domain. The nodes MID, D, G2, DRV and G1 share one capacitance matrix, and both devices take their drain current from a table of sg13_lv current against gate and drain bias. G2 floats on C2 and the M2 gate capacitance around VG2, fed through RG2 and the source resistance of the rppd divider on VSW. M1 is driven by G1 behind Cc, and DRV carries a Norton source into L_D. VSW sits on the supply switch bypass, so only the mean feed current drops across the switch and the package.

The drawn point is read from the netlists on every run. W1, W2, C2, Cc, C0, RG1 and RG2 come from the stack leaf, the divider from the G2 bias leaf, the MD width from the driver leaf, and L_F, L0 and L_D from the parameters of the analog top. Wire capacitance between MID, D, G1, G2 and DRV comes from the extracted stack when it exists. A fit whose driver-side netlists differ from the present ones is refused with one line and exit 2.

The sweep keeps the best tt PAE among points whose every terminal pair of M1 and M2 stays under 2.3 V at ff_hot (1.5 V, cap bcs) and whose ss_hot Psat reaches PSAT_MIN_DBM (9.5 dBm unless given). The split is printed but is not a constraint. The full run takes about 15 s of CPU.

## 2. Fitted quantities

The sizing reads the quantities below from the generated fit file. Every one comes from a short ngspice run at each corner.

| Quantity | Fit run |
|---|---|
| Drain current against Vgs 0 to 2.2 V and Vds 0 to 4.6 V | DC sweep of a 100 um device |
| Cout, Cin, and Cgd off and on, per um | AC runs at the carrier |
| k of the M1 gate loss k f0 Cin Von^2 | sine-driven gate through the finger gate resistance |
| Well and n-well capacitance per um of W2 | isolbox at the carrier |
| rppd sheet and end resistance, cmim area and edge capacitance | three resistors and two capacitors |
| Norton current at DRV, VDD power, VG1, VDDPA bias current, supply resistance | analog top without the stack at 0 dBm from 50 ohm, DRV held at VDD, VSW loaded with 30 mA |

## 3. Power balance

Each balance line in the printout is taken from the settled period. The driver chain line is its VDD power plus the RF drive less the power its Norton source delivers at DRV, so Pout plus every loss less the RF drive equals PDC, and PAE is (Pout - 1 mW) / PDC as in the psat bench. The residual is the integration error, 0.1 mW at tt and 0.35 mW at ss_hot on the drawn point.

## 4. Comparison with the psat bench

The bench runs were `signoff sim signoff/ridspa.toml psat --corner tt -j 1` and `--corner ss_hot` on the present design (L_D 45 pH, pre-driver 36 um, C2 2.25 pF, the referenced bias). They simulate the drawn core from its extraction and the other leaves from their schematics. The model ran `make size STACK=2 F0=24.125e9` after `make fit` on the same netlists. The table gives the model value, the bench value and the difference.

| Corner | Figure | make size | psat bench | Difference |
|---|---|---|---|---|
| tt | Psat (dBm) | 12.05 | 12.28 | -0.23 dB |
| tt | PAE (%) | 18.1 | 21.41 | -3.3 points |
| tt | PDC VDDPA (mW) | 44.9 | 41.29 | +9 % |
| tt | PDC VDD (mW) | 38.3 | 33.01 | +16 % |
| tt | Split | 1.29 | 1.298 | -0.01 |
| ss_hot | Psat (dBm) | 10.42 | 10.56 | -0.14 dB |
| ss_hot | PAE (%) | 17.6 | 19.09 | -1.5 points |
| ss_hot | PDC VDDPA (mW) | 31.5 | 31.36 | +0.4 % |
| ss_hot | PDC VDD (mW) | 25.3 | 23.09 | +10 % |
| ss_hot | Split | 1.50 | 1.482 | +0.02 |

Psat agrees within 0.5 dB at both corners, and PAE within 2 points at ss_hot. PAE at tt is 3.3 points low, outside the 2 points wanted, because the Norton source is taken with DRV held at VDD and the model books the VDD power of that held run, 16 % above the bench's. The earlier run of this comparison, on the design before the retune for the extracted core, had tt within both tolerances and ss_hot 0.94 dB and 2.7 points high.

## 5. Failed attempts

A Norton source with the output admittance fitted from a second run with DRV on 20 ohm to VDD (about 50 ohm and 260 fF at tt, 81 ohm and 209 fF at ss_hot) put Psat 1.17 dB low at tt and 1.40 dB low at ss_hot, and PAE 4.1 and 4.4 points low. The VDD power fitted linearly against the DRV swing from the same two runs matched the bench within 2 % (35.2 against 35.19 mW at tt, 20.1 against 19.75 mW at ss_hot). The 20 ohm run sees a DRV swing far from the one in the chain, so the linear admittance overstates the loss.

The fitted capacitance alone (no conductance) put Psat 0.87 dB low at tt and 0.69 dB low at ss_hot. The plain source with the VDD power extrapolated to the model's larger DRV swing put VDD at 22.2 mW at tt against 35.19 mW. The plain source with the held-drain VDD power is kept (section 4). On the present design the same extrapolation gave 22.0 mW of VDD power against 33.01 mW on the bench at tt, and PAE of 22.5 % against 21.41 %, an agreement that comes only from two errors cancelling, so it was not kept either. A Norton source fitted with DRV on the L_D, Cc and G1 network of the drawn point is the next step.
