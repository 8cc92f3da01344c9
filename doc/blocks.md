# wicfilt blocks: derivations, ports and sizing results

Every figure below names the run that made it and whether the drawn bank was simulated as its
schematic or as its extracted layout. "blk_X at tt" means `signoff sim signoff/wicfilt.toml blk_X
--corner tt_027C_1v80 --schematic`, whose deck is in benches/blocks/.

## 1. Transfer function and capacitor ratios

Double sampling makes both integrators delaying (design review R1): every set samples on one phase
and delivers on the next, so at fs = 10 MHz

    V1(n+1) = V1(n) - kQ V1(n) - k3 V2(n) + k1 Vin(n)
    V2(n+1) = V2(n) + k2 V1(n)

with k1 = C1/CA, k3 = C3/CA, kQ = CQ/CA, k2 = C2/CB. Then

    H(z) = k1 k2 / (z^2 - (2 - kQ) z + (1 - kQ + k2 k3)),   H(1) = k1/k3.

C1 = C3 gives 0 dB at DC. model/coefficients.py searches whole numbers of units for a -3 dB
frequency of 500 kHz with no peaking (Q = 0.707) and prints the candidates; it also shows that the
single-sampled LDI coefficients (kQ 0.4425, k2 k3 0.0979) put this loop's -3 dB point at 638 kHz
with 0.34 dB of peaking. Chosen (unit = one cap_mim_m3_1, W = L = 5 um, 53.0 fF at tt from
blk_bank):

| cap | units per set and side | role |
|---|---|---|
| CA | 13 | integrator 1 feedback |
| C1 | 7 | input (k1 = 0.538) |
| C3 | 7 | from V2 (k3 = 0.538) |
| CQ | 6 | damping from V1 (kQ = 0.462) |
| CB | 26 | integrator 2 feedback |
| C2 | 4 | from V1 (k2 = 0.154) |

k2 k3 = 0.0828 and kQ = 0.462 give f-3dB = 500.36 kHz and no peaking in the equations (rounding
error 0.07 %). The offset gains from each OTA's input to the output, from the DC solution of the
loop, are G1 = 1 + (C1 + CQ)/C3 = 2.86 and G2 = CQ/C3 = 0.86 (G1 + G2 = 3.71, against 4.8 in the
plan). This split was chosen among the candidates for the smallest G1 + G2 with few units (140 in
all).

Checked on transistors (signoff run, tones): f3db 500.74 kHz at tt, 500.64 at ss, 500.50 at ff.

## 2. Ports

| block | kind | ports (in order) |
|---|---|---|
| tgate | xschem leaf | A B C CB VDD VSS, parameters W L (pfet 2W) |
| tgsw | xschem leaf | A B D VDD VSS, parameters W L: a tgate with its two-inverter driver, D = 1 closes |
| obuf | xschem leaf | A Y VDD VSS: logic output to the CAL_DONE pin |
| ota_fc | xschem leaf | VDD VSS INP INN OUTP OUTN CMC TRP TRN VBN VBNC VBP VBPC |
| cmfb_sc | xschem leaf | VDD VSS OUTP OUTN CMC VCM VBCM P1 P1B P2 P2B HOLD |
| bias | xschem leaf | VDD VSS IREF VBN VBNC VBP VBPC VBCM VBD |
| strongarm | xschem leaf | VDD VSS INP INN CLK OUTP OUTN |
| trimdac | xschem leaf | VDD VSS VBD D0 D1 D2 D3 D4 D5 HALF IP IN |
| clkgen | xschem leaf | VDD VSS CLK HOLD CAL P1 P1B P2 P2B Z1 Z1B Z2 Z2B P1E P2E PC1 PC1B PC2 PC2B |
| sampbank | xschem leaf, drawn | INP INN FBP FBN V1P V1N VGP VGN VCM P1 P1B P2 P2B Z1 Z1B Z2 Z2B P1E P2E VDD VSS |
| sampbank2 | xschem leaf | V1P V1N VGP VGN VCM P1 P1B P2 P2B Z1 Z1B Z2 Z2B P1E P2E VDD VSS |
| integ1 | SPICE level | VDD VSS INP INN V2P V2N V1P V1N VGP VGN OIP OIN CMO CMI VCM VBN VBNC VBP VBPC VBCM VBD P1 P1B P2 P2B Z1 Z1B Z2 Z2B P1E P2E PC1 PC1B PC2 PC2B D5..D0 HALF CAL FBEN CHOLD ORES IRST |
| integ2 | SPICE level | VDD VSS V1P V1N V2P V2N VGP VGN OIP OIN CMO CMI VCM (biases, phases as integ1) D5..D0 HALF FBEN CHOLD ORES IRST |
| wicfilt_core | SPICE level | VDD VSS INP INN OUTP OUTN VCM IREF CLK COP T15..T10 T25..T20 H1 H2 CAL FBEN HOLD CHOLD SEL1 SEL2 O1 O2 IRST CSTB |
| wicfilt | SPICE top | VDD VSS INP INN OUTP OUTN VCM IREF CLK RST_N CAL_EN CAL_DONE |
| wicfilt_cal | SystemVerilog | clk rst_n cal_en cmp -> trim1[5:0] trim2[5:0] half1 half2 cal fben hold chold sel1 sel2 ores1 ores2 irst cstb done |

