# Envelope model of the macro

## 1. Design

The Verilog-A module ridspa_model (model/ridspa.va) describes the macro at envelope speed, so a burst record of milliseconds runs in seconds. OpenVAF compiles it into build/model/ridspa_model.osdi (make model, part of make all), and ngspice loads it with pre_osdi and instantiates it as an N device with a .model card of type ridspa_model. Every parameter default is the tt fit, and a comment beside each group names the run that made it.

The ports are listed below.

| Port | Meaning |
|---|---|
| RFIN | Drive envelope, the peak voltage of the available drive into 50 ohm (0 dBm is 0.3162 V); draws no current |
| RFOUT | Output envelope, the peak of the fundamental across 50 ohm, driven stiffly, so Pout = V^2/100 |
| VDDPA, VDD | Supplies; the model draws its DC current from both |
| VSS | Ground |
| PA_ON, DET_ON | VDD logic, threshold at VDD/2; draw no current |
| VDET, VREF | Detector hold node and replica level as the comparator sees them, each behind 2.6 kohm |

## 2. Equations

The settled output follows a Rapp compression curve. With the linear output G vin, the output is G vin / (1 + (G vin / Vsat)^2p)^(1/2p), where G = gain (1 + gain_vdd (VDD - vdd_nominal)) and Vsat = vsat (1 + vsat_vddpa (VDDPA - vddpa_nominal)). The supplies are read at the model's own pins.

The enable envelope has three first-order states, each a node whose voltage runs from 0 to 1. The supply state follows PA_ON with tau_supply_on or tau_supply_off, and the bias state with tau_bias_on or tau_bias_off. The driver footer closes once the bias state passes 0.9, as the bias block's level sense does, and the output state follows the product of the footer and the supply state with tau_output. The footer threshold gives the dead time of about 3.4 ns ahead of the output rise, which cascaded poles alone cannot give without a slow rise.

The VDDPA current is ipa_off + supply state (ipa_idle + ipa_vddpa (VDDPA - vddpa_nominal) - ipa_off) + ipa_output out^2. The VDD current is idd_off + output state (idd_idle + idd_vdd (VDD - vdd_nominal) + idd_drive vin^2 / (vin + 0.15 V) - idd_off), plus idd_detector while DET_ON is high. In the off state with the drive present only ipa_off and idd_off remain.

VDET follows the output through the hold node. With DET_ON high the settled level is vdet_idle + sqrt((vdet_gain out)^2 + vdet_knee^2) - vdet_knee, which the follower charges through r_rise and the sink discharges at i_sink / c_hold. VREF is the replica level, vref_idle + vref_vdd (VDD - vdd_nominal), with an overshoot that starts at the DET_ON edge and slews down at the same sink rate. With DET_ON low both nodes relax to the levels that the transistor detector settles to (vdet_off with no output, rising with the output above vdet_off_drop, and vref_off), rising through the follower and falling by leakage with tau_leak.

The model leaves out the charge that the supply switch's bypass capacitor draws at each enable edge (a peak of 69 mA from VDDPA at tt), the slow fall of the VDDPA current over about 10 ns after a wake-up (36 mA falling towards the 30 mA of the settled psat run at tt), and the slow drift of VDET while the detector bias settles. The leak time tau_leak (1 us) was not measured. It only sets how slowly VDET and VREF fall with DET_ON low.

## 3. Fit and comparison

The model bench (benches/model.py, bench model of signoff/ridspa.toml) simulates the leaves through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, with the stack and the switch extracted, in one ngspice session. At each corner it runs the macro at six fit settings on the corners of a square about the corner's supplies, fits the compression curve and the on-state currents, and runs the compiled model at every setting. The settings are listed below, with the corner's own supplies as VDDPA0 and VDD0.

| Run | Drive | VDDPA | VDD | Record |
|---|---|---|---|---|
| Fit | -12 and +4 dBm | VDDPA0 - 0.1 V | VDD0 - 0.06 V | 2.5 ns, last 12 periods |
| Fit | -12 and +4 dBm | VDDPA0 + 0.1 V | VDD0 + 0.06 V | 2.5 ns, last 12 periods |
| Fit | -3 dBm | VDDPA0 - 0.1 V | VDD0 + 0.06 V | 2.5 ns, last 12 periods |
| Fit | -3 dBm | VDDPA0 + 0.1 V | VDD0 - 0.06 V | 2.5 ns, last 12 periods |
| Comparison | 0 dBm | VDDPA0 | VDD0 | 4 ns, last 24 periods, as the psat bench |

The comparison shares neither its drive nor either supply with any fit run. psat_error_db is the magnitude of the model's Psat less the transistors', and fit_worst_db the largest output error of the model over the fit settings. The fit runs stop at 2.5 ns and read 12-period windows because the output still drifts as the top-gate bias settles. With 24-period windows a fit run of the planted fault in section 5 did not settle to 0.05 dB. The envelope, detector and off-state parameters keep their tt defaults at every corner.

