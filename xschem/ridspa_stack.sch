v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ridspa_stack.sch   two-device Class-E-like switch stack} 0 -800 0 0 0.4 0.4 {}
T {make size STACK=2 F0=24.125e9 reads this point (W1 550u, W2 350u, L_F 80 pH, C2 2256 fF, L0 150 pH) and gives 12.05 dBm and 18.1 % PAE at tt, 10.42 dBm at ss_hot;
its best swept point is W1 700u, W2 448u, L_F 60 pH, C2 2672 fF, L0 53 pH. The isolbox is drawn for W2 (2 um fingers at 0.51 um pitch).} 0 -750 0 0 0.25 0.25 {}
C {ipin.sym} 0 -600 0 0 {name=p1 lab=DRV}
C {ipin.sym} 0 -560 0 0 {name=p2 lab=VG1}
C {ipin.sym} 0 -520 0 0 {name=p3 lab=VG2}
C {iopin.sym} 0 -480 0 0 {name=p4 lab=D}
C {iopin.sym} 0 -440 0 0 {name=p5 lab=MID}
C {iopin.sym} 0 -400 0 0 {name=p6 lab=OUT}
C {iopin.sym} 0 -360 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 -100 0 0 {name=CC model=cap_cmim w=44.72e-6 l=44.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -130 0 0 {name=l1 sig_type=std_logic lab=DRV}
C {lab_pin.sym} 200 -70 0 0 {name=l2 sig_type=std_logic lab=G1}
T {Cc 3.0 pF: passes about 0.75 of the DRV swing onto G1, so DRV swings wider than G1 and MD needs less current} 230 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 100 0 0 {name=RG1 w=2e-6 l=1.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 70 0 0 {name=l3 sig_type=std_logic lab=VG1}
C {lab_pin.sym} 200 130 0 0 {name=l4 sig_type=std_logic lab=G1}
T {RG1 200 ohm: 1 ns with Cc and the G1 load, costs 0.1 dB of Psat at tt} 230 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 0 {name=M1 l=0.13u w=550u ng=275 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 70 0 1 {name=l7 sig_type=std_logic lab=MID}
C {lab_pin.sym} 680 100 0 0 {name=l8 sig_type=std_logic lab=G1}
C {lab_pin.sym} 720 130 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 100 0 1 {name=l10 sig_type=std_logic lab=VSS}
T {M1 550u (make size best swept point: 700u): the wider bottom device holds MID near half the drain peak; Ron 1.8 ohm at tt} 760 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -200 0 0 {name=M2 l=0.13u w=350u ng=175 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -230 0 1 {name=l11 sig_type=std_logic lab=D}
C {lab_pin.sym} 680 -200 0 0 {name=l12 sig_type=std_logic lab=G2}
C {lab_pin.sym} 720 -170 0 1 {name=l13 sig_type=std_logic lab=MID}
C {lab_pin.sym} 720 -200 0 1 {name=l14 sig_type=std_logic lab=MID}
T {M2 350u (make size best swept point: 448u): Ron 2.9 ohm with G2 near 1.0 V in the on phase at tt; body on MID in the isolated well} 760 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/isolbox.sym} 1100 -200 0 0 {name=D1 model=isolbox l=92.1u w=6u spiceprefix=X}
C {lab_pin.sym} 1100 -260 0 0 {name=l15 sig_type=std_logic lab=MID}
C {lab_pin.sym} 1100 -200 0 0 {name=l16 sig_type=std_logic lab=D}
C {lab_pin.sym} 1100 -140 0 0 {name=l17 sig_type=std_logic lab=VSS}
T {Isolated p-well 92u x 6u around M2: about 0.33 pF from MID to D} 1130 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 -200 0 0 {name=C2 model=cap_cmim w=38.73e-6 l=38.73e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -230 0 0 {name=l18 sig_type=std_logic lab=G2}
C {lab_pin.sym} 400 -170 0 0 {name=l19 sig_type=std_logic lab=VSS}
T {C2 2.25 pF: holds G2 near VG2 at f0 against the extracted 45 fF from MID and 24 fF from D; 1.5 pF gave 0.2 dB less at ss_hot} 430 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -400 0 0 {name=RG2 w=2e-6 l=2.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -430 0 0 {name=l20 sig_type=std_logic lab=VG2}
C {lab_pin.sym} 400 -370 0 0 {name=l21 sig_type=std_logic lab=G2}
T {RG2 300 ohm: still 40 times the C2 reactance, 0.5 ns with C2 and the divider} 430 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 -200 0 0 {name=C0 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -230 0 0 {name=l26 sig_type=std_logic lab=D}
C {lab_pin.sym} 1500 -170 0 0 {name=l27 sig_type=std_logic lab=OUT}
T {C0 1.0 pF: DC block, -6.6 ohm in series with L0 into 50 ohm} 1530 -220 0 0 0.2 0.2 {}
