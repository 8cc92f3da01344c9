* stab: loop gains of the OTAs in their feedback networks, transistors
* Each loop is broken at an OTA's inputs (G to O) or at its CMFB control (CMO to CMI) with CLK held
* high (P1 frozen) or low (P2 frozen); the common-mode loops also in calibration with the output
* short off and on. T = -return/injected, margin = 180 + phase(T) at |T| = 1, the phase taken in
* (-360, 0] so that positive feedback at DC shows a negative margin. Every value printed is judged.
.include ../spice/wicfilt.spice
.include frozen.spice
.param lbrk=1e9 cinj=1

* Each returning node carries a replica of what the break took off it: an OTA whose inputs sit on
* G and whose control input sits on CMO, outputs on their own light load.
xr1 VDD 0 G1P G1N R1P R1N CM1O R1TP R1TN VBN VBNC VBP VBPC ota_fc
xr2 VDD 0 G2P G2N R2P R2N CM2O R2TP R2TN VBN VBNC VBP VBPC ota_fc
cr1p R1P 0 0.5p
cr1n R1N 0 0.5p
cr2p R2P 0 0.5p
cr2n R2N 0 0.5p

.control
set num_threads=1
* 1: P1 frozen, 2: P2 frozen, 3: calibration, 4: calibration with the outputs shorted; then all
* four again with the ADC's caps cut to 3 um a side, since an idle ADC may leave little load on
* the outputs while the filter calibrates
foreach n 1 2 3 4 5 6 7 8
  if $n = 2
    alterparam clkv = 0
    reset
  end
  if $n = 5
    alterparam adc_side = 3
    alterparam clkv = 1
    alterparam calv = 0
    alterparam fbv = 1
    alterparam choldv = 0
    alterparam oresv = 0
    reset
  end
  if $n = 6
    alterparam clkv = 0
    reset
  end
  if $n = 3 | $n = 7
    alterparam clkv = 1
    alterparam calv = 1
    alterparam fbv = 0
    alterparam choldv = 1
    reset
  end
  if $n = 4 | $n = 8
    alterparam oresv = 1
    reset
  end

  if $n = 1 | $n = 2 | $n = 5 | $n = 6
    * OTA1 differential
    alter @v1p[acmag] = 0.5
    alter @v1n[acmag] = 0.5
    alter @v1n[acphase] = 180
    ac dec 20 10k 2g
    let t = -(v(g1p)-v(g1n))/(v(o1p)-v(o1n))
    let tdb = db(t)
    let tph = 180/pi*cph(t)
    meas ac fu1 when tdb=0 fall=1
    meas ac ph1 find tph at=fu1
    let pm1_deg = 180 + ph1 - 360*(ph1 gt 0)
    print fu1 pm1_deg
    alter @v1p[acmag] = 0
    alter @v1n[acmag] = 0

    * OTA2 differential
    alter @v2p[acmag] = 0.5
    alter @v2n[acmag] = 0.5
    alter @v2n[acphase] = 180
    ac dec 20 10k 2g
    let t = -(v(g2p)-v(g2n))/(v(o2p)-v(o2n))
    let tdb = db(t)
    let tph = 180/pi*cph(t)
    meas ac fu2 when tdb=0 fall=1
    meas ac ph2 find tph at=fu2
    let pm2_deg = 180 + ph2 - 360*(ph2 gt 0)
    print fu2 pm2_deg
    alter @v2p[acmag] = 0
    alter @v2n[acmag] = 0
  end

  * OTA1 common mode
  alter @vc1[acmag] = 1
  ac dec 20 10k 2g
  let t = -v(cm1o)/v(cm1i)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac fucm1 when tdb=0 fall=1
  meas ac phcm1 find tph at=fucm1
  let pmcm1_deg = 180 + phcm1 - 360*(phcm1 gt 0)
  print fucm1 pmcm1_deg
  alter @vc1[acmag] = 0

  * OTA2 common mode
  alter @vc2[acmag] = 1
  ac dec 20 10k 2g
  let t = -v(cm2o)/v(cm2i)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac fucm2 when tdb=0 fall=1
  meas ac phcm2 find tph at=fucm2
  let pmcm2_deg = 180 + phcm2 - 360*(phcm2 gt 0)
  print fucm2 pmcm2_deg
  alter @vc2[acmag] = 0
end
.endc
.end