The runs below are `signoff sim signoff/ridspa.toml model --corner CORNER -j 1` on commit 9b090f9. They simulate the stack and the switch from their extraction and the other leaves from their schematics.

| Corner | Psat, transistors (dBm) | Psat, model (dBm) | psat_error_db | fit_worst_db | PDC, transistors (mW) | PDC, model (mW) | cpu_s |
|---|---|---|---|---|---|---|---|
| tt | 12.280 | 12.274 | 0.0057 | 0.011 | 74.78 | 74.27 | 115.4 |
| ss_hot | 10.564 | 10.553 | 0.011 | 0.038 | 54.76 | 54.42 | 108.9 |

The model row (at most 0.5 dB) is met at both. The bench was not run at ss_cold or ff_hot. Its CPU time stays within 3 minutes a corner.

## 4. Envelope and detector fit

make model-envelope runs benches/model_envelope.py through benches/model_envelope.toml at tt, outside CI. It reads the detector at five drives from -30 to 0 dBm with DET_ON high, the replica at VDD 1.08 and 1.32 V, both nodes with DET_ON low, and the idle levels with the PA off, then fits the envelope and detector time constants to one burst record on transistors (PA_ON and DET_ON rise at 0.3 ns, PA_ON falls at 10.3 ns, 16 ns at 0 dBm) by running the compiled model in a least-squares loop. The defaults come from its run on commit 66074d6 (230 s of CPU). The comparison with that record is given below.

| Figure at tt | Transistors | Model |
|---|---|---|
| PA_ON to within 1 dB of the settled output | 4.17 ns | 4.07 ns |
| PA_ON fall to -3 dB | 0.60 ns | 0.74 ns |
| PA_ON fall to -20 dB | 1.35 ns | 1.25 ns |
| VDET fall with DET_ON high and the PA off | 63.3 mV/ns | 64.7 mV/ns |
| VDET against the settled detector points | | within 3.5 mV |

The replica level of that run is 0.1990 V, and VDET - VREF then crosses zero at 2.90 dBm of output in the fitted curve. The 15 mismatch samples of `signoff sim signoff/ridspa.toml trip --corner tt` on commit d53ddc8 gave trips from 2.35 to 3.04 dBm with a mean of 2.65 dBm (the sixteenth gave no value), so vref_idle was set 7.0 mV lower, at 0.19196 V. The model then crosses zero at 2.64 dBm, read from its operating point at 13 drives.

## 5. Planted fault

The fault feed_output_coils_swapped (tests/faults/feed_output_coils_swapped.patch) swaps the values of the dc-feed coil L_F and the output coil L0 on the analog top, so L_F is 150 pH and L0 80 pH. It is caught by the psat row. The psat figure comes from a copy of commit df6cd3e with the coil values edited as in the patch, and the model figures from a copy of commit 5d8889a with the patch applied by patch -p1 and the benches of commit 9b090f9.

| Run on the faulty copy, ss_hot | Clean | Faulty |
|---|---|---|
| `signoff sim signoff/ridspa.toml psat`, pout_dbm | 10.56 | 5.878 (row missed, at least 9) |
| `signoff sim signoff/ridspa.toml model`, psat_model_dbm | 10.553 | 5.913 |
| the same run, psat_error_db | 0.011 | 0.034 |

The fitted Psat moved by 4.64 dB, and the model still follows the transistors within 0.04 dB, so the model row is not what catches the fault. Three other slips in the RF path were tried at ss_hot on the psat bench and moved Psat too little to fail the row: L_IN 60 pH (10.30 dBm), L0 15 pH (10.23 dBm) and the VGD diode M20 ten times wider (10.15 dBm). L_P at 25 pH and two bias slips, the VG1 mirror M14 at a tenth of its width and the VG1 diode M16 four times wider, left the psat bench with no settled output, which is no catch. L_D at 450 pH dropped Psat to 5.20 dBm, but its fit runs did not settle with 24-period windows and it was not run again. L_IN at 6 nH dropped Psat to -0.53 dBm but left the fit at its bounds.

## 6. Tests

tests/test_modelfit.py and tests/test_model_envelope.py test the fit and the comparison with known answers. They include a stand-in simulator for the model bench that answers with the waveforms of a part of the model's own family, so the bench must find its parameters and a Psat error near zero. Each slip below was applied to a copy, and pytest was run on the copy.

| Slip | Result |
|---|---|
| Output power taken into 25 ohm (a factor of 2) | caught |
| Fit and comparison drives swapped in the plan | caught |
| Comparison run at a fit setting in the bench | caught |
| Worst fit error picked as the best | caught |
| Signed Psat error in place of its magnitude | caught |
| Trip crossing read in a power twice too large | caught |
