* wicfilt with both loops open for the AC and calibration-gain benches
* Ports besides the supplies and references: the logic levels (1 = vdd) and the break nodes, each
* virtual ground G and its OTA's inputs O, each CMFB output CMO and its OTA's control input CMI.
.param adc_side=22.2
.subckt wicfilt_open VDD VSS VCM IREF CLK INP INN V1P V1N V2P V2N VBN VBNC VBP VBPC VBCM
+ CAL FBEN HOLD CHOLD ORES1 ORES2 SEL1 SEL2
+ G1P G1N O1P O1N CM1O CM1I G2P G2N O2P O2N CM2O CM2I

* the filter's own core, mid-scale codes, strobe low
xcore VDD VSS INP INN V2P V2N VCM IREF CLK COP VDD VSS VSS VSS VSS VSS VDD VSS VSS VSS VSS VSS
+ VSS VSS CAL FBEN HOLD CHOLD SEL1 SEL2 ORES1 ORES2 VSS VSS
+ G1P G1N O1P O1N CM1O CM1I G2P G2N O2P O2N CM2O CM2I V1P V1N VBN VBNC VBP VBPC VBCM VBD wicfilt_loops

* ADC sampling caps, 1 pF a side (a 22.2 um square) unless a bench alters adc_side
xclp V2P VSS sky130_fd_pr__cap_mim_m3_1 W={adc_side} L={adc_side} MF=1 m=1
xcln V2N VSS sky130_fd_pr__cap_mim_m3_1 W={adc_side} L={adc_side} MF=1 m=1
.ends wicfilt_open
