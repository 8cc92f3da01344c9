# wicfilt blocks: derivations, ports and sizing results

Every figure below names the run that made it and whether the drawn bank was simulated as its
schematic or as its extracted layout. Runs before commit e1ea7b5 simulate ota_fc as its schematic,
with its estimated wire loads. "blk_X at tt" means `signoff sim signoff/wicfilt.toml blk_X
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

Checked on transistors (tones, clean-clone CI run of be8ea2e, bank extracted): f3db 496.8 kHz at
tt, 497.2 at ss, 496.1 at ff, from the second-order fit (section 6). On the bank's first drawing
the extracted charges put the equations at 498.9 kHz (section 6) and tones read 497.8 to 498.5 kHz
(clean-clone CI run of d7e75ef). On the mirror-image drawing tones reads about 1.5 kHz lower;
its extracted charges (k_c1 7.396, k_c3 -7.406, k_cq -6.367 at tt, blk_bank on b4be017) have not
been put through the equations. The OTAs' finite gain takes off a little more.

## 2. Ports

| block | kind | ports (in order) |
|---|---|---|
| tgate | xschem leaf | A B C CB VDD VSS, parameters W L (pfet 2W) |
| tgsw | xschem leaf | A B D VDD VSS, parameters W L: a tgate with its two-inverter driver, D = 1 closes |
| obuf | xschem leaf | A Y VDD VSS: logic output to the CAL_DONE pin |
| ota_fc | xschem leaf, drawn | VDD VSS INP INN OUTP OUTN CMC TRP TRN VBN VBNC VBP VBPC |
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
| wicfilt_loops | SPICE level | the ports of wicfilt_core, then G1P G1N O1P O1N CM1O CM1I G2P G2N O2P O2N CM2O CM2I V1P V1N VBN VBNC VBP VBPC VBCM VBD |
| wicfilt | SPICE top | VDD VSS INP INN OUTP OUTN VCM IREF CLK RST_N CAL_EN CAL_DONE |
| wicfilt_cal | SystemVerilog | clk rst_n cal_en cmp -> trim1[5:0] trim2[5:0] half1 half2 cal fben hold chold sel1 sel2 ores1 ores2 irst cstb done |

Changes against the architecture's port lists, with their reasons:
- wicfilt_loops is the core's one netlist, with each loop's break nodes, V1P V1N and the bias
  lines as ports. wicfilt_core joins the break nodes, and the open-loop benches (stab, noise,
  blk_calgain, blk_strobe) cut them, so a change to the core reaches every bench.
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
codes at 100000. The release passes two flip-flops on clk. CAL_EN is sampled at every rising edge
until the synchroniser lets go, so the value that counts is the one at the second rising edge
after RST_N rises, and the state machine acts on it one edge later. After that edge CAL_EN is
ignored until the next reset. With CAL_EN = 1: cal, both output
shorts, CMFB refreshing, for N_W = 24 cycles, with both banks switching on VCM. Then for OTA1 and then OTA2, bit 5 to 0:
N_R = 3 cycles with the trial bit set and the outputs shorted (the first applies the previous
decision), N_I = 5 cycles of open-loop integration with the CMFB refresh parked, one strobe cycle
(cstb rises at the falling edge, mid-phase; the answer is registered at the next rising edge).
The OTA under trial therefore integrates for 5 x 200 + 100 = 1100 ns from the release of its short
to the strobe. Exit: 3 cycles of integrator reset with the banks running (the first applies OTA2's last
decision), then done. Count: 2 (synchroniser) + 24 + 12 x (3 + 5 + 1) + 3 = 137 clock periods
from the rising RST_N to CAL_DONE, against the budget of 256. The logic bench reads 137.99 in
every case, since its release lands 3 ns after an edge, and tests/rtl/sar_search_tb.sv counts 139
rising edges from its own release point (both on commit 343956b). With N_I = 4 the count was 125
(cal, 125.0 at every corner in the clean-clone CI run of be8ea2e); cal has not been run with
N_I = 5 here.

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
  (LSB/10 is 18 uV). Run to its end on the whole open-loop filter with the mirror-image bank
  extracted: 518 and 386 at tt, 483 and 369 at ss, 541 and 396 at ff (make calgain on d0be884,
  the calibration search page); OTA2 misses the budget's 400 (design notes, item 29).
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
  (10 samples, schematic): 0.114 mV sigma at the output, from 1.5 mV in the first cut.
  The drawn bank (layout/sampbank.tcl) holds side P in the lower half of the array with its switch
  row below it, and side N is its mirror image about the horizontal centre line with its switch
  row on top. Within a side, the switches and columns of set B are the mirror image of set A's,
  and in the two rows where both sets' tracks cross the whole array the sets swap track slots and
  straps from one row to the other. The nets that both sides share (VCM, VDD, VSS and the phases)
  rise beyond the columns to the centre line. Each set's C1 and C3 centroids sit 0.59 um to the
  side of the array's centre, since 7 units cannot be split evenly. On the extracted netlist no
  capacitance differs from its mirror on the other side (side_cap_diff_ff = 0 fF), and with the
  input at VCM the bank delivers at most 7e-10 fC of differential charge per phase. Its image in
  its own delivered charge is -90.9 dBc at tt, -91.3 ss and -89.6 ff (bank, extracted layout,
  `signoff run signoff/sampbank.toml` on commit 480cb52).

### The drawn OTA

One drawing of ota_fc (layout/ota_fc.tcl, `make layout`; picture doc/ota_fc-layout.png from
`make layout-png`) serves both OTAs. Every device comes from the kit's generator with its own
guard ring, and side N is the mirror image of side P about the vertical centre line. From the
bottom up:

| row | devices | arrangement |
|---|---|---|
| tail | MT 25/1, nf 5 | alone on the centre line |
| input pair | MIP, MIN 100/2 | cross-coupled quad of 10-finger halves: MIP over MIN on side P, MIN over MIP on side N |
| top sources | MPTP, MPTN 88/4 | cross-coupled quad of 4-finger halves: MPTN over MPTP on side P |
| PMOS cascodes | MPCP, MPCN 20/0.5 | side by side, MPCP on side P |
| NMOS cascodes | MNCP, MNCN 8/0.5 | side by side, MNCP on side P |
| CMFB sinks | MNBP, MNBN 16/6 | side by side, MNBP on side P |

Each matched row has a one-finger dummy at both ends, whose gate, source and drain are tied
to its ring under a metal1 plate. netgen drops them as shorted devices, and the extracted netlist
keeps them with every terminal on a supply. The sinks keep their one finger pair each and are
not interdigitated. Their gm is a quarter of the pair's, so a gradient across them moves the
offset about a quarter as much as the same gradient across the pair.

The upper rows of both quads drain into side P's TRN column and the lower rows into its TRP
column, which also takes MPCP's source, so that side N's columns are the mirror image. Since each
quad puts half of every device on each side, TRP and TRN have to cross from one side to the
other, and so do INP and INN. Both pairs cross at the centre line in the gap between the input
pair and the top sources, where they swap track slots as the bank's sets do. The net on the upper
track of side P passes over on metal3 and leaves on the lower track of side N, and the other
passes under on metal1. These two crossings are the only place where side N is not the mirror
image of side P.

The kit's mismatch model draws each device by its size and not by its place, so the common
centroid shows in no simulated sigma. Its worth is against gradients across the die, which the
kit does not model. The extraction gives every finger a draw of its own, and over 50 samples the
offset sigma is the schematic's: 0.641 mV on the extracted layout and 0.642 mV on the schematic
(blk_ota_os at tt with `--samples 50`, with and without `--schematic`, on commit c43a161).

Magic's extraction (capacitance only) gives each folding node 61.9 fF in all against the 5 fF of
wire load that the schematic carried (CW1 and CW2, now removed with CW3 to CW5). Most of it sits
next to the devices: 11.8 fF from TRN to INP (MIP's drain strips beside its own gates), 10.2 fF
to VBP and 9.9 fF to VDD in the top sources. The 10.8 fF between TRP and TRN comes from their
parallel columns and tracks. Each input carries 53.9 fF and TAIL 42.3 fF. The largest difference
between a capacitance of side P and its mirror on side N is 0.051 fF (INN to TRP against INP to
TRN, from the crossings).

| figure | tt | ss | ff | run |
|---|---|---|---|---|
| ota_pm1: OTA1's margin at feedback factor 0.37, 1 pF a side (deg) | 73.70 | 71.10 | 74.99 | ota, extracted layout |
| same, schematic without wire loads (deg) | 76.01 | | | ota --schematic |
| side_cap_diff_ff | 0.051 | 0.051 | 0.051 | ota, extracted layout |

The ota rows come from `signoff run signoff/ota_fc.toml` on commit c43a161 (SIGNOFF PASS).

blk_ota at tt shows where the extraction costs most: at the light calibration load and in unity
feedback, where the folding nodes' pole matters more.

| figure | extracted | schematic |
|---|---|---|
| a0_db | 67.66 | 67.57 |
| gbw_mhz (1 pF a side) | 89.2 | 92.2 |
| pm_deg, unity feedback | 48.6 | 53.1 |
| pm_b08_deg (OTA2's feedback factor, 1.5 pF a side) | 66.6 | 69.8 |
| gbw_cal_mhz (0.3 pF a side) | 254.5 | 296.6 |
| a_eff | 896 | 1006 |

These are blk_ota at tt with and without `--schematic` (the schematic without its wire loads),
on commit 493cbfe. The deck no longer prints the input device's gm, because the extracted
netlist numbers its devices afresh and has no MIP to probe. The 612 uS above is from the
schematic. The model bench, which takes A0 and the unity-gain frequency from this deck, gives
image_model -92.69 dBc and model_f3db 0.109 % at tt with the OTA extracted (model at tt on commit
493cbfe), against -92.69 dBc and 0.114 % in the clean-clone CI run of be8ea2e.

In the whole filter both OTAs are simulated from this extraction, beside the extracted bank. The
margins move by 1.2 degrees at most, and the trimmed offset with no mismatch stays where it was,
since the OTA's capacitances carry no switched charge. Each figure below is stab or cal at its
corner on commit 73e0860 (stab at tt on e1ea7b5, the same drawing), with the figure of the
clean-clone CI run of be8ea2e, whose OTAs were schematics, in brackets. stab gives the worst of
its loop configurations.

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| pm1 (deg) | at least 60 | 90.58 (90.84) | 95.85 (96.04) | 89.91 (90.07) |
| pm2 (deg) | at least 60 | 79.98 (81.15) | 78.91 (79.85) | 80.05 (81.24) |
| pmcm1 (deg) | at least 45 | 82.69 (82.74) | 83.19 (82.86) | 83.28 (83.61) |
| pmcm2 (deg) | at least 45 | 75.50 (75.56) | 74.16 (74.04) | 77.01 (77.15) |
| cal offset, no mismatch (mV) | within +-0.02 | 0.00078 (0.00079) | 0.00142 (0.00142) | 0.00005 (0.00009) |
| cal codes | | 32/32 | 32/32 | 32/32 |

tone at tt on the extracted OTA (commit 73e0860) gives a gain of -0.0689 dB, THD -98.3 dBc, image -111.1 dBc and
0.545 mW, as before, but it costs 650 CPU-seconds against 381 with the OTA's schematic on the same
machine (design notes, item 35).

## 5. Calibration logic: flow and logic bench

### Place and route (bench flow)

flow/run.tcl takes rtl/wicfilt_cal.sv alone through the stock OpenROAD flow scripts at $FLOW_HOME
for sky130hd (flow/config.mk, flow/wicfilt_cal.sdc). The flow runs in the bench's own folder under
build/ and starts afresh every time. The script then times the routed block (6_final.odb with the
flow's extracted 6_final.spef) in one OpenROAD session per Liberty file, so only one view is
loaded at a time, and prints the figures of the flow rows.

| setting | value |
|---|---|
| front end | SYNTH_HDL_FRONTEND = slang (the RTL uses typedef enum and size casts) |
| repair views | CORNERS = slow fast fast_hot: sky130_fd_sc_hd ss_n40C_1v60, ff_n40C_1v95 and ff_100C_1v95 |
| hold margin | HOLD_SLACK_MARGIN = 0.1 ns |
| floorplan | CORE_UTILIZATION 30 %, PLACE_DENSITY 0.55 |
| determinism | OR_SEED = 7, NUM_CORES = 2 |
| clock | clk, 200 ns, uncertainty 0.5 ns setup and 0.1 ns hold |
| derate | 0.95 early and 1.05 late on cells and nets, in the SDC, so the flow repairs with it too |
| inputs | cmp 20 ns after the falling edge (the strobe's edge); cal_en not timed (false path) |
| rst_n | at most 20 ns to every register, no hold check |
| outputs | 40 ns before the rising edge, 20 fF |

The kit's views inside the filter's range (1.7 to 1.9 V, -40 to 85 C), such as ss_n40C_1v76 and
ff_n40C_1v76, are not its extremes. We time setup at the slowest view, ss_n40C_1v60, which is
slower than ss_100C_1v60 at that supply (temperature inversion), and hold at both 1.95 V fast
views, because the cold one and the hot one each have the faster cell on some arcs. The fast rows
take the worse of the two fast views. rst_n is asynchronous. Its release passes the two-flop
synchroniser, and every other register holds its reset value until the synchroniser lets go, so
only a bound on its delay is kept. cal_en is a static pin, asynchronous to clk. One register
samples it at every edge until the synchroniser lets go and then holds it, and nothing reads that
register before the next edge, so the SDC puts a false path on cal_en. OpenSTA's check_setup then
lists cal_en and rst_n as the two inputs with no input delay.

`signoff sim signoff/wicfilt.toml flow --out build/flow2` on commit 343956b gave:

| figure | slow (ss_n40C_1v60) | fast cold (ff_n40C_1v95) | fast hot (ff_100C_1v95) |
|---|---|---|---|
| worst setup slack, ns | 18.691 | 19.609 | 19.631 |
| worst hold slack, ns | 0.595 | 0.109 | 0.122 |
| router violations (final detailed route) | 0 | | |
| antenna violations (check_antennas) | 0 | | |

setup_slack_fast_ns and hold_slack_fast_ns are 19.609 and 0.1085, from the cold fast view.
route_violations is the sum of the router's count and check_antennas. The worst setup slack is the
rst_n bound in every view, and the worst hold path is the synchroniser's second flop in both fast
views. The block has 46 flip-flops. The run took 2 min 9 s of wall time and 129 s of CPU time.
With ss_100C_1v60 and ff_n40C_1v95 alone the same logic had given 18.841 and 19.531 ns of setup
slack and 0.579 and 0.109 ns of hold slack (the run of this section before commit 7822a99). The
platform's KLayout deck (`make drc` in the same work folder, metal and grid rules) found no marker
on one hand run of the earlier flow, and the bench does not run it because that deck sets four
threads.

### Logic bench (bench logic)

benches/logic/logic_tb.sv runs rtl/wicfilt_cal.sv in the loop with the real-number model
(model/wicfilt_model.sv) at one set of typical parameters, tests/cases/logic_tt.par. Each of its
figures comes from a committed tt run, named in the file:

| parameter | value | run |
|---|---|---|
| lsb1, lsb2 | 0.1347 mV | model at tt (lsb_mv), commit 1f47ea1 |
| q1, q2 | 0 and 2.2e-15 fC | model at tt (q1_fc, q2_fc), same run |
| aeff1, aeff2, t_aeff | 619.5, 463.2, 1100 ns | blk_calgain at tt, make calgain on ff83660 (Calibration search) |
| t_start | 2.213 us | the rst90 order at tt, make powerup on f30a57e (Power-up order) |
| cmp_os | +-10.67 mV | 4.5 times the offset sigma of blk_cmp_os at tt over 30 samples (2.371 mV), commit 1f47ea1 |

The capacitors stay at their whole units and the DAC is ideal. Each case sets what the search
nulls on one OTA (its offset with the injection term, the other OTA's at zero) while reset is held,
releases reset 3 ns after a rising edge, waits for done and then runs 100 cycles of normal mode with
the input at zero before it reads the output. The searched offsets run from -31.5 to +31.5 LSB in
LSB/8 steps for each OTA, 1010 cases, and the sweep is made four times:

| pass | comparator | what it shows |
|---|---|---|
| 1, 2 | trip point at +cmp_os, then -cmp_os | the search rounds within LSB/2 plus the comparator's offset over A_eff |
| 3 | trip point 1 nV above zero | the search rounds within LSB/2 |
| 4 | trip point at zero, dead band of +-LSB/16 referred to OTA2's input | an exact tie answers x, which the logic must take as a 0, so the codes equal those of pass 3 |

With the injection in, a tie between two codes lies some 1e-17 V off zero after the model's
rounding, so pass 3 lifts the trip point by 1 nV to make every tie answer 0, as pass 4 does.

| check | passes when |
|---|---|
| residual1, residual2 | each OTA's input-referred residual after done is within LSB/2 + abs(cmp_os)/A_eff |
| output | the output offset is within G1 (LSB/2 + abs(cmp_os)/A_eff1) + G2 (LSB/2 + abs(cmp_os)/A_eff2) |
| referral | the output offset is within 1 % of that bound of G1 r1 + G2 r2 |
| x_code | in pass 4, the codes equal those of pass 3 |
| x_answer | in passes 1 to 3, no strobe gets an unknown answer |
| done, cycles | done rises, at most 256 cycles after the reset release |
| unknown | no output bit is x or z at any clock edge from the last reset cycles to the end of the case |
| integration | every strobe comes exactly t_aeff (within 1 ns) after the release of an output short |
| settle | the first release of an output short comes at least twice t_start after the reset release |
| hold, chold | through each integration the banks run (hold low) and the CMFB refresh is parked (chold high) |
| sel | through each integration the mux selects the OTA under trial and the other OTA's short is closed |

The bench prints every failing case on its own line and `failures = N`, the number of failed checks.
`signoff sim signoff/wicfilt.toml logic` on commit 343956b gave:

| figure | value |
|---|---|
| cases | 4040 |
| cases with an unknown answer at a strobe | 126 (pass 4, one strobe each) |
| worst residual | 0.625 LSB |
| cycles from release to done | 137.99 in every case |
| integration time | 1100.00 ns at every strobe |
| first release after the reset release | 5.997 us |
| failures | 0 |

The count is 137.99 here because the release lands just after a rising edge, and done rises at the
138th rising edge after it. The bench took 33 s of CPU. A comparator that is unknown at
every strobe is not a case of this bench, since by design it leaves both codes at 63
(tests/rtl/sar_search_tb.sv checks that).

Copies of the RTL were run against this bench on commit 3e5c7f2, each compiled by
`iverilog -g2012 COPY model/wicfilt_model.sv benches/logic/logic_tb.sv` and run with
`vvp -n ... +params=tests/cases/logic_tt.par`:

| copy | failed checks | caught by |
|---|---|---|
| N_I = 2 (the planted fault cal_integration_two_cycles) | 4539 | integration in every case, and through the model residual or x_code in 437 cases |
| N_W = 1 | 9394 | settle in every case, and through the model's start-up x_answer in every case of passes 1 to 3, residual1 in 990 and output in 986 |
| hold raised in the settle state, chold never raised | 24342 | hold and chold in every case, and through the model residual and output in nearly every case (every answer is x, so both codes end at 63) |
| hold raised in the settle state alone | 4040 | hold in every case only |
| the planted fault cal_decision_wrong_bit | 11956 | residual and output in nearly every case |

A copy with hold raised alone is caught by the sequence check and not through the model, because
the bank's injection is zero at tt without mismatch (q1_fc 0, q2_fc 2.2e-15), so parking the banks
changes nothing that the search integrates.

## 6. Real-number model

model/wicfilt_model.sv is a real-number model of the filter in SystemVerilog (Icarus, -g2012). It
takes the outputs of rtl/wicfilt_cal.sv as its inputs and gives back the comparator's answer, so a
testbench wires the real logic to it and the search runs as it does on transistors. Every clock
edge ends a phase. A rising edge ends a low phase, in which set A delivered, and a falling edge
ends a high phase, in which set B delivered. Each set has its own C1, C3, CQ and C2, so a difference
between the sets puts an image at fs/2 - f_in into the 10 MHz output sequence.

### Normal mode

In the phase that ends at edge n + 1, the set that delivers moves each integrator by the charge
that it sampled at edge n. With ideal OTAs this is the loop of section 1. For integrator 1, with CA
and the delivering set's C1, C3 and CQ in units,

    Q(n)    = C1 Vin(n) - C3 V2(n) - CQ V1(n) + q1/Cu
    V1(n+1) = [(CA (1 + 1/A1) + Cp1/A1) V1(n) + Q(n) + Csw e1] / [CA (1 + 1/A1) + (Csw + Cp1)/A1]

where Csw = C1 + C3 + CQ of that set, e1 is OTA1's input offset with its trim correction, and q1 is
the charge that the bank's switches inject into the virtual ground per phase. Integrator 2 is the
same with CB, C2 V1(n) and OTA2's own terms. The right plates sample on VCM, so an offset at the
virtual ground costs Csw e1 of charge every phase, and that is where G1 = Csw1/C3 and G2 = CQ/C3 of
section 3 come from. After this step the output settles by a first-order lag,
exp(-2 pi GBW beta t_settle) with beta = CA/(CA + Csw + Cp1). At 92 MHz and 90 ns the lag is about
1e-9, so it only matters for a much slower OTA.

The trim correction is LSB x (code - 32 + half_step + sum of err_b (bit_b - 1/2)). A larger code
moves the output up, the half cell adds half_step (-0.5 LSB) while it is on, and err_b is bit b's
weight error in LSB, so that the 31-to-32 step is 1 + err_5 - (err_0 + ... + err_4).

### Calibration

With cal high every left plate sits on VCM and the feedback is open, so the model drops the signal
charge. An OTA whose output short (ores1, ores2) is released integrates its searched offset
e + q/Csw open loop, with Csw the mean over both sets. The model adds one phase at a time,

    V(n+1) = V(n) + A_eff (e + q/Csw) T_phase / t_aeff,

limited to +-vsat, so after t seconds from the release the output is A_eff (e + q/Csw) t / t_aeff.
t_aeff is the interval over which the model bench measured A_eff, and the logic's time from the
release to the rising strobe must equal it (1100 ns with N_I = 5). A shorter integration gives a
smaller gain, and the comparator's offset then weighs more against the residual. With hold high
the banks are parked, and the OTA integrates e alone.

At the rising cstb the comparator reads the OTA that sel1 or sel2 selects. It answers 1 when that
output lies above its trip point cmp_os, and x when the output lies within cmp_band of it, when
neither or both mux switches are on, or when the integration was not valid. An integration is not
valid if any of its phases began before the bias had started, that is, less than t_start after
RST_N rose, or if chold was low in any of its phases, because the CMFB refresh then disturbs the
output. The model takes the release of RST_N as the start of power-up, which is the earliest
release allowed (at 90 % of the supply). The logic takes an x as a 0, so an invalid integration
keeps the trial bit. irst zeroes both outputs. The CMFB itself is not modelled.

### Parameters

The module's defaults are the tt figures of this document. A testbench may assign any of the
variables below hierarchically (model_u.vos1 = 1e-3) after time 0 and before it releases reset, or
give a file with +params=FILE in lines "name = value". An unknown name or a garbled line stops the
run. Both OTAs and both DACs get the same figures from the model bench, since they are the same
cells. A_eff is the exception, because it depends on each OTA's load in calibration.

| parameter | default | taken by the model bench at each corner from |
|---|---|---|
| c1a c1b, c3a c3b, cqa cqb, c2a c2b | 7, 7, 6, 4 units | benches/blocks/sampbank.sp (blk_bank) on the extracted bank, run twice: as written for set A, and with the clock half a period later, so that set B delivers in its window |
| ca, cb | 13, 26 units | not measured (whole units of integ1 and integ2, schematics) |
| cu | 53.0 fF | the same deck's reference unit |
| q1, q2 | 0 | the same deck's q0_fc and q02_fc, mean of the two sets |
| a1, a2 | 2400 (67.6 dB) | a0_db of benches/blocks/ota_ac.sp |
| gbw1, gbw2 | 92 MHz | gbw_mhz of ota_ac.sp (1 pF per side) |
| cp1, cp2 | 0 units | cin_ff of ota_ac.sp (the OTA's differential input capacitance from its AC input current at 1 MHz, wiring of the drawn OTA included) over the bank's unit |
| t_settle | 90 ns | width_ns of sampbank.sp, the narrower of P1 and P2 from its clock generator at half the supply, the lesser of the two runs |
| aeff1, aeff2, t_aeff | 619.5, 463.2, 1100 ns | benches/model/aeff.sp, one transient per OTA (below) |
| t_start | 2.213 us | not measured (the rst90 order at tt, make powerup on f30a57e) |
| lsb1, lsb2 | 0.135 mV | lsb_mv of benches/blocks/lsb.sp |
| dac1_err0..5, dac2_err0..5 | 0 LSB | bit 5 from step31_lsb of benches/blocks/trimdac.sp, the other bits 0 |
| half1_step, half2_step | -0.5 LSB | half_lsb of trimdac.sp |
| cmp_os | 0 V | vos_mv of benches/blocks/strongarm_offset.sp (the nominal part) |
| vos1, vos2, cmp_band, vsat | 0, 0, 0, 1 V | set by a testbench |

### The model bench

benches/model/model.tcl is the command bench model. At each corner it runs the block decks above
with the corner's header and netlist, then benches/model/aeff.sp and benches/model/tones.sp on the
whole filter, then the model (benches/model/model_tb.sv with the real logic, compiled afresh in the
run folder). It prints these figures, and if any simulation or measurement fails it prints
f3db_err_pct = 999 and image_dbc = 999 and exits 1.

aeff.sp is blk_calgain's calibration configuration cut to one transient per OTA. blk_calgain runs
each OTA with +vos and -vos and takes the difference, which removes the OTA's own residual at
mid-scale codes. That residual is below 0.4 uV at every corner (trip_uv of blk_strobe, make
calgain on ff83660), 0.2 % of the 0.2 mV that aeff.sp applies, so we drop the second sign and take
A_eff as the output 1100 ns after the release over vos. The two transients took 175 s of CPU at
tt, two thirds of the tones transient and half of blk_calgain's four. A cheaper source without the
whole filter would miss the load that sets A_eff: the formula A0 (1 - exp(-w_u t / A0)) at an
estimated load gave about twice the measured figure (design notes, item 29). A_eff feeds neither
model row, only the model's own calibration (cal_code1, cal_code2).

| corner | a_eff1, aeff.sp | a_eff1, blk_calgain | a_eff2, aeff.sp | a_eff2, blk_calgain |
|---|---|---|---|---|
| tt_027C_1v80 | 619.7 | 619.5 | 463.2 | 463.2 |
| ss_n40C_1v70 | 575.3 | 575.3 | 441.9 | 442.2 |
| ff_085C_1v90 | 644.0 | 644.2 | 473.7 | 474.0 |

The aeff.sp figures are from the model bench runs below, the blk_calgain ones from make calgain on
ff83660 (Calibration search), bank extracted in both. They agree within 0.07 %.

| figure | meaning |
|---|---|
| f3db_err_pct | 100 abs(f3db_model_khz - f3db_tr_khz) / f3db_tr_khz (row model_f3db) |
| image_dbc | the worst image over 200 draws (rows image_model, image_model_stretch) |
| f3db_tr_khz | the transistors' -3 dB point against DC |
| f3db_model_khz | the model's, measured the same way on its own output |
| f3db_eq_khz | the loop equations with the corner's mean charges and ideal OTAs |
| image_sets_dbc | the image of the extracted sets alone |
| image_run | the draw that gave image_dbc |
| c1_ab_sigma_pct | sigma of the difference between the sets' C1 over the draws (0.0347 %) |
| c1a to c2b, cu_ff, q1_fc, q2_fc, a0_db, gbw_mhz, cin_ff, cp1, width_ns, lsb_mv, step31_lsb, half_lsb, cmp_os_mv, aeff1, aeff2, t_aeff_ns | the parameters |
| cal_code1, cal_code2, cal_offset_mv | the model's own calibration with +1 mV on OTA1 and -1 mV on OTA2 |

The loop is all-pole, H(z) = b/(z^2 + a1 z + a0), so 1/|H|^2 = c0 + c1 cos w + c2 cos^2 w exactly,
and three tones fix its magnitude. tones.sp drives 250, 500, 750 and 1000 kHz at 0.1 Vppd each
(benches/tone_sources.spice, which the tones deck shares) with CAL_EN = 0. benches/post/model_fig.py
reads the gains in one 40-sample (4 us) window from 4.097 us, fits the three coefficients by least
squares and solves for the point 3 dB below the fit's DC gain. A misfit above 2 % of 1/|H|^2 is an
error. A 13.1 us run of the same deck at tt gave 498.38 kHz from a window at 4.1 us, 498.50 at
5.1 us and 498.51 from 6.1 to 9.1 us, so the bench stops its transient at 8.1 us, within 0.03 % of
the settled value (the tones deck runs 10.1 us). The deck uses KLU, which took 290 s of CPU for
those 13.1 us. The tones row's earlier method, gains against the 100 kHz tone interpolated in
log f, read 0.65 % high (502.25 kHz for the equations with the extracted charges, where the loop's
point is 499.0), so the tones bench now uses this fit too (wicfilt design notes, item 27).

For the draws, model_fig.py draws every unit of both sides of every capacitor on its own, with
sigma(dC/C) = 0.0047/5.15 = 0.091 % for a 5 x 5 um unit (seed 1). The mean of a path's two sides,
against its whole number of units, scales the extracted value of that path and set. CA and CB are
drawn too. Each
draw is one model run with a 100 kHz, 1 Vppd tone, and its image is read at 4.9 MHz in a 100-sample
window, as in the tone bench.

Results of `signoff sim signoff/wicfilt.toml model --corner CORNER -j 1`, bank extracted, on
commit 343956b, one corner at a time on a shared machine:

| corner | f3db_tr_khz | f3db_model_khz | f3db_eq_khz | f3db_err_pct | image_dbc | image_sets_dbc | cp1, units | t_settle, ns | CPU |
|---|---|---|---|---|---|---|---|---|---|
| tt_027C_1v80 | 496.52 | 495.78 | 497.07 | 0.148 | -92.70 | -108.50 | 17.39 | 97.08 | 519 s |
| ss_n40C_1v70 | 497.53 | 496.17 | 497.66 | 0.273 | -92.94 | -110.26 | 15.77 | 96.36 | 579 s |
| ff_085C_1v90 | 495.73 | 494.92 | 496.41 | 0.164 | -92.47 | -107.18 | 19.64 | 97.53 | 524 s |

The model sits 0.15 to 0.27 % below the transistors, and the OTAs' finite gain (66.2 to 67.6 dB)
with the input device's gate capacitance on each virtual ground (0.89 to 0.97 pF) puts it 0.26 to
0.30 % below its own equations. These runs read that capacitance through a device probe, which
the drawn OTA's extraction does not keep, so ota_ac.sp now takes it from the input's AC current at
1 MHz instead: 1.09 pF at tt on the merged extraction (image at tt on ba96386, image_dbc -92.70
as before), the pair's Miller term and the drawn wiring included. In the clean-clone CI run of be8ea2e, with no parasitic, the model
sat 0.11 to 0.24 % below. The worst of the 200 draws (draw 151 at every corner, since the seed is
the same) lies 46 dB inside the -46 dBc limit and 36 dB inside the stretch. At tt the two bank
decks and ota_ac.sp took 74 s, the other block decks 8 s, aeff.sp 175 s, the tones transient 273 s
and the model about 4 s. aeff.sp took 230 s at ss and 218 s at ff, so it adds about 3.5 minutes of
CPU to each corner of the model bench. The model's own calibration gave codes 25 and 39 at tt and
ff (24 and 40 at ss, where the LSB is 0.125 mV).

### The image bench (bench image)

`tclsh benches/model/model.tcl image` is the command bench image. It runs the part of the model
bench that the image needs, the two bank decks and ota_ac.sp, and then the 200 draws with the same
parameters and seed, and prints image_dbc and the parameters. It runs no whole-filter transient, so
it is cheap, and the planted bank fault is aimed at its row image_model_draws (signoff/wicfilt.toml,
not in the locked file). That row has image_model's limit of -46 dBc and runs at tt alone, since
image_model holds the same limit at every corner on bench model. At tt the two benches give the
same figure, -92.6952 dBc (image at tt on commit 343956b, 73 s of CPU; model at tt on the same
commit).

The planted fault sampbank2_c2b_side_p_on_v1p (tests/faults/sampbank2_c2b_side_p_on_v1p.patch)
labels the input of set B's C2 switch on side P as V1P, so set B delivers no differential charge.
On a patched copy of commit 343956b (`make netlist`, then `signoff sim signoff/wicfilt.toml image
--corner tt_027C_1v80 -j 1`) the bench measured c2b = -0.0001 units and gave image_dbc = -30.05 dBc
in 80 s of CPU (1 min 20 s of wall time), where the fault on bench model had cost about 13
CPU-minutes over three corners. A version of the bench that still ran the clock generator's deck
gave -30.05 to -30.06 dBc at tt, ss and ff in 361 s. Earlier, on bench model, the same patch had
also given f3db_err_pct = 4.64 % at tt. A smaller slip would not be caught. In the model one
missing unit on one side of set B's C2 (c2b = 3.5) gives -53.8 dBc, and one missing unit on both
sides (c2b = 3) gives -47.2 dBc.

`make modeltest` runs tests/model/model_test.sv and then gives the model two garbled files (one of
them with a start-up time that is not a number), an unknown and a missing parameter file
(tests/cases/), each of which must stop it. The checks use ideal OTAs,
and D(f) is the denominator of H(z) of section 1 at z = exp(j 2 pi f / fs).

| check | expected |
|---|---|
| single-sampled LDI coefficients (kQ 0.4425, k2 k3 0.0979), bisection against the DC gain | 637.7 kHz |
| the chosen units | 500.36 kHz, 0 dB at DC |
| C1 1 % heavier in set A | (c1a - c1b)/(c1a + c1b) x abs(D(f_in)/D(fs/2 - f_in)) = -77.65 dBc, to 0.5 dB |
| equal sets | no image |
| +1 mV on OTA1, +1 mV and -1 mV on OTA2 | 2.857, 0.857 and -0.857 mV at the output |
| q1 = Csw1 Cu x 1 mV | the same output as 1 mV on OTA1 |
| the real search, five pairs of offsets of both signs | each code rounds 32 - offset/LSB, output within (G1 + G2) LSB/2 |
| 1.1 mV on OTA1 with A_eff 526, then a trip point of +100 mV and of -100 mV | code 24, then 25 and 22 |
| a 200 mV trip point with t_aeff as the logic integrates, twice as long and half as long | codes 27, 29 and 25 |
| 1.1 mV on OTA1 with the start-up ending 1 ns before and 1 ns after the first release | code 24, then 32 (bit 5's answer is x) |
| chold held low | codes 63 |
| q1 = Csw1 Cu x 1 mV, then hold held high through the search | code 25, then 32 |
| a comparator that always answers x | codes 63 |
| 0.3 LSB on OTA1, then bit 5 0.8 LSB heavy | code 32, then 31 |
| a parameter file | sets the values it names |

tests/py/test_model_fig.py tests the fit, the draws, the choice of the worst image and the readers.

The model leaves out slewing, the CMFB, a difference in injection between the sets, noise and the
input's source resistance. The virtual-ground parasitic counts only the OTA's input device, not the
switches' junctions or the wiring. A_eff enters neither model row. With 20 units (1.06 pF) on each
virtual ground the model's -3 dB point at tt moved by -0.04 %, and with t_settle = 20 ns by +0.07 %
(one-off model runs with the tt parameters of the bench, before both were measured).
