* integ2: integrator 2 of wicfilt (hand-written SPICE level).
* OTA2 (ota_fc) with its CMFB (cmfb_sc), trim DAC (trimdac), the C2 bank (sampbank2) and the
* integrating capacitors CB (13 units per side), and the switches the calibration logic drives:
*   FBEN  connects CB's virtual-ground plate to the virtual ground (open in calibration)
*   CAL   ties both OTA inputs to VCM (calibration; CB's virtual-ground plate then floats, cut off
*         by FBEN, and CB loads nothing)
*   IRST  shorts CB (reset and exit)
*   ORES  shorts the OTA outputs
* Its output V2 is the filter's output. Ratios: C2 = 2, CB = 13 units.
* Two pairs of ports are the same net at the top level (the instance names one node for both)
* and are separate only so that the stability bench can break the loops there:
*   VGP VGN  the virtual-ground side (caps, switches)   OIP OIN  the OTA's inputs
*   CMO      the CMFB's control output                    CMI      the OTA's CMFB control input
* VGP is wired to the OTA's INP, and its integrating cap goes to the OTA's OUTN (V2N).
.subckt integ2 VDD VSS V1P V1N V2P V2N VGP VGN OIP OIN CMO CMI VCM VBN VBNC VBP VBPC VBCM VBD
+ P1 P1B P1E P1EB P2 P2B P2E P2EB PC1 PC1B PC2 PC2B D5 D4 D3 D2 D1 D0 HALF CAL FBEN CHOLD ORES IRST
xota VDD VSS OIP OIN V2P V2N CMI TRP TRN VBN VBNC VBP VBPC ota_fc
xcmfb VDD VSS V2P V2N CMO VCM VBCM PC1 PC1B PC2 PC2B CHOLD cmfb_sc
* The DAC's IP output (code c sinks c units from it) goes to TRN: in ota_fc, sinking dI from TRN
* acts as an input (INP - INN) of +dI/gm, so a larger code moves the output up, and the half-LSB
* cell (HALF: one unit from IN) moves it down by half a step. The search takes cmp = 1 (output
* high) as 'the code overshoots'.
xdac VDD VSS VBD D0 D1 D2 D3 D4 D5 HALF TRN TRP trimdac
xbank V1P V1N VGP VGN VCM P1 P1B P1E P1EB P2 P2B P2E P2EB VDD VSS sampbank2
* CB, P side (top plate on BP, the virtual-ground side behind FBEN; bottom plate on the output): 13 units, each its own instance (one mismatch draw each)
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
* CB, N side: 13 units, each its own instance (one mismatch draw each)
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
xfbp VGP BP FBEN VDD VSS tgsw W=8 L=0.35
xfbn VGN BN FBEN VDD VSS tgsw W=8 L=0.35
xrsp BP V2N IRST VDD VSS tgsw W=2 L=0.35
xrsn BN V2P IRST VDD VSS tgsw W=2 L=0.35
xcap VGP VCM CAL VDD VSS tgsw W=2 L=0.35
xcan VGN VCM CAL VDD VSS tgsw W=2 L=0.35
* Unlike integ1, CB is not parked on VCM in calibration: OTA2's outputs keep the 1 pF per side
* of the ADC's sampling caps, which holds its common-mode loop (stab), and the lighter load keeps
* its open-loop integration gain up (blk_calgain).
xores V2P V2N ORES VDD VSS tgsw W=2 L=0.35
cwgp VGP VSS 10f
cwgn VGN VSS 10f
cw2p V2P VSS 20f
cw2n V2N VSS 20f
.ends integ2
