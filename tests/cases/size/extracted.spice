.subckt ridspa_stack DRV VG1 VG2 D MID OUT VSS
X0 MID a_1_0_ VSS VSS sg13_lv_nmos w=480.000u l=0.13u ng=240
X1 D a_2_0_ MID MID sg13_lv_nmos w=320.000u l=0.13u ng=160
C1 MID VSS 80f
C2 a_1_0_ VSS 50f
C3 MID a_2_0_ 20f
C4 OUT VSS 8f
.ends
