v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ridspa_driver.sch   input match, pre-driver and driver with footers} 0 -800 0 0 0.4 0.4 {}
T {The pre-driver lifts the 0 dBm drive to a near rail-to-rail swing at the MD gate, so MD can drive G1 far enough that M1 switches. L_IN, L_P and L_D sit outside in the analog top.} 0 -750 0 0 0.25 0.25 {}
C {ipin.sym} 0 -600 0 0 {name=p1 lab=RFIN}
C {ipin.sym} 0 -560 0 0 {name=p2 lab=VGP}
C {ipin.sym} 0 -520 0 0 {name=p3 lab=VGD}
C {ipin.sym} 0 -480 0 0 {name=p4 lab=FOOT}
C {iopin.sym} 0 -440 0 0 {name=p5 lab=PDRV}
C {iopin.sym} 0 -400 0 0 {name=p6 lab=DRV}
C {iopin.sym} 0 -360 0 0 {name=p7 lab=VDD}
C {iopin.sym} 0 -320 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 -100 0 0 {name=CIN model=cap_cmim w=4.08e-6 l=4.08e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -130 0 0 {name=l1 sig_type=std_logic lab=RFIN}
C {lab_pin.sym} 200 -70 0 0 {name=l2 sig_type=std_logic lab=VSS}
T {C_IN 25 fF: shunt arm of the L-section with L_IN 0.6 nH; 40 fF gave 0.2 dB less at ss_hot} 230 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 100 0 0 {name=CINB model=cap_cmim w=14.14e-6 l=14.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 70 0 0 {name=l3 sig_type=std_logic lab=RFIN}
C {lab_pin.sym} 200 130 0 0 {name=l4 sig_type=std_logic lab=GP}
T {0.3 pF: DC block, 7 times the MP gate; 1 pF cost 0.4 ns of wake-up through the VGD line} 230 80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 300 0 0 {name=RGP w=2e-6 l=2.06e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 270 0 0 {name=l5 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 200 330 0 0 {name=l6 sig_type=std_logic lab=GP}
T {RGP 300 ohm: sets the matched gate swing near 0.6 V peak and damps the input} 230 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 100 0 0 {name=MP l=0.13u w=36u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 70 0 1 {name=l7 sig_type=std_logic lab=PDRV}
C {lab_pin.sym} 480 100 0 0 {name=l8 sig_type=std_logic lab=GP}
C {lab_pin.sym} 520 130 0 1 {name=l9 sig_type=std_logic lab=SP}
C {lab_pin.sym} 520 100 0 1 {name=l10 sig_type=std_logic lab=VSS}
T {MP 36u: 54 fF of gate, still inside the L-section; 30u gave 0.1 dB less at ss_hot on the extracted core} 560 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 400 0 0 {name=MFP l=0.2u w=100u ng=33 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 370 0 1 {name=l11 sig_type=std_logic lab=SP}
C {lab_pin.sym} 480 400 0 0 {name=l12 sig_type=std_logic lab=FOOT}
C {lab_pin.sym} 520 430 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 400 0 1 {name=l14 sig_type=std_logic lab=VSS}
T {MFP 100u x 0.2u: pre-driver footer, 20 mV drop, opens with PA_ON} 560 410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 -100 0 0 {name=CWP model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 800 -130 0 0 {name=l15 sig_type=std_logic lab=PDRV}
C {lab_pin.sym} 800 -70 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {5 fF: PDRV to L_P and Cp (estimate)} 830 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 100 0 0 {name=RLP w=2e-6 l=1.28e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 70 0 0 {name=l17 sig_type=std_logic lab=PDRV}
C {lab_pin.sym} 800 130 0 0 {name=l18 sig_type=std_logic lab=VDD}
T {RLP 200 ohm across L_P: damps the pre-driver tank so that the MD gate sees a resistive source, for mu} 830 80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 300 0 0 {name=CP model=cap_cmim w=25.82e-6 l=25.82e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 270 0 0 {name=l19 sig_type=std_logic lab=PDRV}
C {lab_pin.sym} 800 330 0 0 {name=l20 sig_type=std_logic lab=GD}
T {Cp 1 pF: couples PDRV onto the MD gate} 830 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 100 0 0 {name=RGD w=1e-6 l=1.28e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 70 0 0 {name=l21 sig_type=std_logic lab=VGD}
C {lab_pin.sym} 1100 130 0 0 {name=l22 sig_type=std_logic lab=GD}
T {RGD 400 ohm: recharges Cp from VGD in 0.5 ns when the MD gate clamp lets go} 1130 80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 300 0 0 {name=RGM w=50e-6 l=0.51e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 270 0 0 {name=l23 sig_type=std_logic lab=GD}
C {lab_pin.sym} 1100 330 0 0 {name=l24 sig_type=std_logic lab=GM}
T {RGM 4 ohm: with RLP it outweighs the negative gate resistance that L_D gives through Cgd} 1130 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 100 0 0 {name=MD l=0.13u w=120u ng=60 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 70 0 1 {name=l25 sig_type=std_logic lab=DRV}
C {lab_pin.sym} 1380 100 0 0 {name=l26 sig_type=std_logic lab=GM}
C {lab_pin.sym} 1420 130 0 1 {name=l27 sig_type=std_logic lab=SF}
C {lab_pin.sym} 1420 100 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {MD 120u at VGD 0.9 V: wider only loads the pre-driver, see the RF chain note} 1460 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 400 0 0 {name=MF l=0.2u w=450u ng=150 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 370 0 1 {name=l29 sig_type=std_logic lab=SF}
C {lab_pin.sym} 1380 400 0 0 {name=l30 sig_type=std_logic lab=FOOT}
C {lab_pin.sym} 1420 430 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 400 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {MF 450u x 0.2u: 2.3 ohm on, 45 mV of source drop at 19 mA} 1460 410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1700 100 0 0 {name=CWDRV model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1700 70 0 0 {name=l33 sig_type=std_logic lab=DRV}
C {lab_pin.sym} 1700 130 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {10 fF: DRV bus to the coil and Cc (estimate)} 1730 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 700 0 0 {name=MIP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 670 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 700 0 0 {name=l36 sig_type=std_logic lab=FOOT}
C {lab_pin.sym} 220 730 0 1 {name=l37 sig_type=std_logic lab=FOOT_B}
C {lab_pin.sym} 220 700 0 1 {name=l38 sig_type=std_logic lab=VDD}
T {Clamp inverter: FOOT_B high while the footers are open} 260 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 900 0 0 {name=MIN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 870 0 1 {name=l39 sig_type=std_logic lab=FOOT_B}
C {lab_pin.sym} 180 900 0 0 {name=l40 sig_type=std_logic lab=FOOT}
C {lab_pin.sym} 220 930 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 900 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {} 260 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 700 0 0 {name=MSH l=0.13u w=60u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 670 0 1 {name=l43 sig_type=std_logic lab=GM}
C {lab_pin.sym} 480 700 0 0 {name=l44 sig_type=std_logic lab=FOOT_B}
C {lab_pin.sym} 520 730 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 700 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {MSH 60u: 17 ohm MD gate clamp while off, so the LO drive does not rectify into the footer} 560 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 900 0 0 {name=MSHP l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 870 0 1 {name=l47 sig_type=std_logic lab=GP}
C {lab_pin.sym} 480 900 0 0 {name=l48 sig_type=std_logic lab=FOOT_B}
C {lab_pin.sym} 520 930 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 900 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {MSHP 10u: the same clamp at the pre-driver gate} 560 910 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 700 0 0 {name=CDEC1 model=cap_cmim w=80.00e-6 l=80.00e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 670 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1100 730 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {CDEC1, CDEC2 2 x 9.6 pF: the L_P and L_D carrier currents return here, 0.35 ohm at f0, not through the VDD pin} 1130 680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 900 0 0 {name=CDEC2 model=cap_cmim w=80.00e-6 l=80.00e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 870 0 0 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1100 930 0 0 {name=l54 sig_type=std_logic lab=VSS}
T {} 1130 880 0 0 0.2 0.2 {}
