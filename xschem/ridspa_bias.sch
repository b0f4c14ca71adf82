v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
 ridspa_bias.sch    PA gate bias, footer enable, test current
------------------------------------------------------------} -1500 -900 0 0 0.3 0.3 {}
T {Enable logic} -1400 -700 0 0 0.25 0.25 {}
T {Reference} -600 -700 0 0 0.25 0.25 {}
T {VG1 mirror} -200 -700 0 0 0.25 0.25 {}
T {VGD mirror} 0 -700 0 0 0.25 0.25 {}
T {Test current} 200 -700 0 0 0.25 0.25 {}
T {Footer enable} 400 -700 0 0 0.25 0.25 {}
T {VG2 divider} 1300 -700 0 0 0.25 0.25 {}
T {Minimum logic, leakage only when idle} -1400 0 0 0 0.2 0.2 {}
T {REF_ON = PA_ON or DET_ON} -1000 30 0 0 0.2 0.2 {}
T {RREF sets the reference current} -600 0 0 0 0.2 0.2 {}
T {(VDD - Vsg) / RREF, 360 uA at tt} -600 30 0 0 0.2 0.2 {}
T {hv enable M12, 20u for a small drop at 360 uA} -600 60 0 0 0.2 0.2 {}
T {L 0.26u mirrors: about 1.2 pF on PBIAS, which settles in 2 ns at tt} -600 90 0 0 0.2 0.2 {}
T {VG1 diode width sets VG1} -200 0 0 0 0.2 0.2 {}
T {L 0.13u like the stack} -200 30 0 0 0.2 0.2 {}
T {VGD diode width sets VGD} 0 60 0 0 0.2 0.2 {}
T {Source width sets IBIAS} 200 90 0 0 0.2 0.2 {}
T {MSENSE, MREPLICA and M36 are two 2u fingers of the VG1 diode, for matching.} 400 0 0 0 0.2 0.2 {}
T {M24 mirrors 0.875 of the MREPLICA current onto SENSE, so SENSE falls once} 400 30 0 0 0.2 0.2 {}
T {G1_COPY is 5 to 7% below the unloaded replica diode voltage.} 400 60 0 0 0.2 0.2 {}
T {Both drains sit near 0.6 V at the trip, which cancels the DIBL of L 0.13u.} 400 90 0 0 0.2 0.2 {}
T {MSENSE looks at G1_COPY, not VG1: RCOPY and CCOPY copy the RG1 delay into G1,} 400 120 0 0 0.2 0.2 {}
T {so FOOT waits for the stack gate and not only for the VG1 port.} 400 150 0 0 0.2 0.2 {}
T {RCOPY 2 kohm, CCOPY 0.51 pF: ten times RG1 and a ninth of the G1 load, so the copy lags G1} 240 -300 0 0 0.15 0.15 {}
T {Thevenin 98 ohm: with RG2 and C2, G2 settles in under 1 ns from empty} 1300 0 0 0 0.2 0.2 {}
T {RV2BOT length sets VG2 / VSW} 1300 30 0 0 0.2 0.2 {}
T {M11 40u, RREF 1.3 kohm: the large reference current slews PBIAS twice as fast} -560 -440 0 0 0.15 0.15 {}
T {M13: holds PBIAS at VDD when idle} -360 -540 0 0 0.15 0.15 {}
T {M14 160u: 1.5 mA, 150 ohm out of the diode} -160 -540 0 0 0.15 0.15 {}
T {M15, M19, M35: branch switches, 0.18, 0.10 and 0.35 V of drop at tt, included in the diode sizes; M19 is 60u to pass the tripled VGD branch} -160 -420 0 0 0.15 0.15 {}
T {M16 26u: 0.70 V at 1.5 mA, tt} -160 -240 0 0 0.15 0.15 {}
T {M17, M21, M37: pull-downs, not timed} -160 -120 0 0 0.15 0.15 {}
T {M18 270u: 2.4 mA, recharges Cp and both driver gate lines after the clamps let go} 40 -540 0 0 0.15 0.15 {}
T {M20 12u, 2u fingers as MD: 0.90 V at 2.4 mA, tt} 40 -240 0 0 0.15 0.15 {}
T {M22 2u: 18 uA at tt, follows VDD} 240 -540 0 0 0.15 0.15 {}
T {M25: holds SENSE high while PA_ON is low} 590 -540 0 0 0.15 0.15 {}
T {M27 to M32: taper into about 1.5 pF of footer gate} 740 -440 0 0 0.15 0.15 {}
T {M34 24.6u and M36 4u: 224 uA, the VG1 diode density} 1540 -540 0 0 0.15 0.15 {}
T {M39 16u: mirror input for M24, 14u} 1740 -540 0 0 0.15 0.15 {}
T {RV2TOP 100 ohm, RV2BOT 4.9 kohm: VG2 0.98 of VSW, 0.27 mA, for M2 gate drive at ss_hot} 1340 -440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1400 -400 0 0 {name=M1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1380 -430 0 1 {name=p1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1420 -400 0 0 {name=p2 sig_type=std_logic lab=PA_ON}
C {lab_pin.sym} -1380 -370 0 1 {name=p3 sig_type=std_logic lab=PA_OFF}
C {lab_pin.sym} -1380 -400 0 1 {name=p4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -1400 -200 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1380 -230 0 1 {name=p5 sig_type=std_logic lab=PA_OFF}
C {lab_pin.sym} -1420 -200 0 0 {name=p6 sig_type=std_logic lab=PA_ON}
C {lab_pin.sym} -1380 -170 0 1 {name=p7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1380 -200 0 1 {name=p8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -1200 -400 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1180 -430 0 1 {name=p9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1220 -400 0 0 {name=p10 sig_type=std_logic lab=DET_ON}
C {lab_pin.sym} -1180 -370 0 1 {name=p11 sig_type=std_logic lab=DET_OFF}
C {lab_pin.sym} -1180 -400 0 1 {name=p12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -1200 -200 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1180 -230 0 1 {name=p13 sig_type=std_logic lab=DET_OFF}
C {lab_pin.sym} -1220 -200 0 0 {name=p14 sig_type=std_logic lab=DET_ON}
C {lab_pin.sym} -1180 -170 0 1 {name=p15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1180 -200 0 1 {name=p16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 -500 0 0 {name=M5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -980 -530 0 1 {name=p17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1020 -500 0 0 {name=p18 sig_type=std_logic lab=PA_ON}
C {lab_pin.sym} -980 -470 0 1 {name=p19 sig_type=std_logic lab=NOR_MID}
C {lab_pin.sym} -980 -500 0 1 {name=p20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 -380 0 0 {name=M6 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -980 -410 0 1 {name=p21 sig_type=std_logic lab=NOR_MID}
C {lab_pin.sym} -1020 -380 0 0 {name=p22 sig_type=std_logic lab=DET_ON}
C {lab_pin.sym} -980 -350 0 1 {name=p23 sig_type=std_logic lab=REF_OFF}
C {lab_pin.sym} -980 -380 0 1 {name=p24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 -200 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -980 -230 0 1 {name=p25 sig_type=std_logic lab=REF_OFF}
C {lab_pin.sym} -1020 -200 0 0 {name=p26 sig_type=std_logic lab=PA_ON}
C {lab_pin.sym} -980 -170 0 1 {name=p27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -980 -200 0 1 {name=p28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 -80 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -980 -110 0 1 {name=p29 sig_type=std_logic lab=REF_OFF}
C {lab_pin.sym} -1020 -80 0 0 {name=p30 sig_type=std_logic lab=DET_ON}
C {lab_pin.sym} -980 -50 0 1 {name=p31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -980 -80 0 1 {name=p32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -400 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 -430 0 1 {name=p33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -820 -400 0 0 {name=p34 sig_type=std_logic lab=REF_OFF}
C {lab_pin.sym} -780 -370 0 1 {name=p35 sig_type=std_logic lab=REF_ON}
C {lab_pin.sym} -780 -400 0 1 {name=p36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 -200 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 -230 0 1 {name=p37 sig_type=std_logic lab=REF_ON}
C {lab_pin.sym} -820 -200 0 0 {name=p38 sig_type=std_logic lab=REF_OFF}
C {lab_pin.sym} -780 -170 0 1 {name=p39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -780 -200 0 1 {name=p40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -400 0 0 {name=M11 l=0.26u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -580 -430 0 1 {name=p41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -620 -400 0 0 {name=p42 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} -580 -370 0 1 {name=p43 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} -580 -400 0 1 {name=p44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} -480 -300 0 0 {name=RREF w=1e-6 l=5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -480 -330 0 1 {name=p45 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} -480 -270 0 1 {name=p46 sig_type=std_logic lab=REF_FOOT}
C {sg13g2_pr/sg13_hv_nmos.sym} -600 -160 0 0 {name=M12 l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -580 -190 0 1 {name=p47 sig_type=std_logic lab=REF_FOOT}
C {lab_pin.sym} -620 -160 0 0 {name=p48 sig_type=std_logic lab=REF_ON}
C {lab_pin.sym} -580 -130 0 1 {name=p49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -580 -160 0 1 {name=p50 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -500 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -530 0 1 {name=p51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -420 -500 0 0 {name=p52 sig_type=std_logic lab=REF_ON}
C {lab_pin.sym} -380 -470 0 1 {name=p53 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} -380 -500 0 1 {name=p54 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -500 0 0 {name=M14 l=0.26u w=160u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -530 0 1 {name=p55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -220 -500 0 0 {name=p56 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} -180 -470 0 1 {name=p57 sig_type=std_logic lab=VG1_SOURCE}
C {lab_pin.sym} -180 -500 0 1 {name=p58 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -380 0 0 {name=M15 l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -410 0 1 {name=p59 sig_type=std_logic lab=VG1_SOURCE}
C {lab_pin.sym} -220 -380 0 0 {name=p60 sig_type=std_logic lab=PA_OFF}
C {lab_pin.sym} -180 -350 0 1 {name=p61 sig_type=std_logic lab=VG1}
C {lab_pin.sym} -180 -380 0 1 {name=p62 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -200 0 0 {name=M16 l=0.13u w=26u ng=13 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -230 0 1 {name=p63 sig_type=std_logic lab=VG1}
C {lab_pin.sym} -220 -200 0 0 {name=p64 sig_type=std_logic lab=VG1}
C {lab_pin.sym} -180 -170 0 1 {name=p65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -180 -200 0 1 {name=p66 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -80 0 0 {name=M17 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -110 0 1 {name=p67 sig_type=std_logic lab=VG1}
C {lab_pin.sym} -220 -80 0 0 {name=p68 sig_type=std_logic lab=PA_OFF}
C {lab_pin.sym} -180 -50 0 1 {name=p69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -180 -80 0 1 {name=p70 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -500 0 0 {name=M18 l=0.26u w=270u ng=54 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -530 0 1 {name=p71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -500 0 0 {name=p72 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 20 -470 0 1 {name=p73 sig_type=std_logic lab=VGD_SOURCE}
C {lab_pin.sym} 20 -500 0 1 {name=p74 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -380 0 0 {name=M19 l=0.13u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -410 0 1 {name=p75 sig_type=std_logic lab=VGD_SOURCE}
C {lab_pin.sym} -20 -380 0 0 {name=p76 sig_type=std_logic lab=PA_OFF}
C {lab_pin.sym} 20 -350 0 1 {name=p77 sig_type=std_logic lab=VGD}
C {lab_pin.sym} 20 -380 0 1 {name=p78 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=M20 l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=p79 sig_type=std_logic lab=VGD}
C {lab_pin.sym} -20 -200 0 0 {name=p80 sig_type=std_logic lab=VGD}
C {lab_pin.sym} 20 -170 0 1 {name=p81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -200 0 1 {name=p82 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -80 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -110 0 1 {name=p83 sig_type=std_logic lab=VGD}
C {lab_pin.sym} -20 -80 0 0 {name=p84 sig_type=std_logic lab=PA_OFF}
C {lab_pin.sym} 20 -50 0 1 {name=p85 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -80 0 1 {name=p86 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -500 0 0 {name=M22 l=0.26u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -530 0 1 {name=p87 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 -500 0 0 {name=p88 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 220 -470 0 1 {name=p89 sig_type=std_logic lab=IBIAS_SOURCE}
C {lab_pin.sym} 220 -500 0 1 {name=p90 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -380 0 0 {name=M23 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -410 0 1 {name=p91 sig_type=std_logic lab=IBIAS_SOURCE}
C {lab_pin.sym} 180 -380 0 0 {name=p92 sig_type=std_logic lab=DET_OFF}
C {lab_pin.sym} 220 -350 0 1 {name=p93 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 220 -380 0 1 {name=p94 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -500 0 0 {name=M24 l=0.26u w=14u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -530 0 1 {name=p95 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 -500 0 0 {name=p96 sig_type=std_logic lab=REPLICA_P}
C {lab_pin.sym} 420 -470 0 1 {name=p97 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 420 -500 0 1 {name=p98 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 -500 0 0 {name=M25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 570 -530 0 1 {name=p99 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 530 -500 0 0 {name=p100 sig_type=std_logic lab=PA_ON}
C {lab_pin.sym} 570 -470 0 1 {name=p101 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 570 -500 0 1 {name=p102 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -200 0 0 {name=MSENSE l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=p103 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 380 -200 0 0 {name=p104 sig_type=std_logic lab=G1_COPY}
C {lab_pin.sym} 420 -170 0 1 {name=p105 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -200 0 1 {name=p106 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -400 0 0 {name=M27 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -430 0 1 {name=p107 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 -400 0 0 {name=p108 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 720 -370 0 1 {name=p109 sig_type=std_logic lab=READY_B}
C {lab_pin.sym} 720 -400 0 1 {name=p110 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -200 0 0 {name=M28 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -230 0 1 {name=p111 sig_type=std_logic lab=READY_B}
C {lab_pin.sym} 680 -200 0 0 {name=p112 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 720 -170 0 1 {name=p113 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 -200 0 1 {name=p114 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -400 0 0 {name=M29 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -430 0 1 {name=p115 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 -400 0 0 {name=p116 sig_type=std_logic lab=READY_B}
C {lab_pin.sym} 920 -370 0 1 {name=p117 sig_type=std_logic lab=FOOT_B}
C {lab_pin.sym} 920 -400 0 1 {name=p118 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -200 0 0 {name=M30 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -230 0 1 {name=p119 sig_type=std_logic lab=FOOT_B}
C {lab_pin.sym} 880 -200 0 0 {name=p120 sig_type=std_logic lab=READY_B}
C {lab_pin.sym} 920 -170 0 1 {name=p121 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 -200 0 1 {name=p122 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -400 0 0 {name=M31 l=0.13u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -430 0 1 {name=p123 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1080 -400 0 0 {name=p124 sig_type=std_logic lab=FOOT_B}
C {lab_pin.sym} 1120 -370 0 1 {name=p125 sig_type=std_logic lab=FOOT}
C {lab_pin.sym} 1120 -400 0 1 {name=p126 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -200 0 0 {name=M32 l=0.13u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -230 0 1 {name=p127 sig_type=std_logic lab=FOOT}
C {lab_pin.sym} 1080 -200 0 0 {name=p128 sig_type=std_logic lab=FOOT_B}
C {lab_pin.sym} 1120 -170 0 1 {name=p129 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 -200 0 1 {name=p130 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1300 -400 0 0 {name=RV2TOP w=8e-6 l=2.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -430 0 1 {name=p131 sig_type=std_logic lab=VSW}
C {lab_pin.sym} 1300 -370 0 1 {name=p132 sig_type=std_logic lab=VG2}
C {sg13g2_pr/rppd.sym} 1300 -250 0 0 {name=RV2BOT w=2e-6 l=37.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -280 0 1 {name=p133 sig_type=std_logic lab=VG2}
C {lab_pin.sym} 1300 -220 0 1 {name=p134 sig_type=std_logic lab=VSS}
T {Replica diode} 1500 -700 0 0 0.25 0.25 {}
T {Same current density as the VG1 diode} 1500 0 0 0 0.2 0.2 {}
T {and the same 2u finger as M16, so a new VG1 means resizing all four} 1500 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -500 0 0 {name=M34 l=0.26u w=24.6u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -530 0 1 {name=p150 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 -500 0 0 {name=p151 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 1520 -470 0 1 {name=p152 sig_type=std_logic lab=REPLICA_SOURCE}
C {lab_pin.sym} 1520 -500 0 1 {name=p153 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -380 0 0 {name=M35 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -410 0 1 {name=p154 sig_type=std_logic lab=REPLICA_SOURCE}
C {lab_pin.sym} 1480 -380 0 0 {name=p155 sig_type=std_logic lab=PA_OFF}
C {lab_pin.sym} 1520 -350 0 1 {name=p156 sig_type=std_logic lab=VG1_REPLICA}
C {lab_pin.sym} 1520 -380 0 1 {name=p157 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -200 0 0 {name=M36 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -230 0 1 {name=p158 sig_type=std_logic lab=VG1_REPLICA}
C {lab_pin.sym} 1480 -200 0 0 {name=p159 sig_type=std_logic lab=VG1_REPLICA}
C {lab_pin.sym} 1520 -170 0 1 {name=p160 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 -200 0 1 {name=p161 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -80 0 0 {name=M37 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -110 0 1 {name=p162 sig_type=std_logic lab=VG1_REPLICA}
C {lab_pin.sym} 1480 -80 0 0 {name=p163 sig_type=std_logic lab=PA_OFF}
C {lab_pin.sym} 1520 -50 0 1 {name=p164 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 -80 0 1 {name=p165 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -200 0 0 {name=MREPLICA l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -230 0 1 {name=p166 sig_type=std_logic lab=REPLICA_P}
C {lab_pin.sym} 1680 -200 0 0 {name=p167 sig_type=std_logic lab=VG1_REPLICA}
C {lab_pin.sym} 1720 -170 0 1 {name=p168 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 -200 0 1 {name=p169 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -500 0 0 {name=M39 l=0.26u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -530 0 1 {name=p170 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1680 -500 0 0 {name=p171 sig_type=std_logic lab=REPLICA_P}
C {lab_pin.sym} 1720 -470 0 1 {name=p172 sig_type=std_logic lab=REPLICA_P}
C {lab_pin.sym} 1720 -500 0 1 {name=p173 sig_type=std_logic lab=VDD}
C {ipin.sym} -1500 -800 0 0 {name=p135 lab=PA_ON}
C {ipin.sym} -1500 -770 0 0 {name=p136 lab=DET_ON}
C {iopin.sym} -1500 -740 0 0 {name=p137 lab=VSW}
C {opin.sym} -1500 -710 0 0 {name=p138 lab=VG1}
C {opin.sym} -1500 -680 0 0 {name=p139 lab=VG2}
C {opin.sym} -1500 -650 0 0 {name=p140 lab=VGD}
C {opin.sym} -1500 -620 0 0 {name=p141 lab=FOOT}
C {opin.sym} -1500 -590 0 0 {name=p142 lab=IBIAS}
C {iopin.sym} -1500 -560 0 0 {name=p143 lab=VDD}
C {iopin.sym} -1500 -530 0 0 {name=p144 lab=VDDPA}
C {iopin.sym} -1500 -500 0 0 {name=p145 lab=VSS}
C {sg13g2_pr/rppd.sym} 300 -250 0 0 {name=RCOPY w=1e-6 l=7.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -280 0 1 {name=p174 sig_type=std_logic lab=VG1}
C {lab_pin.sym} 300 -220 0 1 {name=p175 sig_type=std_logic lab=G1_COPY}
C {sg13g2_pr/cap_cmim.sym} 300 -100 0 0 {name=CCOPY model=cap_cmim w=18.5e-6 l=18.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -130 0 1 {name=p176 sig_type=std_logic lab=G1_COPY}
C {lab_pin.sym} 300 -70 0 1 {name=p177 sig_type=std_logic lab=VSS}
T {M40 160u: doubles the G1 charging current until FOOT rises} -60 -560 0 0 0.15 0.15 {}
T {M41, M42: boost switches, off with PA_ON low or FOOT high} -60 -340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -500 0 0 {name=M40 l=0.26u w=160u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -530 0 1 {name=p178 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -120 -500 0 0 {name=p179 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} -80 -470 0 1 {name=p180 sig_type=std_logic lab=BOOST_SOURCE}
C {lab_pin.sym} -80 -500 0 1 {name=p181 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -380 0 0 {name=M41 l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -410 0 1 {name=p182 sig_type=std_logic lab=BOOST_SOURCE}
C {lab_pin.sym} -120 -380 0 0 {name=p183 sig_type=std_logic lab=PA_OFF}
C {lab_pin.sym} -80 -350 0 1 {name=p184 sig_type=std_logic lab=BOOST_MID}
C {lab_pin.sym} -80 -380 0 1 {name=p185 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -290 0 0 {name=M42 l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -320 0 1 {name=p186 sig_type=std_logic lab=BOOST_MID}
C {lab_pin.sym} -120 -290 0 0 {name=p187 sig_type=std_logic lab=FOOT}
C {lab_pin.sym} -80 -260 0 1 {name=p188 sig_type=std_logic lab=VG1}
C {lab_pin.sym} -80 -290 0 1 {name=p189 sig_type=std_logic lab=VDD}
