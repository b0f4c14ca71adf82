v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ridspa_detector   output peak detector and replica reference} -200 -620 0 0 0.4 0.4 {}
T {Enable inverter} -200 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -400 0 0 {name=MPI l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -430 0 1 {name=p1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -120 -400 0 0 {name=p2 sig_type=std_logic lab=DET_ON}
C {lab_pin.sym} -80 -370 0 1 {name=p3 sig_type=std_logic lab=DET_OFF}
C {lab_pin.sym} -80 -400 0 1 {name=p4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -300 0 0 {name=MNI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -330 0 1 {name=p5 sig_type=std_logic lab=DET_OFF}
C {lab_pin.sym} -120 -300 0 0 {name=p6 sig_type=std_logic lab=DET_ON}
C {lab_pin.sym} -80 -270 0 1 {name=p7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 -300 0 1 {name=p8 sig_type=std_logic lab=VSS}
T {Bias input, offset and sinks} 100 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -300 0 0 {name=MB l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -330 0 1 {name=p9 sig_type=std_logic lab=NB}
C {lab_pin.sym} 180 -300 0 0 {name=p10 sig_type=std_logic lab=NB}
C {lab_pin.sym} 220 -270 0 1 {name=p11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 -300 0 1 {name=p12 sig_type=std_logic lab=VSS}
T {W 8u L 1u: IBIAS 20u, mirrored 3:4 into each sink, 3 ns to settle} 120 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -150 0 0 {name=MBOFF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -180 0 1 {name=p13 sig_type=std_logic lab=NB}
C {lab_pin.sym} 180 -150 0 0 {name=p14 sig_type=std_logic lab=DET_OFF}
C {lab_pin.sym} 220 -120 0 1 {name=p15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 -150 0 1 {name=p16 sig_type=std_logic lab=VSS}
T {Holds the mirror off without IBIAS} 120 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -300 0 0 {name=MSD l=1u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 1 {name=p17 sig_type=std_logic lab=VDET}
C {lab_pin.sym} 380 -300 0 0 {name=p18 sig_type=std_logic lab=NB}
C {lab_pin.sym} 420 -270 0 1 {name=p19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -300 0 1 {name=p20 sig_type=std_logic lab=VSS}
T {15u: hold cap slews 75 mV/ns, so VDET from Psat falls below VREF within two clocks} 330 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -300 0 0 {name=MSR l=1u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=p21 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 580 -300 0 0 {name=p22 sig_type=std_logic lab=NB}
C {lab_pin.sym} 620 -270 0 1 {name=p23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 -300 0 1 {name=p24 sig_type=std_logic lab=VSS}
T {Same as MSD} 560 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 -350 0 0 {name=ROFF w=0.5u l=21.7u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -380 0 1 {name=p41 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1400 -320 0 1 {name=p42 sig_type=std_logic lab=NB}
T {11k: IBIAS through ROFF is the replica offset and sets the trip} 1320 -430 0 0 0.2 0.2 {}
T {Capacitive tap} 200 100 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 200 250 0 0 {name=CTOP model=cap_cmim w=7.3u l=7.3u m=1 spiceprefix=X}
C {lab_pin.sym} 200 220 0 1 {name=p49 sig_type=std_logic lab=RFOUT}
C {lab_pin.sym} 200 280 0 1 {name=p50 sig_type=std_logic lab=TAP}
T {80f: ratio 0.70 with MD and wiring, RFOUT sees 24f} 120 170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 400 0 0 {name=CBOT model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
C {lab_pin.sym} 200 370 0 1 {name=p51 sig_type=std_logic lab=TAP}
C {lab_pin.sym} 200 430 0 1 {name=p52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 350 400 0 0 {name=CWTAP model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 350 370 0 1 {name=p53 sig_type=std_logic lab=TAP}
C {lab_pin.sym} 350 430 0 1 {name=p54 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 500 250 0 0 {name=RTAP w=0.5u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 220 0 1 {name=p55 sig_type=std_logic lab=NB}
C {lab_pin.sym} 500 280 0 1 {name=p56 sig_type=std_logic lab=TAP}
T {10k: tap bias, 0.5 ns settling} 440 300 0 0 0.2 0.2 {}
T {Peak detector and replica} 800 100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 250 0 0 {name=MD l=0.13u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 220 0 1 {name=p57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 250 0 0 {name=p58 sig_type=std_logic lab=TAP}
C {lab_pin.sym} 820 280 0 1 {name=p59 sig_type=std_logic lab=VDET}
C {lab_pin.sym} 820 250 0 1 {name=p60 sig_type=std_logic lab=VSS}
T {16u x 0.13u: Vt sigma about 3 mV, short for speed} 720 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 250 0 0 {name=MR l=0.13u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 220 0 1 {name=p61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1080 250 0 0 {name=p62 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1120 280 0 1 {name=p63 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1120 250 0 1 {name=p64 sig_type=std_logic lab=VSS}
T {Same as MD} 1040 170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 400 0 0 {name=CH model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 800 370 0 1 {name=p65 sig_type=std_logic lab=VDET}
C {lab_pin.sym} 800 430 0 1 {name=p66 sig_type=std_logic lab=VSS}
T {200f: absorbs comparator kickback} 720 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 400 0 0 {name=CR model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1100 370 0 1 {name=p67 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1100 430 0 1 {name=p68 sig_type=std_logic lab=VSS}
T {Same as CH} 1040 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 950 400 0 0 {name=CWDET model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 950 370 0 1 {name=p69 sig_type=std_logic lab=VDET}
C {lab_pin.sym} 950 430 0 1 {name=p70 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1250 400 0 0 {name=CWREF model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1250 370 0 1 {name=p71 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1250 430 0 1 {name=p72 sig_type=std_logic lab=VSS}
C {ipin.sym} -400 100 0 0 {name=p73 lab=RFOUT}
C {ipin.sym} -400 150 0 0 {name=p74 lab=DET_ON}
C {ipin.sym} -400 200 0 0 {name=p75 lab=IBIAS}
C {opin.sym} -300 250 0 0 {name=p76 lab=VDET}
C {opin.sym} -300 300 0 0 {name=p77 lab=VREF}
C {iopin.sym} -300 350 0 0 {name=p78 lab=VDD}
C {iopin.sym} -300 400 0 0 {name=p79 lab=VSS}
