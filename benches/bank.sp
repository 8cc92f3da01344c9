* bank: image at f_clk - f_in in the charge that the two sets of sampbank deliver, 100 kHz 1 Vppd
* The post script reads the charge meters 90 ns after each clock edge over 10 us from 2 us, so its
* first phase is P1, in which set B delivers. A second run with the input at VCM gives the charge
* that the bank delivers with no input, read over 2 to 4 us.
.param vcm={vdd/2}
vdd vdd 0 {vdd}
vcm vcm 0 {vcm}

* clock and phases, from the clock generator's schematic (a driver here, not part of the bank)
.include ../build/netlist/clkgen.spice
vclk clks 0 pulse(0 {vdd} 10n 1n 1n 99n 200n)
rclk clks clk 50
vhold hold 0 0
vcal cal 0 0
xck vdd 0 clk hold cal p1 p1b p2 p2b z1 z1b z2 z2b p1e p2e pc1 pc1b pc2 pc2b clkgen
cpc1 pc1 0 0.2p
cpc1b pc1b 0 0.2p
cpc2 pc2 0 0.2p
cpc2b pc2b 0 0.2p

* 1 Vppd differential input through 200 ohm per side; the other left-plate sources on VCM
vinp inps vcm sin(0 0.25 100k 0 0 0)
vinn inns vcm sin(0 -0.25 100k 0 0 0)
rinp inps inp 200
rinn inns inn 200
vfbp fbp 0 {vcm}
vfbn fbn 0 {vcm}
v1p v1p 0 {vcm}
v1n v1n 0 {vcm}

* charge meters on the virtual grounds (1 Gohm only sets their DC point)
vgp vgp 0 {vcm}
vgn vgn 0 {vcm}
fgp 0 ogp vgp 1
cgp ogp 0 10p
rgp ogp 0 1g
fgn 0 ogn vgn 1
cgn ogn 0 10p
rgn ogn 0 1g

xb inp inn fbp fbn v1p v1n vgp vgn vcm p1 p1b p2 p2b z1 z1b z2 z2b p1e p2e vdd 0 sampbank

.tran 0.1n 12.02u 0 1n
.control
set num_threads=1
save v(ogp) v(ogn)
run
wrdata bank.dat v(ogp) v(ogn)
alter @vinp[sin] = [ 0 0 100k 0 0 0 ]
alter @vinn[sin] = [ 0 0 100k 0 0 0 ]
tran 0.1n 4.02u 0 1n
wrdata zero.dat v(ogp) v(ogn)
.endc
.end
