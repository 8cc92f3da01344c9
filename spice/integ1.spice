* integ1: integrator 1 of wicfilt (hand-written SPICE level).
* OTA1 (ota_fc) with its SC common-mode feedback (cmfb_sc), its trim DAC (trimdac) on the folding
* nodes, the switched-capacitor bank of C1, C3 and CQ (sampbank, double-sampled), the integrating
* capacitors CA (13 units per side), and the switches that the calibration logic drives (tgsw):
*   FBEN  connects CA's virtual-ground plate to the virtual ground (open in calibration, so the
*         OTA runs open loop)
*   CAL   ties both OTA inputs, and CA's virtual-ground plates, to VCM (calibration: CA then
*         loads the OTA's outputs)
*   IRST  shorts CA (reset and exit)
*   ORES  shorts the OTA outputs (calibration: before each integration, and while the other OTA
*         is trimmed)
* Ratios (see the derivation in the design documents): C1 = C3 = 7, CQ = 6, CA = 13 units.
* Two pairs of ports are the same net at the top level (the instance names one node for both)
* and are separate only so that the stability bench can break the loops there:
*   VGP VGN  the virtual-ground side (caps, switches)   OIP OIN  the OTA's inputs
*   CMO      the CMFB's control output                    CMI      the OTA's CMFB control input
* VGP is wired to the OTA's INP, and its integrating cap goes to the OTA's OUTN (V1N).
.subckt integ1 VDD VSS INP INN V2P V2N V1P V1N VGP VGN OIP OIN CMO CMI VCM VBN VBNC VBP VBPC VBCM VBD
+ P1 P1B P1E P1EB P2 P2B P2E P2EB PC1 PC1B PC2 PC2B D5 D4 D3 D2 D1 D0 HALF CAL FBEN CHOLD ORES IRST
xota VDD VSS OIP OIN V1P V1N CMI TRP TRN VBN VBNC VBP VBPC ota_fc
xcmfb VDD VSS V1P V1N CMO VCM VBCM PC1 PC1B PC2 PC2B CHOLD cmfb_sc
* The DAC's IP output (code c sinks c units from it) goes to TRN: in ota_fc, sinking dI from TRN
* acts as an input (INP - INN) of +dI/gm, so a larger code moves the output up, and the half-LSB
* cell (HALF: one unit from IN) moves it down by half a step. The search takes cmp = 1 (output
* high) as 'the code overshoots'.
xdac VDD VSS VBD D0 D1 D2 D3 D4 D5 HALF TRN TRP trimdac
xbank INP INN V2P V2N V1P V1N VGP VGN VCM P1 P1B P1E P1EB P2 P2B P2E P2EB VDD VSS sampbank
* CA, P side (top plate on AP, the virtual-ground side behind FBEN; bottom plate on the output): 13 units, each its own instance (one mismatch draw each)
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
* CA, N side: 13 units, each its own instance (one mismatch draw each)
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
* CA to the outputs through the feedback switch; W = 8 keeps its Ron (about 0.5 kohm) well below
* 1/(2 pi GBW CA) so it adds no visible zero.
xfbp VGP AP FBEN VDD VSS tgsw W=8 L=0.35
xfbn VGN AN FBEN VDD VSS tgsw W=8 L=0.35
* Integrator resets across CA.
xrsp AP V1N IRST VDD VSS tgsw W=2 L=0.35
xrsn AN V1P IRST VDD VSS tgsw W=2 L=0.35
* Calibration: inputs to VCM.
xcap VGP VCM CAL VDD VSS tgsw W=2 L=0.35
xcan VGN VCM CAL VDD VSS tgsw W=2 L=0.35
* Calibration: the integrating caps' virtual-ground plates to VCM, so that CA stays on the OTA's
* outputs as a load (without it the common-mode loop, compensated by its load, has a negative phase
* margin in calibration; see the design notes).
xcpp AP VCM CAL VDD VSS tgsw W=2 L=0.35
xcpn AN VCM CAL VDD VSS tgsw W=2 L=0.35
* Output short.
xores V1P V1N ORES VDD VSS tgsw W=2 L=0.35
* Estimated wire loads.
cwgp VGP VSS 10f
cwgn VGN VSS 10f
cw1p V1P VSS 20f
cw1n V1N VSS 20f
.ends integ1
