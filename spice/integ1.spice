* integ1: integrator 1 of wicfilt
.subckt integ1 VDD VSS INP INN V2P V2N V1P V1N VGP VGN OIP OIN CMO CMI VCM VBN VBNC VBP VBPC VBCM VBD
+ P1 P1B P2 P2B Z1 Z1B Z2 Z2B P1E P2E PC1 PC1B PC2 PC2B D5 D4 D3 D2 D1 D0 HALF CAL FBEN CHOLD ORES IRST
xota VDD VSS OIP OIN V1P V1N CMI TRP TRN VBN VBNC VBP VBPC ota_fc
xcmfb VDD VSS V1P V1N CMO VCM VBCM PC1 PC1B PC2 PC2B CHOLD cmfb_sc
* The code sinks from TRN, so a larger code moves the output up; the half cell sinks from TRP.
xdac VDD VSS VBD D0 D1 D2 D3 D4 D5 HALF TRN TRP trimdac
xbank INP INN V2P V2N V1P V1N VGP VGN VCM P1 P1B P2 P2B Z1 Z1B Z2 Z2B P1E P2E VDD VSS sampbank

* CA, 13 units a side, virtual-ground plate behind FBEN
xcap1 AP V1N sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
xcap2 AP V1N sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
xcap3 AP V1N sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
xcap4 AP V1N sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
xcap5 AP V1N sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
xcap6 AP V1N sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
xcap7 AP V1N sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
xcap8 AP V1N sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
xcap9 AP V1N sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
xcap10 AP V1N sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
xcap11 AP V1N sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
xcap12 AP V1N sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
xcap13 AP V1N sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
xcan1 AN V1P sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
xcan2 AN V1P sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
xcan3 AN V1P sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
xcan4 AN V1P sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
xcan5 AN V1P sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
xcan6 AN V1P sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
xcan7 AN V1P sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
xcan8 AN V1P sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
xcan9 AN V1P sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
xcan10 AN V1P sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
xcan11 AN V1P sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
xcan12 AN V1P sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
xcan13 AN V1P sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
* Ron about 0.5 kohm, far below 1/(2 pi GBW CA)
xfbp VGP AP FBEN VDD VSS tgsw W=8 L=0.35
xfbn VGN AN FBEN VDD VSS tgsw W=8 L=0.35

* resets
xrsp AP V1N IRST VDD VSS tgsw W=2 L=0.35
xrsn AN V1P IRST VDD VSS tgsw W=2 L=0.35

* In calibration CA's free plates are parked on VCM so that CA stays on the outputs as a load.
* Without it the common-mode loop, compensated by its load, has a negative margin.
xcpp AP VCM CAL VDD VSS tgsw W=2 L=0.35
xcpn AN VCM CAL VDD VSS tgsw W=2 L=0.35

* output short
xores V1P V1N ORES VDD VSS tgsw W=2 L=0.35

* estimated wire loads
cwgp VGP VSS 10f
cwgn VGN VSS 10f
cw1p V1P VSS 20f
cw1n V1N VSS 20f
.ends integ1
