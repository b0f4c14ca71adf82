.subckt ridspa_g2bias VSW VG2 VSS
XRV2TOP VSW VG2 VSS rppd w=8e-6 l=2e-6 m=1 b=0
XRV2BOT VG2 VSS VSS rppd w=2e-6 l=30e-6 m=1 b=0
.ends
