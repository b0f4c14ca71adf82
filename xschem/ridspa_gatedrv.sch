v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
 ridspa_gatedrv.sch    switch gate driver from PA_ON
------------------------------------------------------------} -400 -620 0 0 0.3 0.3 {}
T {Input inverter (VDD)} -200 -480 0 0 0.25 0.25 {}
T {Level shifter to VDDPA} 0 -480 0 0 0.25 0.25 {}
T {Predriver and final stage, GATE low = switch on} 400 -480 0 0 0.25 0.25 {}
T {n 2u, p 4u: drives one shifter gate} -200 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -360 0 0 {name=M1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -390 0 1 {name=p1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -220 -360 0 0 {name=p2 sig_type=std_logic lab=PA_ON}
C {lab_pin.sym} -180 -330 0 1 {name=p3 sig_type=std_logic lab=ON_B}
C {lab_pin.sym} -180 -360 0 1 {name=p4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -240 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -270 0 1 {name=p5 sig_type=std_logic lab=ON_B}
C {lab_pin.sym} -220 -240 0 0 {name=p6 sig_type=std_logic lab=PA_ON}
C {lab_pin.sym} -180 -210 0 1 {name=p7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -180 -240 0 1 {name=p8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -360 0 0 {name=M3 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -390 0 1 {name=p9 sig_type=std_logic lab=VDDPA}
C {lab_pin.sym} -20 -360 0 0 {name=p10 sig_type=std_logic lab=SHIFT}
C {lab_pin.sym} 20 -330 0 1 {name=p11 sig_type=std_logic lab=SHIFT_B}
C {lab_pin.sym} 20 -360 0 1 {name=p12 sig_type=std_logic lab=VDDPA}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -240 0 0 {name=M4 l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=p13 sig_type=std_logic lab=SHIFT_B}
C {lab_pin.sym} -20 -240 0 0 {name=p14 sig_type=std_logic lab=PA_ON}
C {lab_pin.sym} 20 -210 0 1 {name=p15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -240 0 1 {name=p16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -360 0 0 {name=M5 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -390 0 1 {name=p17 sig_type=std_logic lab=VDDPA}
C {lab_pin.sym} 180 -360 0 0 {name=p18 sig_type=std_logic lab=SHIFT_B}
C {lab_pin.sym} 220 -330 0 1 {name=p19 sig_type=std_logic lab=SHIFT}
C {lab_pin.sym} 220 -360 0 1 {name=p20 sig_type=std_logic lab=VDDPA}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -240 0 0 {name=M6 l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -270 0 1 {name=p21 sig_type=std_logic lab=SHIFT}
C {lab_pin.sym} 180 -240 0 0 {name=p22 sig_type=std_logic lab=ON_B}
C {lab_pin.sym} 220 -210 0 1 {name=p23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 -240 0 1 {name=p24 sig_type=std_logic lab=VSS}
T {n 20u against p 4u: fast SHIFT_B fall at VDD 1.08 V} 0 -140 0 0 0.2 0.2 {}
T {Chain taps SHIFT_B, whose fall is driven by the nMOS} 0 -110 0 0 0.2 0.2 {}
T {p 80u: charges the final input in 0.3 ns at ss_cold} 400 -140 0 0 0.2 0.2 {}
T {n 150u: 23 ohm pull-down sets the 0.5 to 1 ns VSW rise} 600 -140 0 0 0.2 0.2 {}
T {p 100u: turn-off, not timed} 600 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -360 0 0 {name=M7 l=0.4u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -390 0 1 {name=p25 sig_type=std_logic lab=VDDPA}
C {lab_pin.sym} 380 -360 0 0 {name=p26 sig_type=std_logic lab=SHIFT_B}
C {lab_pin.sym} 420 -330 0 1 {name=p27 sig_type=std_logic lab=PREDRIVE}
C {lab_pin.sym} 420 -360 0 1 {name=p28 sig_type=std_logic lab=VDDPA}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -240 0 0 {name=M8 l=0.45u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -270 0 1 {name=p29 sig_type=std_logic lab=PREDRIVE}
C {lab_pin.sym} 380 -240 0 0 {name=p30 sig_type=std_logic lab=SHIFT_B}
C {lab_pin.sym} 420 -210 0 1 {name=p31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -240 0 1 {name=p32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -360 0 0 {name=M9 l=0.4u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -390 0 1 {name=p33 sig_type=std_logic lab=VDDPA}
C {lab_pin.sym} 580 -360 0 0 {name=p34 sig_type=std_logic lab=PREDRIVE}
C {lab_pin.sym} 620 -330 0 1 {name=p35 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 620 -360 0 1 {name=p36 sig_type=std_logic lab=VDDPA}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -240 0 0 {name=M10 l=0.45u w=150u ng=15 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -270 0 1 {name=p37 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 580 -240 0 0 {name=p38 sig_type=std_logic lab=PREDRIVE}
C {lab_pin.sym} 620 -210 0 1 {name=p39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 -240 0 1 {name=p40 sig_type=std_logic lab=VSS}
C {ipin.sym} -400 -400 0 0 {name=p49 lab=PA_ON}
C {opin.sym} -400 -350 0 0 {name=p50 lab=GATE}
C {iopin.sym} -400 -300 0 0 {name=p51 lab=VDD}
C {iopin.sym} -400 -250 0 0 {name=p52 lab=VDDPA}
C {iopin.sym} -400 -200 0 0 {name=p53 lab=VSS}
