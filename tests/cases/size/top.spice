* top.spice   small analog top for the design reader
.subckt ridspa_analog RFIN RFOUT VDDPA VDD VSS
+ l_in=500p l_pre=200p l_drv=60p l_feed=95p l_out=120p
xstk DRV VG1 VG2 D MID OUT VSS ridspa_stack
.ends ridspa_analog
