.subckt ridspa_driver RFIN VGP VGD FOOT PDRV DRV VDD VSS
XMD DRV GM SF VSS sg13_lv_nmos w=90u l=0.13u ng=45 m=1
.ends
