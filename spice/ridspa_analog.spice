* ============================================================================
* ridspa_analog.spice   RIDSPA analog top over the leaves and coils
* ============================================================================

* Coils stay outside the drawn core, as lumped models of Q 15 at the carrier.
.include ridspa_coil.spice

.subckt ridspa_analog RFIN RFOUT VDDPA VDD VSS PA_ON DET_ON STROBE FLAG
+ l_drv=50p l_feed=90p l_out=150p

* ----------------------------------------------------------------------------
* Driver and its coil
* ----------------------------------------------------------------------------
xdrv   RFIN VGD FOOT DRV VDD VSS                        ridspa_driver
xld    DRV VDD                                          ridspa_coil l={l_drv}

* ----------------------------------------------------------------------------
* Stacked stage, feed and output network
* ----------------------------------------------------------------------------
xstk   DRV VG1 VG2 D MID OUT VSS                        ridspa_stack
xlf    VSW D                                            ridspa_coil l={l_feed}
xlo    OUT RFOUT                                        ridspa_coil l={l_out}

* ----------------------------------------------------------------------------
* Supply switch and its gate driver
* ----------------------------------------------------------------------------
xsw    VDDPA GATE VSW VSS                               ridspa_switch
xgd    PA_ON GATE VDD VDDPA VSS                         ridspa_gatedrv

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
xbias  PA_ON DET_ON VG1 VGP VGD FOOT IBIAS VDD VSS        ridspa_bias

* Top-gate divider on VSW, kit rppd, until the rectified top-gate bias lands.
xrv2t  VSW VG2 VSS           rppd w=8e-6 l=2.8e-6 m=1 b=0
xrv2b  VG2 VSS VSS           rppd w=2e-6 l=37.5e-6 m=1 b=0

* ----------------------------------------------------------------------------
* Self-test path
* ----------------------------------------------------------------------------
xdet   RFOUT DET_ON IBIAS VDET VREF VDD VSS             ridspa_detector
xcmp   VDET VREF STROBE FLAG VDD VSS                    ridspa_comparator

.ends ridspa_analog
