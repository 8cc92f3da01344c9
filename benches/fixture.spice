* Bench fixture of wicfilt: sources with real impedances and edges, 1 pF ADC load per side
* A deck sets tramp and drives RST_N, CAL_EN and the inputs INPS/INNS itself.
* Every deck that includes it is a long whole-filter transient, so reltol is 1e-3 here in place of
* the configuration's 1e-4: about half the CPU time, and the figures it moves, against 1e-4 at the
* same corners and samples, are in "wicfilt simulator tolerance".
* These decks also use KLU in place of Sparse, about a quarter less CPU ("wicfilt solver and cal
* length"). KLU breaks .noise, so it must stay out of the configuration's options.
.options reltol=1e-3
.options klu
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
