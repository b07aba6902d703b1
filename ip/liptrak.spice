* ==============================================================================
* liptrak.spice   liptrak top level, hand-written
* ==============================================================================

.subckt liptrak VIN VSS VREF VOUT FB
+ TRIMN4 TRIMN3 TRIMN2 TRIMN1 TRIMN0 TRIMP4 TRIMP3 TRIMP2 TRIMP1 TRIMP0

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------
Xbias VIN VSS IBN1 IBN2 IBN3 IBP1 IBP2 IBP3 BRDY liptrak_bias

Xamp  VIN VSS REF FBI GATE SENSE IBN1 IBN2 IBN3 IBP1 IBP2 IBP3 BRDY
+     TRIMN4 TRIMN3 TRIMN2 TRIMN1 TRIMN0 TRIMP4 TRIMP3 TRIMP2 TRIMP1 TRIMP0 DRAIN
+     liptrak_error_amp

Xpass VIN GATE DRAIN SENSE liptrak_pass

* ------------------------------------------------------------------------------
* Output strap, pass drain to the VOUT pin
* ------------------------------------------------------------------------------
* Three squares of 20 um met4 (about 0.14 Ohm) lie inside the loop because FB
* is sensed at the pin or the load.
Rstrap     DRAIN VOUT sky130_fd_pr__res_generic_m4 w=20 l=60

* ------------------------------------------------------------------------------
* Pin routing
* ------------------------------------------------------------------------------
Rref       VREF  REF  sky130_fd_pr__res_generic_m2 w=1 l=200
Rfb        FB    FBI  sky130_fd_pr__res_generic_m2 w=1 l=200

* ------------------------------------------------------------------------------
* Estimated wire loads between blocks
* ------------------------------------------------------------------------------
Cw_ref     REF   VSS  40f
Cw_fb      FBI   VSS  40f
Cw_gate    GATE  VSS  0.3p
Cw_sense   SENSE VSS  30f
Cw_drain   DRAIN VSS  1p
Cw_brdy    BRDY  VSS  20f
Cw_ibn1    IBN1  VSS  20f
Cw_ibn2    IBN2  VSS  20f
Cw_ibn3    IBN3  VSS  20f
Cw_ibp1    IBP1  VSS  20f
Cw_ibp2    IBP2  VSS  20f
Cw_ibp3    IBP3  VSS  20f

.ends liptrak
