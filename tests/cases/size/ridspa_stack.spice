.subckt ridspa_stack DRV VG1 VG2 D MID OUT VSS
XCC DRV G1 cap_cmim w=40e-6 l=40e-6 m=1
XRG1 VG1 G1 VSS rppd w=2e-6 l=1.5e-6 m=1 b=0
XM1 MID G1 VSS VSS sg13_lv_nmos w=480u l=0.13u ng=240 m=1
XM2 D G2 MID MID sg13_lv_nmos w=320u l=0.13u ng=160 m=1
XC2 G2 VSS cap_cmim w=25e-6 l=30e-6 m=1
XRG2 VG2 G2 VSS rppd w=2e-6 l=2e-6 m=1 b=0
XC0 D OUT cap_cmim w=20e-6 l=20e-6 m=1
.ends
