* wicfilt with both loops open for the AC and calibration-gain benches
* Ports besides the supplies and references: the logic levels (1 = vdd) and the break nodes, each
* virtual ground G and its OTA's inputs O, each CMFB output CMO and its OTA's control input CMI.
.subckt wicfilt_open VDD VSS VCM IREF CLK INP INN V1P V1N V2P V2N VBN VBNC VBP VBPC VBCM
+ CAL FBEN HOLD CHOLD ORES1 ORES2 SEL1 SEL2
+ G1P G1N O1P O1N CM1O CM1I G2P G2N O2P O2N CM2O CM2I
xbias VDD VSS IREF VBN VBNC VBP VBPC VBCM VBD bias
xclk VDD VSS CLK HOLD CAL P1 P1B P2 P2B Z1 Z1B Z2 Z2B P1E P2E PC1 PC1B PC2 PC2B clkgen
xi1 VDD VSS INP INN V2P V2N V1P V1N G1P G1N O1P O1N CM1O CM1I VCM VBN VBNC VBP VBPC VBCM VBD
+ P1 P1B P2 P2B Z1 Z1B Z2 Z2B P1E P2E PC1 PC1B PC2 PC2B VDD VSS VSS VSS VSS VSS VSS CAL FBEN CHOLD ORES1 VSS integ1
xi2 VDD VSS V1P V1N V2P V2N G2P G2N O2P O2N CM2O CM2I VCM VBN VBNC VBP VBPC VBCM VBD
+ P1 P1B P2 P2B Z1 Z1B Z2 Z2B P1E P2E PC1 PC1B PC2 PC2B VDD VSS VSS VSS VSS VSS VSS FBEN CHOLD ORES2 VSS integ2

* comparator mux and comparator, strobe low
xm1p V1P CMPP SEL1 VDD VSS tgsw W=1 L=0.35
xm1n V1N CMPN SEL1 VDD VSS tgsw W=1 L=0.35
xm2p V2P CMPP SEL2 VDD VSS tgsw W=1 L=0.35
xm2n V2N CMPN SEL2 VDD VSS tgsw W=1 L=0.35
cwcp CMPP VSS 10f
cwcn CMPN VSS 10f
xcmp VDD VSS CMPP CMPN VSS COP CON strongarm

* ADC sampling caps, 1 pF a side
xclp V2P VSS sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
xcln V2N VSS sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
.ends wicfilt_open
