v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ridspa_g2bias.sch   top-gate bias divider from VSW} 0 -800 0 0 0.4 0.4 {}
T {VG2 sits at 0.98 of VSW and follows it, so G2 rises with VSW at wake-up and falls with it between bursts. A drain rectifier was tried and dropped, see the top-gate bias note.} 0 -750 0 0 0.25 0.25 {}
C {iopin.sym} 0 -600 0 0 {name=p1 lab=VSW}
C {opin.sym} 0 -560 0 0 {name=p2 lab=VG2}
C {iopin.sym} 0 -520 0 0 {name=p3 lab=VSS}
C {sg13g2_pr/rppd.sym} 200 100 0 0 {name=RV2TOP w=8e-6 l=2.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 70 0 0 {name=l1 sig_type=std_logic lab=VSW}
C {lab_pin.sym} 200 130 0 0 {name=l2 sig_type=std_logic lab=VG2}
T {RV2TOP 100 ohm: 0.98 of VSW with RV2BOT, 0.6 ns with RG2 and C2 at wake-up} 230 80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 100 0 0 {name=RV2BOT w=2e-6 l=37.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 70 0 0 {name=l3 sig_type=std_logic lab=VG2}
C {lab_pin.sym} 500 130 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {RV2BOT 4.9 kohm: 0.28 mA from VSW while the switch is on, none in the off state} 530 80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 100 0 0 {name=CWVG2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 800 70 0 0 {name=l5 sig_type=std_logic lab=VG2}
C {lab_pin.sym} 800 130 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {10 fF: VG2 line to RG2 in the stack (estimate)} 830 80 0 0 0.2 0.2 {}
