v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ridspa_driver.sch   current-limited common-source driver with footer} 0 -800 0 0 0.4 0.4 {}
T {The drain current is set by VGD from the referenced mirror. L_D (outside) loads DRV, so the G1 swing does not grow with VDD.} 0 -750 0 0 0.25 0.25 {}
C {ipin.sym} 0 -600 0 0 {name=p1 lab=RFIN}
C {ipin.sym} 0 -560 0 0 {name=p2 lab=VGD}
C {ipin.sym} 0 -520 0 0 {name=p3 lab=FOOT}
C {iopin.sym} 0 -480 0 0 {name=p4 lab=DRV}
C {iopin.sym} 0 -440 0 0 {name=p5 lab=VDD}
C {iopin.sym} 0 -400 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 -100 0 0 {name=CIN model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -130 0 0 {name=l1 sig_type=std_logic lab=RFIN}
C {lab_pin.sym} 200 -70 0 0 {name=l2 sig_type=std_logic lab=GD}
T {Cin 1.0 pF: five times the MD gate, so the 50 ohm drive is not divided down} 230 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 100 0 0 {name=RGD w=1e-6 l=2.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 70 0 0 {name=l3 sig_type=std_logic lab=VGD}
C {lab_pin.sym} 200 130 0 0 {name=l4 sig_type=std_logic lab=GD}
T {RGD 700 ohm: 14 times the source impedance, 1.3 ns with Cin and the VGD diode} 230 80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 450 100 0 0 {name=RGM w=30e-6 l=1.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 450 70 0 0 {name=l15 sig_type=std_logic lab=GD}
C {lab_pin.sym} 450 130 0 0 {name=l16 sig_type=std_logic lab=GM}
T {RGM 16 ohm: outweighs the negative gate resistance that L_D gives through Cgd, so |S11| stays below 1} 450 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 0 {name=MD l=0.13u w=120u ng=60 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 70 0 1 {name=l5 sig_type=std_logic lab=DRV}
C {lab_pin.sym} 680 100 0 0 {name=l6 sig_type=std_logic lab=GM}
C {lab_pin.sym} 720 130 0 1 {name=l7 sig_type=std_logic lab=SF}
C {lab_pin.sym} 720 100 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {MD 120u: 19 mA at VGD 0.9 V gives 0.35 V of G1 amplitude at tt; wider only loads the 50 ohm input} 760 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 400 0 0 {name=MF l=0.2u w=450u ng=150 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 370 0 1 {name=l9 sig_type=std_logic lab=SF}
C {lab_pin.sym} 680 400 0 0 {name=l10 sig_type=std_logic lab=FOOT}
C {lab_pin.sym} 720 430 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 400 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {MF 450u x 0.2u: 2.3 ohm on, 45 mV of source drop at 19 mA; the longer gate leaks less at ff_hot} 760 410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 100 0 0 {name=CWDRV model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1100 70 0 0 {name=l13 sig_type=std_logic lab=DRV}
C {lab_pin.sym} 1100 130 0 0 {name=l14 sig_type=std_logic lab=VSS}
T {10 fF: DRV bus to the coil and Cc (estimate)} 1130 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=MIP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 400 0 0 {name=l18 sig_type=std_logic lab=FOOT}
C {lab_pin.sym} 220 430 0 1 {name=l19 sig_type=std_logic lab=FOOT_B}
C {lab_pin.sym} 220 400 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=MIN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l21 sig_type=std_logic lab=FOOT_B}
C {lab_pin.sym} 180 600 0 0 {name=l22 sig_type=std_logic lab=FOOT}
C {lab_pin.sym} 220 630 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 600 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {Clamp inverter: FOOT_B high while the footer is open} 250 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 400 0 0 {name=MSH l=0.13u w=60u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 370 0 1 {name=l25 sig_type=std_logic lab=GM}
C {lab_pin.sym} 430 400 0 0 {name=l26 sig_type=std_logic lab=FOOT_B}
C {lab_pin.sym} 470 430 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 470 400 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {MSH 60u: 17 ohm gate clamp while off, so the LO drive no longer rectifies through MD into the footer} 480 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 -100 0 0 {name=CDEC model=cap_cmim w=80e-6 l=80e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -130 0 0 {name=l90 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1400 -70 0 0 {name=l91 sig_type=std_logic lab=VSS}
T {CDEC 9.6 pF: returns the driver coil's carrier current inside the macro} 1430 -120 0 0 0.2 0.2 {}