Changes against the architecture's port lists, with their reasons:
- clkgen gains PC1 PC1B PC2 PC2B: the same phases not stopped by HOLD. The CMFB must keep
  refreshing while the banks are parked (second review, case 1), so it needs phases that HOLD does
  not park.
- clkgen gains CAL and the Z phases. P1 and P2 drive the left plates' signal switches and stop
  while CAL or HOLD is high; Z1 and Z2 drive the left plates' VCM switches and stay high then, so
  every left plate sits on VCM. P1E and P2E drive the right plates and stop only with HOLD. The
  right plates are single nfets, so P1EB and P2EB are gone.
- integ2 has no CAL port: its only use was the VCM tie of the OTA inputs, which is gone.
- wicfilt_core is the analog part of wicfilt, with the logic's outputs as ports, so that a bench
  can hold the codes with DC levels (the trim replay).
- cmfb_sc's HOLD is driven by the logic's own CMFB hold (chold), not by the banks' HOLD: the CMFB
  refreshes during reset, the settle state and every output-short period, and is parked only from
  the release of the output short to the strobe (second review, case 1).
- wicfilt_cal: half becomes half1 and half2 (each DAC's half cell is on only during its own OTA's
  search); sel becomes sel1 and sel2 (one-hot, both 0 outside calibration, so the comparator is off
  both OTAs in normal mode); fben (integrating caps in the loop), hold (banks parked), chold (CMFB
  refresh parked) and irst (integrator resets) are named outputs, since each drives its own
  switches.
- integ1 and integ2 have two port pairs that are one net at the top level (VGP VGN with OIP OIN,
  CMO with CMI; the instance names one node for both), so that the stab bench can break the
  differential and common-mode loops between them.
