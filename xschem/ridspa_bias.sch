v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
 ridspa_bias.sch    referenced gate bias, footer enable, test current
------------------------------------------------------------} -1900 -1000 0 0 0.3 0.3 {}
T {Enable logic} -1860 -900 0 0 0.25 0.25 {}
T {M1, M2: PA_OFF for the switches and pull-downs} -1740 -840 0 0 0.12 0.12 {}
T {M3, M4: DET_OFF, gates only the IBIAS switch} -1740 -560 0 0 0.12 0.12 {}
T {Reference core} -1460 -900 0 0 0.25 0.25 {}
T {MA, MB 2u/4u: 0.24 to 0.30 uA each, moderate inversion, 0.28 V left at ss_cold} -1340 -840 0 0 0.12 0.12 {}
T {Q1 one unit, Q2 eight units: 54 mV of PTAT across R0 at 27 C} -1340 -560 0 0 0.12 0.12 {}
T {R0 0.46 Mohm, R1 5.1 Mohm at tt: R1/R0 11 for a flat I R1} -1340 -280 0 0 0.12 0.12 {}
T {R1A, R1B: I = VBG / R1, so IBIAS ROFF is a ratio of rppd} -1340 -140 0 0 0.12 0.12 {}
T {CPG 20 pF to VDD: with MCP and MCI, PG moves under 1.5 mV when the mirrors switch} -1340 140 0 0 0.12 0.12 {}
T {Amplifier and start-up} -1060 -900 0 0 0.25 0.25 {}
T {MAB: a quarter of the core current biases the amplifier} -940 -840 0 0 0.12 0.12 {}
T {MAT twice MAN: 150 to 185 nA of tail, the slew of PG after start-up} -940 -560 0 0 0.12 0.12 {}
T {MI1 4.6u against MI2 4u: the 5 to 8 mV offset leaves no rest state at VA = VB} -940 -420 0 0 0.12 0.12 {}
T {nMOS input: VA and VB sit at 0.56 to 0.78 V} -940 -280 0 0 0.12 0.12 {}
T {ML1, ML2 2u/8u: no cascode fits. Narrower loads let a high-current state latch} -940 -140 0 0 0.12 0.12 {}
T {MSP: 23 to 50 nA pull-up of SU, the only start-up current} -940 140 0 0 0.12 0.12 {}
T {MSS copies MAB: SU falls once the core carries 0.1 to 0.2 uA} -940 280 0 0 0.12 0.12 {}
T {MSU 0.3u/4u: pulls PG slowly enough that MSS can stop it} -940 420 0 0 0.12 0.12 {}
T {VG1 mirror} -660 -900 0 0 0.25 0.25 {}
T {M14 140u/0.5u: 83 to 120 uA. L 0.5u keeps the channel charge small} -540 -840 0 0 0.12 0.12 {}
T {M15: cascode switch, gate PA_OFF, L 0.2u for low leakage} -540 -700 0 0 0.12 0.12 {}
T {M16 one 2u finger like M1: 0.695 V at tt} -540 -560 0 0 0.12 0.12 {}
T {M17: off-state pull-down} -540 -420 0 0 0.12 0.12 {}
T {MCP 110u/0.5u on PA_ON: returns the charge that the PA mirrors take from PG at switch-on} -540 -340 0 0 0.12 0.12 {}
T {RB1 30 ohm, M41, M42: VG1 precharge until FOOT rises} -540 -280 0 0 0.12 0.12 {}
T {VGD and VGP mirrors} -260 -900 0 0 0.25 0.25 {}
T {M18 230u/0.5u: 124 to 192 uA} -140 -840 0 0 0.12 0.12 {}
T {M19: cascode switch} -140 -700 0 0 0.12 0.12 {}
T {M20 1u: 0.907 V at tt} -140 -560 0 0 0.12 0.12 {}
T {M21: off-state pull-down} -140 -420 0 0 0.12 0.12 {}
T {RBD, M43, M44: VGD precharge until SENSE_D falls. The driver shunts GD before FOOT} -140 -280 0 0 0.12 0.12 {}
T {M45 to M50: VGP, half the VGD branch, same level} -140 140 0 0 0.12 0.12 {}
T {VGD boost stop} 140 -900 0 0 0.25 0.25 {}
T {MRD: 8 to 12 uA against MSD} 260 -840 0 0 0.12 0.12 {}
T {MSD 0.5u/1u: SENSE_D falls near 0.87 of the final VGD at ss_cold} 260 -560 0 0 0.12 0.12 {}
T {MPD: holds SENSE_D high while PA_ON is low} 260 -420 0 0 0.12 0.12 {}
T {Test current} 540 -900 0 0 0.25 0.25 {}
T {M22 156u/4u, the core device shape: 17 to 21 uA, 0.21 V across ROFF} 660 -840 0 0 0.12 0.12 {}
T {M23: cascode switch, gate DET_OFF alone} 660 -700 0 0 0.12 0.12 {}
T {MCI 60u/4u on DET_ON: returns the channel charge that M22 takes from PG at switch-on} 660 -560 0 0 0.12 0.12 {}
T {Footer enable} 940 -900 0 0 0.25 0.25 {}
T {M34 22u: replica 0.93 to 0.97 of VG1} 1060 -840 0 0 0.12 0.12 {}
T {M36, MREPLICA, MSENSE: 0.5u fingers, 13 to 19 uA} 1060 -560 0 0 0.12 0.12 {}
T {M24/M39 0.875} 1060 -140 0 0 0.12 0.12 {}
T {M25: holds SENSE high while PA_ON is low} 1060 140 0 0 0.12 0.12 {}
T {RCOPY, CCOPY: lag like RG1 into G1} 1060 420 0 0 0.12 0.12 {}
T {M27 to M32: taper into the footer gates} 1060 700 0 0 0.12 0.12 {}
T {The core is a current-mode bandgap that stays on while VDD is up: 0.73 to 1.16 uA in all, nothing switches it.} -1900 1800 0 0 0.2 0.2 {}
T {Every mirror hangs on PG, which is never released. Outputs switch at the gates of the series devices only.} -1900 1830 0 0 0.2 0.2 {}
T {Branch currents at tt, PA_ON and DET_ON high: VG1 100 uA, VGD 157 uA, VGP 78 uA, IBIAS 19 uA,} -1900 1860 0 0 0.2 0.2 {}
T {footer enable 45 uA, VGD stop 10 uA, reference 0.82 uA. 0.49 mW at tt, 0.66 mW at ff_hot.} -1900 1890 0 0 0.2 0.2 {}
T {Finger widths stay at or under 5u: the kit model gives wrong currents for wider fingers.} -1900 1920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1800 -800 0 0 {name=M1 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1780 -830 0 1 {name=p1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1820 -800 0 0 {name=p2 sig_type=std_logic lab=PA_ON}
C {lab_pin.sym} -1780 -770 0 1 {name=p3 sig_type=std_logic lab=PA_OFF}
C {lab_pin.sym} -1780 -800 0 1 {name=p4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -1800 -660 0 0 {name=M2 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1780 -690 0 1 {name=p5 sig_type=std_logic lab=PA_OFF}
C {lab_pin.sym} -1820 -660 0 0 {name=p6 sig_type=std_logic lab=PA_ON}
C {lab_pin.sym} -1780 -630 0 1 {name=p7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1780 -660 0 1 {name=p8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -1800 -520 0 0 {name=M3 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1780 -550 0 1 {name=p9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1820 -520 0 0 {name=p10 sig_type=std_logic lab=DET_ON}
C {lab_pin.sym} -1780 -490 0 1 {name=p11 sig_type=std_logic lab=DET_OFF}
C {lab_pin.sym} -1780 -520 0 1 {name=p12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -1800 -380 0 0 {name=M4 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1780 -410 0 1 {name=p13 sig_type=std_logic lab=DET_OFF}
C {lab_pin.sym} -1820 -380 0 0 {name=p14 sig_type=std_logic lab=DET_ON}
C {lab_pin.sym} -1780 -350 0 1 {name=p15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1780 -380 0 1 {name=p16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -1400 -800 0 0 {name=MA w=2u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1380 -830 0 1 {name=p17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1420 -800 0 0 {name=p18 sig_type=std_logic lab=PG}
C {lab_pin.sym} -1380 -770 0 1 {name=p19 sig_type=std_logic lab=VA}
C {lab_pin.sym} -1380 -800 0 1 {name=p20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -1400 -660 0 0 {name=MB w=2u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1380 -690 0 1 {name=p21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1420 -660 0 0 {name=p22 sig_type=std_logic lab=PG}
C {lab_pin.sym} -1380 -630 0 1 {name=p23 sig_type=std_logic lab=VB}
C {lab_pin.sym} -1380 -660 0 1 {name=p24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/pnpMPA.sym} -1400 -520 0 0 {name=Q1 model=pnpMPA spiceprefix=X w=2e-6 l=2e-6 m=1}
C {lab_pin.sym} -1380 -490 0 1 {name=p25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1420 -520 0 0 {name=p26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1380 -550 0 1 {name=p27 sig_type=std_logic lab=VA}
C {sg13g2_pr/pnpMPA.sym} -1400 -380 0 0 {name=Q2 model=pnpMPA spiceprefix=X w=2e-6 l=2e-6 m=8}
C {lab_pin.sym} -1380 -350 0 1 {name=p28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1420 -380 0 0 {name=p29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1380 -410 0 1 {name=p30 sig_type=std_logic lab=VQ2}
C {sg13g2_pr/rppd.sym} -1400 -240 0 0 {name=R0 w=0.5e-6 l=900e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1400 -270 0 1 {name=p31 sig_type=std_logic lab=VB}
C {lab_pin.sym} -1400 -210 0 1 {name=p32 sig_type=std_logic lab=VQ2}
C {sg13g2_pr/rppd.sym} -1400 -100 0 0 {name=R1A w=0.5e-6 l=10000e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1400 -130 0 1 {name=p33 sig_type=std_logic lab=VA}
C {lab_pin.sym} -1400 -70 0 1 {name=p34 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} -1400 40 0 0 {name=R1B w=0.5e-6 l=10000e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1400 10 0 1 {name=p35 sig_type=std_logic lab=VB}
C {lab_pin.sym} -1400 70 0 1 {name=p36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -1400 180 0 0 {name=CPG model=cap_cmim w=115e-6 l=115e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1400 150 0 1 {name=p37 sig_type=std_logic lab=PG}
C {lab_pin.sym} -1400 210 0 1 {name=p38 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 -800 0 0 {name=MAB w=0.5u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -980 -830 0 1 {name=p39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1020 -800 0 0 {name=p40 sig_type=std_logic lab=PG}
C {lab_pin.sym} -980 -770 0 1 {name=p41 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} -980 -800 0 1 {name=p42 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 -660 0 0 {name=MAN w=0.5u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -980 -690 0 1 {name=p43 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} -1020 -660 0 0 {name=p44 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} -980 -630 0 1 {name=p45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -980 -660 0 1 {name=p46 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 -520 0 0 {name=MAT w=1u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -980 -550 0 1 {name=p47 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -1020 -520 0 0 {name=p48 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} -980 -490 0 1 {name=p49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -980 -520 0 1 {name=p50 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 -380 0 0 {name=MI1 w=4.6u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -980 -410 0 1 {name=p51 sig_type=std_logic lab=PG}
C {lab_pin.sym} -1020 -380 0 0 {name=p52 sig_type=std_logic lab=VA}
C {lab_pin.sym} -980 -350 0 1 {name=p53 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -980 -380 0 1 {name=p54 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 -240 0 0 {name=MI2 w=4u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -980 -270 0 1 {name=p55 sig_type=std_logic lab=LOAD}
C {lab_pin.sym} -1020 -240 0 0 {name=p56 sig_type=std_logic lab=VB}
C {lab_pin.sym} -980 -210 0 1 {name=p57 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -980 -240 0 1 {name=p58 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 -100 0 0 {name=ML1 w=2u l=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -980 -130 0 1 {name=p59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1020 -100 0 0 {name=p60 sig_type=std_logic lab=LOAD}
C {lab_pin.sym} -980 -70 0 1 {name=p61 sig_type=std_logic lab=PG}
C {lab_pin.sym} -980 -100 0 1 {name=p62 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 40 0 0 {name=ML2 w=2u l=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -980 10 0 1 {name=p63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1020 40 0 0 {name=p64 sig_type=std_logic lab=LOAD}
C {lab_pin.sym} -980 70 0 1 {name=p65 sig_type=std_logic lab=LOAD}
C {lab_pin.sym} -980 40 0 1 {name=p66 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 180 0 0 {name=MSP w=0.3u l=250u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -980 150 0 1 {name=p67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1020 180 0 0 {name=p68 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -980 210 0 1 {name=p69 sig_type=std_logic lab=SU}
C {lab_pin.sym} -980 180 0 1 {name=p70 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 320 0 0 {name=MSS w=0.5u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -980 290 0 1 {name=p71 sig_type=std_logic lab=SU}
C {lab_pin.sym} -1020 320 0 0 {name=p72 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} -980 350 0 1 {name=p73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -980 320 0 1 {name=p74 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 460 0 0 {name=MSU w=0.3u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -980 430 0 1 {name=p75 sig_type=std_logic lab=PG}
C {lab_pin.sym} -1020 460 0 0 {name=p76 sig_type=std_logic lab=SU}
C {lab_pin.sym} -980 490 0 1 {name=p77 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -980 460 0 1 {name=p78 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -800 0 0 {name=M14 w=140u l=0.5u ng=28 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -580 -830 0 1 {name=p79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -620 -800 0 0 {name=p80 sig_type=std_logic lab=PG}
C {lab_pin.sym} -580 -770 0 1 {name=p81 sig_type=std_logic lab=VG1_SOURCE}
C {lab_pin.sym} -580 -800 0 1 {name=p82 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -660 0 0 {name=M15 w=20u l=0.2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -580 -690 0 1 {name=p83 sig_type=std_logic lab=VG1_SOURCE}
C {lab_pin.sym} -620 -660 0 0 {name=p84 sig_type=std_logic lab=PA_OFF}
C {lab_pin.sym} -580 -630 0 1 {name=p85 sig_type=std_logic lab=VG1}
C {lab_pin.sym} -580 -660 0 1 {name=p86 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -360 -640 0 0 {name=MCP w=110u l=0.5u ng=22 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -340 -670 0 1 {name=p262 sig_type=std_logic lab=PA_ON}
C {lab_pin.sym} -380 -640 0 0 {name=p263 sig_type=std_logic lab=PG}
C {lab_pin.sym} -340 -610 0 1 {name=p264 sig_type=std_logic lab=PA_ON}
C {lab_pin.sym} -340 -640 0 1 {name=p265 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -520 0 0 {name=M16 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 -550 0 1 {name=p87 sig_type=std_logic lab=VG1}
C {lab_pin.sym} -620 -520 0 0 {name=p88 sig_type=std_logic lab=VG1}
C {lab_pin.sym} -580 -490 0 1 {name=p89 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -580 -520 0 1 {name=p90 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -380 0 0 {name=M17 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 -410 0 1 {name=p91 sig_type=std_logic lab=VG1}
C {lab_pin.sym} -620 -380 0 0 {name=p92 sig_type=std_logic lab=PA_OFF}
C {lab_pin.sym} -580 -350 0 1 {name=p93 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -580 -380 0 1 {name=p94 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} -600 -240 0 0 {name=RB1 w=8e-6 l=0.92e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -600 -270 0 1 {name=p95 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -600 -210 0 1 {name=p96 sig_type=std_logic lab=BOOST_TOP}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -100 0 0 {name=M41 w=40u l=0.2u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -580 -130 0 1 {name=p97 sig_type=std_logic lab=BOOST_TOP}
C {lab_pin.sym} -620 -100 0 0 {name=p98 sig_type=std_logic lab=PA_OFF}
C {lab_pin.sym} -580 -70 0 1 {name=p99 sig_type=std_logic lab=BOOST_MID}
C {lab_pin.sym} -580 -100 0 1 {name=p100 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 40 0 0 {name=M42 w=40u l=0.13u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -580 10 0 1 {name=p101 sig_type=std_logic lab=BOOST_MID}
C {lab_pin.sym} -620 40 0 0 {name=p102 sig_type=std_logic lab=FOOT}
C {lab_pin.sym} -580 70 0 1 {name=p103 sig_type=std_logic lab=VG1}
C {lab_pin.sym} -580 40 0 1 {name=p104 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -800 0 0 {name=M18 w=230u l=0.5u ng=46 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -830 0 1 {name=p105 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -220 -800 0 0 {name=p106 sig_type=std_logic lab=PG}
C {lab_pin.sym} -180 -770 0 1 {name=p107 sig_type=std_logic lab=VGD_SOURCE}
C {lab_pin.sym} -180 -800 0 1 {name=p108 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -660 0 0 {name=M19 w=20u l=0.2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -690 0 1 {name=p109 sig_type=std_logic lab=VGD_SOURCE}
C {lab_pin.sym} -220 -660 0 0 {name=p110 sig_type=std_logic lab=PA_OFF}
C {lab_pin.sym} -180 -630 0 1 {name=p111 sig_type=std_logic lab=VGD}
C {lab_pin.sym} -180 -660 0 1 {name=p112 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -520 0 0 {name=M20 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -550 0 1 {name=p113 sig_type=std_logic lab=VGD}
C {lab_pin.sym} -220 -520 0 0 {name=p114 sig_type=std_logic lab=VGD}
C {lab_pin.sym} -180 -490 0 1 {name=p115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -180 -520 0 1 {name=p116 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -380 0 0 {name=M21 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -410 0 1 {name=p117 sig_type=std_logic lab=VGD}
C {lab_pin.sym} -220 -380 0 0 {name=p118 sig_type=std_logic lab=PA_OFF}
C {lab_pin.sym} -180 -350 0 1 {name=p119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -180 -380 0 1 {name=p120 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} -200 -240 0 0 {name=RBD w=2e-6 l=2.31e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 -270 0 1 {name=p121 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -200 -210 0 1 {name=p122 sig_type=std_logic lab=BOOSTD_TOP}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -100 0 0 {name=M43 w=20u l=0.2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -130 0 1 {name=p123 sig_type=std_logic lab=BOOSTD_TOP}
C {lab_pin.sym} -220 -100 0 0 {name=p124 sig_type=std_logic lab=PA_OFF}
C {lab_pin.sym} -180 -70 0 1 {name=p125 sig_type=std_logic lab=BOOSTD_MID}
C {lab_pin.sym} -180 -100 0 1 {name=p126 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 40 0 0 {name=M44 w=20u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 10 0 1 {name=p127 sig_type=std_logic lab=BOOSTD_MID}
C {lab_pin.sym} -220 40 0 0 {name=p128 sig_type=std_logic lab=READY_D_B}
C {lab_pin.sym} -180 70 0 1 {name=p129 sig_type=std_logic lab=VGD}
C {lab_pin.sym} -180 40 0 1 {name=p130 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 180 0 0 {name=M45 w=115u l=0.5u ng=23 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 150 0 1 {name=p131 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -220 180 0 0 {name=p132 sig_type=std_logic lab=PG}
C {lab_pin.sym} -180 210 0 1 {name=p133 sig_type=std_logic lab=VGP_SOURCE}
C {lab_pin.sym} -180 180 0 1 {name=p134 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 320 0 0 {name=M46 w=10u l=0.2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 290 0 1 {name=p135 sig_type=std_logic lab=VGP_SOURCE}
C {lab_pin.sym} -220 320 0 0 {name=p136 sig_type=std_logic lab=PA_OFF}
C {lab_pin.sym} -180 350 0 1 {name=p137 sig_type=std_logic lab=VGP}
C {lab_pin.sym} -180 320 0 1 {name=p138 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 460 0 0 {name=M47 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 430 0 1 {name=p139 sig_type=std_logic lab=VGP}
C {lab_pin.sym} -220 460 0 0 {name=p140 sig_type=std_logic lab=VGP}
C {lab_pin.sym} -180 490 0 1 {name=p141 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -180 460 0 1 {name=p142 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 600 0 0 {name=M48 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 570 0 1 {name=p143 sig_type=std_logic lab=VGP}
C {lab_pin.sym} -220 600 0 0 {name=p144 sig_type=std_logic lab=PA_OFF}
C {lab_pin.sym} -180 630 0 1 {name=p145 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -180 600 0 1 {name=p146 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} -200 740 0 0 {name=RBP w=1e-6 l=2.31e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 710 0 1 {name=p147 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -200 770 0 1 {name=p148 sig_type=std_logic lab=BOOSTP_TOP}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 880 0 0 {name=M49 w=10u l=0.2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 850 0 1 {name=p149 sig_type=std_logic lab=BOOSTP_TOP}
C {lab_pin.sym} -220 880 0 0 {name=p150 sig_type=std_logic lab=PA_OFF}
C {lab_pin.sym} -180 910 0 1 {name=p151 sig_type=std_logic lab=BOOSTP_MID}
C {lab_pin.sym} -180 880 0 1 {name=p152 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 1020 0 0 {name=M50 w=10u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 990 0 1 {name=p153 sig_type=std_logic lab=BOOSTP_MID}
C {lab_pin.sym} -220 1020 0 0 {name=p154 sig_type=std_logic lab=READY_D_B}
C {lab_pin.sym} -180 1050 0 1 {name=p155 sig_type=std_logic lab=VGP}
C {lab_pin.sym} -180 1020 0 1 {name=p156 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -800 0 0 {name=MRD w=14u l=0.5u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -830 0 1 {name=p157 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 -800 0 0 {name=p158 sig_type=std_logic lab=PG}
C {lab_pin.sym} 220 -770 0 1 {name=p159 sig_type=std_logic lab=SENSE_SOURCE}
C {lab_pin.sym} 220 -800 0 1 {name=p160 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -660 0 0 {name=MRDS w=1u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -690 0 1 {name=p161 sig_type=std_logic lab=SENSE_SOURCE}
C {lab_pin.sym} 180 -660 0 0 {name=p162 sig_type=std_logic lab=PA_OFF}
C {lab_pin.sym} 220 -630 0 1 {name=p163 sig_type=std_logic lab=SENSE_D}
C {lab_pin.sym} 220 -660 0 1 {name=p164 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -520 0 0 {name=MSD w=0.5u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -550 0 1 {name=p165 sig_type=std_logic lab=SENSE_D}
C {lab_pin.sym} 180 -520 0 0 {name=p166 sig_type=std_logic lab=VGD}
C {lab_pin.sym} 220 -490 0 1 {name=p167 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 -520 0 1 {name=p168 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -380 0 0 {name=MPD w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -410 0 1 {name=p169 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 -380 0 0 {name=p170 sig_type=std_logic lab=PA_ON}
C {lab_pin.sym} 220 -350 0 1 {name=p171 sig_type=std_logic lab=SENSE_D}
C {lab_pin.sym} 220 -380 0 1 {name=p172 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -240 0 0 {name=MID1 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -270 0 1 {name=p173 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 -240 0 0 {name=p174 sig_type=std_logic lab=SENSE_D}
C {lab_pin.sym} 220 -210 0 1 {name=p175 sig_type=std_logic lab=READY_D_B}
C {lab_pin.sym} 220 -240 0 1 {name=p176 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -100 0 0 {name=MID2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=p177 sig_type=std_logic lab=READY_D_B}
C {lab_pin.sym} 180 -100 0 0 {name=p178 sig_type=std_logic lab=SENSE_D}
C {lab_pin.sym} 220 -70 0 1 {name=p179 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 -100 0 1 {name=p180 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -800 0 0 {name=M22 w=156u l=4u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -830 0 1 {name=p181 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 -800 0 0 {name=p182 sig_type=std_logic lab=PG}
C {lab_pin.sym} 620 -770 0 1 {name=p183 sig_type=std_logic lab=IBIAS_SOURCE}
C {lab_pin.sym} 620 -800 0 1 {name=p184 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -660 0 0 {name=M23 w=4u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -690 0 1 {name=p185 sig_type=std_logic lab=IBIAS_SOURCE}
C {lab_pin.sym} 580 -660 0 0 {name=p186 sig_type=std_logic lab=DET_OFF}
C {lab_pin.sym} 620 -630 0 1 {name=p187 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 620 -660 0 1 {name=p188 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -640 0 0 {name=MCI w=60u l=4u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -670 0 1 {name=p266 sig_type=std_logic lab=DET_ON}
C {lab_pin.sym} 820 -640 0 0 {name=p267 sig_type=std_logic lab=PG}
C {lab_pin.sym} 860 -610 0 1 {name=p268 sig_type=std_logic lab=DET_ON}
C {lab_pin.sym} 860 -640 0 1 {name=p269 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -800 0 0 {name=M34 w=22u l=0.5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -830 0 1 {name=p189 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 -800 0 0 {name=p190 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1020 -770 0 1 {name=p191 sig_type=std_logic lab=REPLICA_SOURCE}
C {lab_pin.sym} 1020 -800 0 1 {name=p192 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -660 0 0 {name=M35 w=2u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -690 0 1 {name=p193 sig_type=std_logic lab=REPLICA_SOURCE}
C {lab_pin.sym} 980 -660 0 0 {name=p194 sig_type=std_logic lab=PA_OFF}
C {lab_pin.sym} 1020 -630 0 1 {name=p195 sig_type=std_logic lab=VG1_REPLICA}
C {lab_pin.sym} 1020 -660 0 1 {name=p196 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -520 0 0 {name=M36 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -550 0 1 {name=p197 sig_type=std_logic lab=VG1_REPLICA}
C {lab_pin.sym} 980 -520 0 0 {name=p198 sig_type=std_logic lab=VG1_REPLICA}
C {lab_pin.sym} 1020 -490 0 1 {name=p199 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 -520 0 1 {name=p200 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -380 0 0 {name=M37 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -410 0 1 {name=p201 sig_type=std_logic lab=VG1_REPLICA}
C {lab_pin.sym} 980 -380 0 0 {name=p202 sig_type=std_logic lab=PA_OFF}
C {lab_pin.sym} 1020 -350 0 1 {name=p203 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 -380 0 1 {name=p204 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -240 0 0 {name=MREPLICA w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -270 0 1 {name=p205 sig_type=std_logic lab=REPLICA_P}
C {lab_pin.sym} 980 -240 0 0 {name=p206 sig_type=std_logic lab=VG1_REPLICA}
C {lab_pin.sym} 1020 -210 0 1 {name=p207 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 -240 0 1 {name=p208 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -100 0 0 {name=M39 w=2u l=0.26u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 1 {name=p209 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 -100 0 0 {name=p210 sig_type=std_logic lab=REPLICA_P}
C {lab_pin.sym} 1020 -70 0 1 {name=p211 sig_type=std_logic lab=REPLICA_P}
C {lab_pin.sym} 1020 -100 0 1 {name=p212 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 40 0 0 {name=M24 w=1.75u l=0.26u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 10 0 1 {name=p213 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 40 0 0 {name=p214 sig_type=std_logic lab=REPLICA_P}
C {lab_pin.sym} 1020 70 0 1 {name=p215 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 1020 40 0 1 {name=p216 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 180 0 0 {name=M25 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 150 0 1 {name=p217 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 180 0 0 {name=p218 sig_type=std_logic lab=PA_ON}
C {lab_pin.sym} 1020 210 0 1 {name=p219 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 1020 180 0 1 {name=p220 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 320 0 0 {name=MSENSE w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 290 0 1 {name=p221 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 980 320 0 0 {name=p222 sig_type=std_logic lab=G1_COPY}
C {lab_pin.sym} 1020 350 0 1 {name=p223 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 320 0 1 {name=p224 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1000 460 0 0 {name=RCOPY w=1e-6 l=7.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 430 0 1 {name=p225 sig_type=std_logic lab=VG1}
C {lab_pin.sym} 1000 490 0 1 {name=p226 sig_type=std_logic lab=G1_COPY}
C {sg13g2_pr/cap_cmim.sym} 1000 600 0 0 {name=CCOPY model=cap_cmim w=18.5e-6 l=18.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 570 0 1 {name=p227 sig_type=std_logic lab=G1_COPY}
C {lab_pin.sym} 1000 630 0 1 {name=p228 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 740 0 0 {name=M27 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 710 0 1 {name=p229 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 740 0 0 {name=p230 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 1020 770 0 1 {name=p231 sig_type=std_logic lab=READY_B}
C {lab_pin.sym} 1020 740 0 1 {name=p232 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 880 0 0 {name=M28 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 850 0 1 {name=p233 sig_type=std_logic lab=READY_B}
C {lab_pin.sym} 980 880 0 0 {name=p234 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 1020 910 0 1 {name=p235 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 880 0 1 {name=p236 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1020 0 0 {name=M29 w=6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 990 0 1 {name=p237 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 1020 0 0 {name=p238 sig_type=std_logic lab=READY_B}
C {lab_pin.sym} 1020 1050 0 1 {name=p239 sig_type=std_logic lab=FOOT_B}
C {lab_pin.sym} 1020 1020 0 1 {name=p240 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1160 0 0 {name=M30 w=3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1130 0 1 {name=p241 sig_type=std_logic lab=FOOT_B}
C {lab_pin.sym} 980 1160 0 0 {name=p242 sig_type=std_logic lab=READY_B}
C {lab_pin.sym} 1020 1190 0 1 {name=p243 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 1160 0 1 {name=p244 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1300 0 0 {name=M31 w=24u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1270 0 1 {name=p245 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 1300 0 0 {name=p246 sig_type=std_logic lab=FOOT_B}
C {lab_pin.sym} 1020 1330 0 1 {name=p247 sig_type=std_logic lab=FOOT}
C {lab_pin.sym} 1020 1300 0 1 {name=p248 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1440 0 0 {name=M32 w=12u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1410 0 1 {name=p249 sig_type=std_logic lab=FOOT}
C {lab_pin.sym} 980 1440 0 0 {name=p250 sig_type=std_logic lab=FOOT_B}
C {lab_pin.sym} 1020 1470 0 1 {name=p251 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 1440 0 1 {name=p252 sig_type=std_logic lab=VSS}
C {ipin.sym} -1900 -900 0 0 {name=p253 lab=PA_ON}
C {ipin.sym} -1900 -870 0 0 {name=p254 lab=DET_ON}
C {opin.sym} -1900 -840 0 0 {name=p255 lab=VG1}
C {opin.sym} -1900 -810 0 0 {name=p256 lab=VGP}
C {opin.sym} -1900 -780 0 0 {name=p257 lab=VGD}
C {opin.sym} -1900 -750 0 0 {name=p258 lab=FOOT}
C {opin.sym} -1900 -720 0 0 {name=p259 lab=IBIAS}
C {iopin.sym} -1900 -690 0 0 {name=p260 lab=VDD}
C {iopin.sym} -1900 -660 0 0 {name=p261 lab=VSS}
T {Ready latches} 1400 -900 0 0 0.25 0.25 {}
T {MLD1, MLD2: hold SENSE_D low once VGD is ready, until PA_ON falls, so the carrier on VGD cannot restart the precharge} 1400 -840 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -700 0 0 {name=MLD1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -730 0 1 {name=p301 sig_type=std_logic lab=SENSE_D}
C {lab_pin.sym} 1480 -700 0 0 {name=p302 sig_type=std_logic lab=READY_D_B}
C {lab_pin.sym} 1520 -670 0 1 {name=p303 sig_type=std_logic lab=LATCH_D}
C {lab_pin.sym} 1520 -700 0 1 {name=p304 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -580 0 0 {name=MLD2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -610 0 1 {name=p305 sig_type=std_logic lab=LATCH_D}
C {lab_pin.sym} 1480 -580 0 0 {name=p306 sig_type=std_logic lab=PA_ON}
C {lab_pin.sym} 1520 -550 0 1 {name=p307 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 -580 0 1 {name=p308 sig_type=std_logic lab=VSS}
T {MLF1, MLF2: hold SENSE low once FOOT is up, until PA_ON falls. Under full drive VG1 sits 2 to 3 percent low, and without the latch a mismatch draw near the threshold opened the footer in mid-burst} 1400 -400 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -260 0 0 {name=MLF1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -290 0 1 {name=p309 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 1480 -260 0 0 {name=p310 sig_type=std_logic lab=FOOT}
C {lab_pin.sym} 1520 -230 0 1 {name=p311 sig_type=std_logic lab=LATCH_F}
C {lab_pin.sym} 1520 -260 0 1 {name=p312 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -140 0 0 {name=MLF2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -170 0 1 {name=p313 sig_type=std_logic lab=LATCH_F}
C {lab_pin.sym} 1480 -140 0 0 {name=p314 sig_type=std_logic lab=PA_ON}
C {lab_pin.sym} 1520 -110 0 1 {name=p315 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 -140 0 1 {name=p316 sig_type=std_logic lab=VSS}
