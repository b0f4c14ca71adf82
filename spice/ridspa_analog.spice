* ============================================================================
* ridspa_analog.spice   RIDSPA analog top over the leaves and coils
* ============================================================================

* Coils stay outside the drawn core, as lumped models of Q 15 at the carrier.
.include ridspa_coil.spice

.subckt ridspa_analog RFIN RFOUT VDDPA VDD VSS PA_ON DET_ON STROBE FLAG
+ l_in=600p l_pre=250p l_drv=45p l_feed=80p l_out=150p

* ----------------------------------------------------------------------------
* Input match, pre-driver, driver and their coils
* ----------------------------------------------------------------------------
* The pre-driver gate (VGP) takes VGD until the bias block has its own mirror.
* L_D 45 pH retunes the interstage to the extracted G1 load (about 125 fF more
* than the schematic); 55 pH left 1 dB of Psat at ss_hot.
xlin   RFIN RFIN_M                                      ridspa_coil l={l_in}
xdrv   RFIN_M VGP VGD FOOT PDRV DRV VDD VSS             ridspa_driver
xlp    PDRV VDD                                         ridspa_coil l={l_pre}
xld    DRV VDD                                          ridspa_coil l={l_drv}

* ----------------------------------------------------------------------------
* Stacked stage, top-gate bias, feed and output network
* ----------------------------------------------------------------------------
xstk   DRV VG1 VG2 D MID OUT VSS                        ridspa_stack
xg2    VSW VG2 VSS                                      ridspa_g2bias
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

* ----------------------------------------------------------------------------
* Self-test path
* ----------------------------------------------------------------------------
xdet   RFOUT DET_ON IBIAS VDET VREF VDD VSS             ridspa_detector
xcmp   VDET VREF STROBE FLAG VDD VSS                    ridspa_comparator

.ends ridspa_analog