- New leaf cells tgsw (the logic-driven switch, with the inverter every logic input enters through)
  and obuf (CAL_DONE's driver).
- sampbank shares one right-plate node among the three caps of a set and side (one switch to VCM,
  one to the virtual ground), which halves its right-plate switches.

## 3. Calibration: sequence, signs and budget

Sequence (rtl/wicfilt_cal.sv, clk = CLK at 5 MHz, all outputs change on the rising edge except the
strobe): RST_N low holds the integrators reset (irst, fben on), the banks parked (hold) and the
codes at 100000. After the release (synchronised in two flops) with CAL_EN = 1: cal, both output
shorts, CMFB refreshing, for N_W = 24 cycles, with both banks switching on VCM. Then for OTA1 and then OTA2, bit 5 to 0:
N_R = 3 cycles with the trial bit set and the outputs shorted (the first applies the previous
decision), N_I = 4 cycles of open-loop integration with the CMFB refresh parked, one strobe cycle
(cstb rises at the falling edge, mid-phase; the answer is registered at the next rising edge).
Exit: 3 cycles of integrator reset with the banks running (the first applies OTA2's last
decision), then done. Count: 2 (synchroniser) + 24 + 12 x (3 + 4 + 1) + 3 = 125 clock periods
from the rising RST_N to CAL_DONE (signoff run, cal: 125.0 at every corner; budget 256;
tests/rtl/sar_search_tb.sv counts 127 rising edges from its own release point).

What the search sees: at DC in normal mode the output offset is

    V2 = G1 (Vos1 + q1/Csw1) + G2 (Vos2 + q2/C2),   G1 = Csw1/C3 = 2.86,   G2 = CQ/C3 = 0.86,

with Csw1 = C1 + C3 + CQ = 20 units, and q1, q2 the differential charge that the banks' switches
inject into each virtual ground per phase. During calibration clkgen holds every left plate on
VCM (CAL stops P1 and P2 and holds Z1 and Z2 on), while the right plates keep switching on P1E
and P2E. The switched capacitors then carry no signal, and each one returns its free virtual
ground towards VCM every phase, so in steady state the injection displaces the virtual ground by
q/Csw. The open-loop OTA integrates Vos + q/Csw, which is exactly the term that reaches the
output. Both banks switch from the start of the settle state, so bank 2, whose free virtual ground
settles over a few phases, has switched for 72 cycles before OTA2's first trial. Since no plate
sits on V1 or V2, neither bank loads an OTA output or couples the other OTA into the search. The
capture bench (benches/blocks/capture.sp) checks how far this holds. With 8 mismatch samples a corner and the extracted bank, the part of the injection that the search does not see (left_mv) is -0.036 to -0.025 mV at tt (0.0036 mV sigma), -0.028 to -0.021 mV at ss (0.0022) and -0.046 to -0.029 mV at ff (0.0051), against the 0.045 of design review R11 (commit 963650c). Run: `signoff sim signoff/wicfilt.toml capture --corner tt_027C_1v80,ss_n40C_1v70,ff_085C_1v90 --samples 8`. Both configurations are averaged over the sixth microsecond. A free virtual ground starts from a poorly defined operating point (2.2 mV differential at ff, 85 C in sample 2) and settles with a time constant of about 0.5 us, and an earlier window over the third microsecond read 0.0498 mV sigma at ff from that transient alone (wicfilt design notes, item 24). In the filter bank 2 switches for 72 cycles before OTA2's first trial.

Signs: in ota_fc, sinking dI from TRN acts as an input of +dI/gm (blk_ota_os: -1.64 mV per uA
sunk from TRP at tt). The DAC's IP output (code c sinks c units) goes to TRN, and its IN output
sinks 63 - c units plus one fixed unit, so I_IP - I_IN = (2c - 64) Iu: a larger code moves the
output up, mid-scale 100000 is zero (wicfilt design notes, 'The trimmed offset of a part with no mismatch'), and the half cell (one more unit from IN =
TRP when HALF = 1) moves it down by half a code step. The comparator mux taps each OTA's own outputs uncrossed (V1P, V2P to the
comparator's INP), so cmp = 1 means the trial code overshoots and the bit is cleared; the search
then tests code - 1/2 against the ideal code and rounds (residual within +-LSB/2).

LSB: the DAC's unit current comes from a replica of the input pair, so the input-referred LSB
follows gm. blk_lsb: 0.135 mV at tt (0.1351, 0.1347 and 0.1342 mV at -40, 27 and 85 C), 0.125 mV
at ss, 0.145 mV at ff; over 30 mismatch samples at tt 0.121 to 0.145 mV. The span of 63 LSB is
+-4.24 mV at tt and +-3.94 mV at ss, the corner of the smallest LSB, against an OTA offset sigma of
0.57 to 0.62 mV (blk_ota_os) plus an injection term of a few tens of microvolts: more than
+-6 sigma. Output-referred residual: (G1 + G2) x LSB/2 = 0.25 mV at tt, before the DAC step error
(0.18 LSB sigma, blk_dac, 10 samples) and the comparator term.

## 4. Sizing results by block

All at tt unless a corner is named.

- **ota_fc** (blk_ota, blk_ota_os): NMOS low-Vt input pair 100/2 (nf 20, 200 um^2 each, for
  offset), tail 25/1 at 66 uA, top PMOS 88/4 at 55 uA (Vdsat 0.24 V, low gm against the pair),
  cascodes PMOS 20/0.5 and NMOS 8/0.5, CMFB-controlled sinks 16/6 (21 uA). OTA current 109 uA;
  A0 67.6 dB (66.5 at ff); unity-gain frequency 92 MHz into 1 pF; gm of one input device 612 uS
  (677 ss, 566 ff); offset sigma 0.570 mV (50 samples); A_eff into 0.3 pF over 700 ns 997.
- **bias** (blk_bias, blk_lsb): cascoded mirrors from IREF, no loop (so no other state than on).
  The DAC's gate line VBD comes from a fifth-scale replica of the OTA's input pair (lvt 20/2, nf 4,
  12.6 uA tail from VBN, cascoded drains, a low-Vt pfet mirror) whose gates sit one segment apart
  on a string of 61 equal res_high_po segments across the supply (29.5 mV at 1.8 V); its current
  difference feeds a diode of 86 DAC units, so each unit carries 1/86 of it. 67.0 uA with IREF
  (64.2 ss, 69.3 ff); start-up with both DACs' real gate load 1.97 us (ss 2.11, ff 1.76).
- **cmfb_sc** (blk_cmfb): Cc 2 units per side, Cs 1 unit per set and side, tgate W=1; output CM
  error -8.2 mV, settling 1.20 us, drift -2.4 mV in 10 us with HOLD (ff: -15.7 mV, -8.3 mV).
- **strongarm** (blk_cmp, blk_cmp_os): low-Vt pair 10/2, NOR SR latch behind inverters; decision
  time at +-5 mV 4.6 ns (ss 7.1, ff 3.5), worst at input CM 0.6 V; offset sigma 2.37 mV (30
  samples).
- **trimdac** (blk_dac): 65 separate nfet_01v8 units 0.6/20 on VBD (63 for the code, the half
  cell and the fixed unit), I_u 40.6 nA (ss 41.9, ff 40.2), steering switch widths in proportion
  to the bit weight; 31-to-32 step error 0.183 LSB sigma (10 samples, worst +0.45 LSB; 0.184 over
  30); 2.67 uA per DAC at code 32.
- **calibration configuration** (blk_calgain, benches/blocks/cal_gain.sp): both integrators as
  the search leaves them, an ideal +-0.2 mV in series with the inputs of the OTA under test, 900
  ns of open-loop integration: A_eff 526 (OTA1, with CA parked on VCM as its load) and 397 (OTA2,
  with the 1 pF output load); the virtual grounds move by 0.05 and 0.13 uV peak-to-peak meanwhile
  (LSB/10 is 18 uV).
- **tgate** (blk_tgate): W=2: Ron 1.74-2.06 kohm over 0.55-1.25 V at tt, 4.0-4.1 kohm at ss.
- **clkgen** (blk_clk): NOR non-overlap core with delay chains; non-overlap 2.87 ns (ss 3.52, ff
  2.45), early lead 1.43 ns (ss 1.73, ff 1.23), P1/P2 width difference 0.10 ns (ss 0.23, ff
  0.03), Z lagging P by 0.27 ns (ss 0.38, ff 0.19); HOLD parks the bank phases while PC1/PC2 run,
  CAL stops P1/P2 and holds Z1/Z2 while P1E/P2E run (hold_ok and cal_ok at three corners; blk_clk
  at tt, ss and ff on commit f04d9e0, schematic). Over the six crossings the non-overlap runs from
  2.13 to 3.74 ns and the lead from 1.05 to 1.91 ns (make crossings).
- **sampbank, sampbank2** (blk_bank, bank): signal-side switches are transmission gates W=3
  in bank 1 (2.7 kohm x 0.37 pF = 1.0 ns at ss) and W=2 in bank 2; right-plate switches single
  low-Vt nfets W=2 and W=1, L=0.15 (6.3 kohm at ss -40 C, 1.8 kohm at tt, near VCM). Delivered
  charge per path in units, schematic at tt: k_c1 = +7.000, k_c3 = -6.999, k_cq = -6.000,
  k_c2 = +4.000 (the loop's signs); extracted layout: 7.384, -7.384, -6.330, 4.000 (wicfilt
  design notes, 'The extracted bank delivers 5.5 % more'). Injection offset under mismatch
  (10 samples, schematic): 0.114 mV sigma at the output, from 1.5 mV in the first cut. The drawn
  bank's image in its own delivered charge (bank, extracted layout): -110.7 dBc at tt, -119.3 ss,
  -109.5 ff (clean-clone sign-off run of c5aaf85).