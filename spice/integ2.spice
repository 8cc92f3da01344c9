* integ2: integrator 2 of wicfilt
.subckt integ2 VDD VSS V1P V1N V2P V2N VGP VGN OIP OIN CMO CMI VCM VBN VBNC VBP VBPC VBCM VBD
+ P1 P1B P2 P2B Z1 Z1B Z2 Z2B P1E P2E PC1 PC1B PC2 PC2B D5 D4 D3 D2 D1 D0 HALF FBEN CHOLD ORES IRST
xota VDD VSS OIP OIN V2P V2N CMI TRP TRN VBN VBNC VBP VBPC ota_fc
xcmfb VDD VSS V2P V2N CMO VCM VBCM PC1 PC1B PC2 PC2B CHOLD cmfb_sc
xdac VDD VSS VBD D0 D1 D2 D3 D4 D5 HALF TRN TRP trimdac
xbank V1P V1N VGP VGN VCM P1 P1B P2 P2B Z1 Z1B Z2 Z2B P1E P2E VDD VSS sampbank2

* CB, 26 units a side (twice C2's 4 against the first cut's 13 and 2)
xcbp1 BP V2N sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
xcbp2 BP V2N sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
xcbp3 BP V2N sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
xcbp4 BP V2N sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
xcbp5 BP V2N sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
xcbp6 BP V2N sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
xcbp7 BP V2N sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
xcbp8 BP V2N sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
xcbp9 BP V2N sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
xcbp10 BP V2N sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
xcbp11 BP V2N sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
xcbp12 BP V2N sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
xcbp13 BP V2N sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
xcbp14 BP V2N sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
xcbp15 BP V2N sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
xcbp16 BP V2N sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
xcbp17 BP V2N sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
xcbp18 BP V2N sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
xcbp19 BP V2N sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
xcbp20 BP V2N sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
xcbp21 BP V2N sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
xcbp22 BP V2N sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
xcbp23 BP V2N sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
xcbp24 BP V2N sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
xcbp25 BP V2N sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
xcbp26 BP V2N sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
xcbn1 BN V2P sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
xcbn2 BN V2P sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
xcbn3 BN V2P sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
xcbn4 BN V2P sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
xcbn5 BN V2P sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
xcbn6 BN V2P sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
xcbn7 BN V2P sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
xcbn8 BN V2P sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
xcbn9 BN V2P sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
xcbn10 BN V2P sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
xcbn11 BN V2P sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
xcbn12 BN V2P sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
xcbn13 BN V2P sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
xcbn14 BN V2P sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
xcbn15 BN V2P sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
xcbn16 BN V2P sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
xcbn17 BN V2P sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
xcbn18 BN V2P sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
xcbn19 BN V2P sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
xcbn20 BN V2P sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
xcbn21 BN V2P sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
xcbn22 BN V2P sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
xcbn23 BN V2P sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
xcbn24 BN V2P sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
xcbn25 BN V2P sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
xcbn26 BN V2P sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
xfbp VGP BP FBEN VDD VSS tgsw W=8 L=0.35
xfbn VGN BN FBEN VDD VSS tgsw W=8 L=0.35

* resets
xrsp BP V2N IRST VDD VSS tgsw W=2 L=0.35
xrsn BN V2P IRST VDD VSS tgsw W=2 L=0.35

* In calibration CB floats behind FBEN. OTA2's common-mode loop keeps its margin there without
* the ADC's 1 pF: 74 degrees at ss with 3x3 um output caps.
xores V2P V2N ORES VDD VSS tgsw W=2 L=0.35

* estimated wire loads
cwgp VGP VSS 10f
cwgn VGN VSS 10f
cw2p V2P VSS 20f
cw2n V2N VSS 20f
.ends integ2
