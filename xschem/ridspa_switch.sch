v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
 ridspa_switch.sch    PA supply switch and bypass
------------------------------------------------------------} -400 -420 0 0 0.3 0.3 {}
T {W 7 mm, L 0.4u: Ron 2.3 ohm at ss_hot, 90 nA off at ff_hot} -120 -260 0 0 0.2 0.2 {}
T {Finger 10u, 700 fingers} -120 -230 0 0 0.2 0.2 {}
T {3 x 7.4 pF cmim: about 22 pF, RF ground at the feed coil} 200 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=M1 l=0.4u w=7000u ng=700 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=p1 sig_type=std_logic lab=VDDPA}
C {lab_pin.sym} -20 -200 0 0 {name=p2 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 20 -170 0 1 {name=p3 sig_type=std_logic lab=VSW}
C {lab_pin.sym} 20 -200 0 1 {name=p4 sig_type=std_logic lab=VDDPA}
C {sg13g2_pr/cap_cmim.sym} 200 -30 0 0 {name=C1 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -60 0 1 {name=p5 sig_type=std_logic lab=VSW}
C {lab_pin.sym} 200 0 0 1 {name=p6 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 300 -30 0 0 {name=C2 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -60 0 1 {name=p7 sig_type=std_logic lab=VSW}
C {lab_pin.sym} 300 0 0 1 {name=p8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 -30 0 0 {name=C3 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -60 0 1 {name=p9 sig_type=std_logic lab=VSW}
C {lab_pin.sym} 400 0 0 1 {name=p10 sig_type=std_logic lab=VSS}
C {iopin.sym} -300 -300 0 0 {name=p11 lab=VDDPA}
C {ipin.sym} -300 -250 0 0 {name=p12 lab=GATE}
C {iopin.sym} -300 -200 0 0 {name=p13 lab=VSW}
C {iopin.sym} -300 -150 0 0 {name=p14 lab=VSS}
