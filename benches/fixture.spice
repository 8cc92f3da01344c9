* Bench fixture of wicfilt: the device under test with the sources and load that the architecture
* states (real source impedances and edges, 1 pF per side of kit MIM as the ADC's sampling cap).
* A deck sets tramp (supply ramp time; 0 for a supply that is on from the start) and drives
* RST_N, CAL_EN and the inputs INPS/INNS itself.
*   VDD   0 to {vdd} in tramp (a PWL), the IP's only supply; IREF is drawn from it
*   VCM   {vdd/2}, ramped with the supply, through 100 ohm
*   IREF  10 uA into the pin, with 10 Mohm in parallel
*   CLK   5 MHz, 0 to {vdd}, 1 ns edges, through 50 ohm, running from t = 0
*   INP/INN from the deck's sources INPS/INNS through 200 ohm per side
.param tramp=1u
vdd VDD 0 pwl(0 0 {tramp} {vdd})
vvcm VCMS 0 pwl(0 0 {tramp} {vdd/2})
rvcm VCMS VCM 100
iref VDD IREF 10u
rref VDD IREF 10meg
vclk CLKS 0 pulse(0 {vdd} 0 1n 1n 99n 200n)
rclk CLKS CLK 50
rinp INPS INP 200
rinn INNS INN 200
xdut VDD 0 INP INN OUTP OUTN VCM IREF CLK RST_N CAL_EN CAL_DONE wicfilt
* The ADC's sampling capacitors, 1 pF per side (22.2 um square kit MIM).
xclp OUTP 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
xcln OUTN 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
* The pin CAL_DONE drives a logic input of the next block.
xcld CAL_DONE 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
