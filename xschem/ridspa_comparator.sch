v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ridspa_comparator   clocked pMOS-input StrongARM with latch} -200 -620 0 0 0.4 0.4 {}
T {Strobe inverter} -200 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -400 0 0 {name=MSP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -430 0 1 {name=p1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -120 -400 0 0 {name=p2 sig_type=std_logic lab=STROBE}
C {lab_pin.sym} -80 -370 0 1 {name=p3 sig_type=std_logic lab=STROBE_B}
C {lab_pin.sym} -80 -400 0 1 {name=p4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -300 0 0 {name=MSN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -330 0 1 {name=p5 sig_type=std_logic lab=STROBE_B}
C {lab_pin.sym} -120 -300 0 0 {name=p6 sig_type=std_logic lab=STROBE}
C {lab_pin.sym} -80 -270 0 1 {name=p7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 -300 0 1 {name=p8 sig_type=std_logic lab=VSS}
T {Tail delay} -200 -200 0 0 0.3 0.3 {}
T {The tail turns on two gate delays after STROBE_B has turned the resets off. With both on together, the mismatch of the reset switches set most of the offset.} -200 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -50 0 0 {name=MD1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -80 0 1 {name=p111 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -120 -50 0 0 {name=p112 sig_type=std_logic lab=STROBE_B}
C {lab_pin.sym} -80 -20 0 1 {name=p113 sig_type=std_logic lab=STROBE_D}
C {lab_pin.sym} -80 -50 0 1 {name=p114 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 50 0 0 {name=MD1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 20 0 1 {name=p115 sig_type=std_logic lab=STROBE_D}
C {lab_pin.sym} -120 50 0 0 {name=p116 sig_type=std_logic lab=STROBE_B}
C {lab_pin.sym} -80 80 0 1 {name=p117 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 50 0 1 {name=p118 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 50 -50 0 0 {name=MD2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 70 -80 0 1 {name=p119 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 30 -50 0 0 {name=p120 sig_type=std_logic lab=STROBE_D}
C {lab_pin.sym} 70 -20 0 1 {name=p121 sig_type=std_logic lab=TAIL_G}
C {lab_pin.sym} 70 -50 0 1 {name=p122 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 50 50 0 0 {name=MD2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 70 20 0 1 {name=p123 sig_type=std_logic lab=TAIL_G}
C {lab_pin.sym} 30 50 0 0 {name=p124 sig_type=std_logic lab=STROBE_D}
C {lab_pin.sym} 70 80 0 1 {name=p125 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 70 50 0 1 {name=p126 sig_type=std_logic lab=VSS}
T {Tail and input pair} 200 -520 0 0 0.3 0.3 {}
T {W 3u: limits the pair current, so the pair integrates with gain} 330 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=MT l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -430 0 1 {name=p9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 -400 0 0 {name=p10 sig_type=std_logic lab=TAIL_G}
C {lab_pin.sym} 420 -370 0 1 {name=p11 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 420 -400 0 1 {name=p12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -250 0 0 {name=MI1 l=0.4u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -280 0 1 {name=p13 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 280 -250 0 0 {name=p14 sig_type=std_logic lab=VDET}
C {lab_pin.sym} 320 -220 0 1 {name=p15 sig_type=std_logic lab=XD}
C {lab_pin.sym} 320 -250 0 1 {name=p16 sig_type=std_logic lab=VDD}
T {24u x 0.4u: pair sigma 1.2 mV, moderate inversion for gain over the latch} 220 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 -250 0 0 {name=MI2 l=0.4u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 570 -280 0 1 {name=p17 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 530 -250 0 0 {name=p18 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 570 -220 0 1 {name=p19 sig_type=std_logic lab=XR}
C {lab_pin.sym} 570 -250 0 1 {name=p20 sig_type=std_logic lab=VDD}
T {Same as MI1} 510 -180 0 0 0.2 0.2 {}
T {Regeneration} 200 -100 0 0 0.3 0.3 {}
T {L 0.2u and 0.3u: mismatch divided by the pair gain, decision 1.5 ns at ss} 200 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MC1 l=0.2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=p21 sig_type=std_logic lab=XD}
C {lab_pin.sym} 280 0 0 0 {name=p22 sig_type=std_logic lab=OR}
C {lab_pin.sym} 320 30 0 1 {name=p23 sig_type=std_logic lab=OD}
C {lab_pin.sym} 320 0 0 1 {name=p24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 0 0 0 {name=MC2 l=0.2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 570 -30 0 1 {name=p25 sig_type=std_logic lab=XR}
C {lab_pin.sym} 530 0 0 0 {name=p26 sig_type=std_logic lab=OD}
C {lab_pin.sym} 570 30 0 1 {name=p27 sig_type=std_logic lab=OR}
C {lab_pin.sym} 570 0 0 1 {name=p28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 150 0 0 {name=MN1 l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 120 0 1 {name=p29 sig_type=std_logic lab=OD}
C {lab_pin.sym} 280 150 0 0 {name=p30 sig_type=std_logic lab=OR}
C {lab_pin.sym} 320 180 0 1 {name=p31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 150 0 1 {name=p32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 150 0 0 {name=MN2 l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 570 120 0 1 {name=p33 sig_type=std_logic lab=OR}
C {lab_pin.sym} 530 150 0 0 {name=p34 sig_type=std_logic lab=OD}
C {lab_pin.sym} 570 180 0 1 {name=p35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 570 150 0 1 {name=p36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 700 0 0 0 {name=CWOD model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 700 -30 0 1 {name=p37 sig_type=std_logic lab=OD}
C {lab_pin.sym} 700 30 0 1 {name=p38 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 0 0 0 {name=CWOR model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=p39 sig_type=std_logic lab=OR}
C {lab_pin.sym} 800 30 0 1 {name=p40 sig_type=std_logic lab=VSS}
T {Reset, every node low while STROBE is low} 900 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -400 0 0 {name=MR1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -430 0 1 {name=p41 sig_type=std_logic lab=OD}
C {lab_pin.sym} 880 -400 0 0 {name=p42 sig_type=std_logic lab=STROBE_B}
C {lab_pin.sym} 920 -370 0 1 {name=p43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 -400 0 1 {name=p44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 -400 0 0 {name=MR2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 -430 0 1 {name=p45 sig_type=std_logic lab=OR}
C {lab_pin.sym} 1030 -400 0 0 {name=p46 sig_type=std_logic lab=STROBE_B}
C {lab_pin.sym} 1070 -370 0 1 {name=p47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1070 -400 0 1 {name=p48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -250 0 0 {name=MR3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -280 0 1 {name=p49 sig_type=std_logic lab=XD}
C {lab_pin.sym} 880 -250 0 0 {name=p50 sig_type=std_logic lab=STROBE_B}
C {lab_pin.sym} 920 -220 0 1 {name=p51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 -250 0 1 {name=p52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 -250 0 0 {name=MR4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 -280 0 1 {name=p53 sig_type=std_logic lab=XR}
C {lab_pin.sym} 1030 -250 0 0 {name=p54 sig_type=std_logic lab=STROBE_B}
C {lab_pin.sym} 1070 -220 0 1 {name=p55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1070 -250 0 1 {name=p56 sig_type=std_logic lab=VSS}
T {Output inverters} 1300 -520 0 0 0.3 0.3 {}
T {Both outputs see the same inverter load, because a latch gate on one side would load it differently with its state and shift the offset.} 1300 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -350 0 0 {name=MB1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -380 0 1 {name=p57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 -350 0 0 {name=p58 sig_type=std_logic lab=OD}
C {lab_pin.sym} 1320 -320 0 1 {name=p59 sig_type=std_logic lab=ODB}
C {lab_pin.sym} 1320 -350 0 1 {name=p60 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -250 0 0 {name=MB1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -280 0 1 {name=p61 sig_type=std_logic lab=ODB}
C {lab_pin.sym} 1280 -250 0 0 {name=p62 sig_type=std_logic lab=OD}
C {lab_pin.sym} 1320 -220 0 1 {name=p63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 -250 0 1 {name=p64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -350 0 0 {name=MB2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -380 0 1 {name=p65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 -350 0 0 {name=p66 sig_type=std_logic lab=OR}
C {lab_pin.sym} 1520 -320 0 1 {name=p67 sig_type=std_logic lab=ORB}
C {lab_pin.sym} 1520 -350 0 1 {name=p68 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -250 0 0 {name=MB2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -280 0 1 {name=p69 sig_type=std_logic lab=ORB}
C {lab_pin.sym} 1480 -250 0 0 {name=p70 sig_type=std_logic lab=OR}
C {lab_pin.sym} 1520 -220 0 1 {name=p71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 -250 0 1 {name=p72 sig_type=std_logic lab=VSS}
T {Set-reset latch, ORB low sets FLAG} 1300 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=ML3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=p73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 0 0 0 {name=p74 sig_type=std_logic lab=ORB}
C {lab_pin.sym} 1320 30 0 1 {name=p75 sig_type=std_logic lab=FLAG}
C {lab_pin.sym} 1320 0 0 1 {name=p76 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1450 0 0 0 {name=ML4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1470 -30 0 1 {name=p77 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1430 0 0 0 {name=p78 sig_type=std_logic lab=FLAG_B}
C {lab_pin.sym} 1470 30 0 1 {name=p79 sig_type=std_logic lab=FLAG}
C {lab_pin.sym} 1470 0 0 1 {name=p80 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 150 0 0 {name=ML1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 120 0 1 {name=p81 sig_type=std_logic lab=FLAG}
C {lab_pin.sym} 1280 150 0 0 {name=p82 sig_type=std_logic lab=ORB}
C {lab_pin.sym} 1320 180 0 1 {name=p83 sig_type=std_logic lab=L1}
C {lab_pin.sym} 1320 150 0 1 {name=p84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 250 0 0 {name=ML2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 220 0 1 {name=p85 sig_type=std_logic lab=L1}
C {lab_pin.sym} 1280 250 0 0 {name=p86 sig_type=std_logic lab=FLAG_B}
C {lab_pin.sym} 1320 280 0 1 {name=p87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 250 0 1 {name=p88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1650 0 0 0 {name=ML7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1670 -30 0 1 {name=p89 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1630 0 0 0 {name=p90 sig_type=std_logic lab=ODB}
C {lab_pin.sym} 1670 30 0 1 {name=p91 sig_type=std_logic lab=FLAG_B}
C {lab_pin.sym} 1670 0 0 1 {name=p92 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=ML8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=p93 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 0 0 0 {name=p94 sig_type=std_logic lab=FLAG}
C {lab_pin.sym} 1820 30 0 1 {name=p95 sig_type=std_logic lab=FLAG_B}
C {lab_pin.sym} 1820 0 0 1 {name=p96 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 150 0 0 {name=ML5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1670 120 0 1 {name=p97 sig_type=std_logic lab=FLAG_B}
C {lab_pin.sym} 1630 150 0 0 {name=p98 sig_type=std_logic lab=ODB}
C {lab_pin.sym} 1670 180 0 1 {name=p99 sig_type=std_logic lab=L2}
C {lab_pin.sym} 1670 150 0 1 {name=p100 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 250 0 0 {name=ML6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1670 220 0 1 {name=p101 sig_type=std_logic lab=L2}
C {lab_pin.sym} 1630 250 0 0 {name=p102 sig_type=std_logic lab=FLAG}
C {lab_pin.sym} 1670 280 0 1 {name=p103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1670 250 0 1 {name=p104 sig_type=std_logic lab=VSS}
C {ipin.sym} -400 100 0 0 {name=p105 lab=VDET}
C {ipin.sym} -400 150 0 0 {name=p106 lab=VREF}
C {ipin.sym} -400 200 0 0 {name=p107 lab=STROBE}
C {opin.sym} -300 250 0 0 {name=p108 lab=FLAG}
C {iopin.sym} -300 300 0 0 {name=p109 lab=VDD}
C {iopin.sym} -300 350 0 0 {name=p110 lab=VSS}
