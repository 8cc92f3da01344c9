* cal_strobe: the search's decision with the strobe on the bank edge and mid-phase
* The filter's core in the calibration configuration of cal_gain, mid-scale codes. The OTA under test
* integrates open loop from t0, and the comparator is strobed 1100 ns later, on the falling clock
* edge where the banks switch (as the logic does), or 50 ns later, mid-phase. An ideal vos/2 in
* series with each input of that OTA sets its residual. Two runs at +-0.2 mV find the residual at
* which the integrated output is zero mid-phase (trip); four more strobe at trip +- 31 uV (a quarter
* of the smallest LSB, 0.125 mV at ss) at the edge and mid-phase. Prints, per OTA, trip_uv, the
* comparator input 2 ns after each strobe rises (vcmp_*_mv), its answer 40 ns after (cop_*), and
* strobe_ok = 1 if every answer is the expected one (1 above the trip, 0 below) at both instants.
.include ../../spice/wicfilt.spice
.param vos=0.2m s1=1 s2=-1 t0=3u tstb=4.1u
* four long transients of the whole filter, so KLU as in the bench fixture
.options klu
vdd VDD 0 {vdd}
vvcm VCMS 0 {vdd/2}
rvcm VCMS VCM 100
iref VDD IREF 10u
rref VDD IREF 10meg
vclk CLKS 0 pulse(0 {vdd} 0 1n 1n 99n 200n)
rclk CLKS CLK 50
vchold CHOLD 0 pwl(0 0 {t0} 0 {t0+1n} {vdd})
vo1 ORES1 0 pwl(0 {vdd} {t0} {vdd} {t0+1n} {vdd*(1-s1)/2})
vo2 ORES2 0 pwl(0 {vdd} {t0} {vdd} {t0+1n} {vdd*(1-s2)/2})
vsel1 SEL1 0 {vdd*(1+s1)/2}
vsel2 SEL2 0 {vdd*(1+s2)/2}
vstb CSTB 0 pwl(0 0 {tstb} 0 {tstb+1n} {vdd})
xcore VDD 0 VCM VCM V2P V2N VCM IREF CLK COP VDD 0 0 0 0 0 VDD 0 0 0 0 0
+ 0 0 VDD 0 0 CHOLD SEL1 SEL2 ORES1 ORES2 0 CSTB
+ G1P G1N O1P O1N CM1 CM1 G2P G2N O2P O2N CM2 CM2 V1P V1N VBN VBNC VBP VBPC VBCM VBD wicfilt_loops
xclp V2P 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
xcln V2N 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
vx1p G1P O1P dc {-vos/2*(1+s1)/2}
vx1n G1N O1N dc {vos/2*(1+s1)/2}
vx2p G2P O2P dc {-vos/2*(1+s2)/2}
vx2n G2N O2N dc {vos/2*(1+s2)/2}
.tran 1n 4.2u 0 1n
.control
set num_threads=1
save V1P V1N V2P V2N COP CSTB VDD
* Vectors live in the plot of their run, so figures that later runs need are kept as variables
set ok = 1
set checked = 0
foreach k 1 2
  if $k = 2
    alterparam s1 = -1
    alterparam s2 = 1
  end

  * trip, from the output mid-phase at +-0.2 mV, strobe held low
  alterparam tstb = 10u
  alterparam vos = 0.2m
  reset
  run
  let d = v(V{$k}P) - v(V{$k}N)
  meas tran va find d at=4.15u
  set above_v = "$&va"
  alterparam vos = -0.2m
  reset
  run
  let d = v(V{$k}P) - v(V{$k}N)
  meas tran vb find d at=4.15u
  let gain = ($above_v - vb) / 0.4m
  let trip = -($above_v + vb) / (2 * gain)
  let trip_uv{$k} = 1e6 * trip
  print trip_uv{$k}
  set trip = "$&trip"

  * decisions 31 uV either side of the trip, strobe at the edge and mid-phase
  foreach at 0 1
    if $at = 0
      set where = edge
      alterparam tstb = 4.1u
      set tdecide = 4.102e-6
      set tread = 4.14e-6
    else
      set where = mid
      alterparam tstb = 4.15u
      set tdecide = 4.152e-6
      set tread = 4.19e-6
    end
    foreach want 1 0
      if $want = 1
        set side = above
        let v = $trip + 31e-6
      else
        set side = below
        let v = $trip - 31e-6
      end
      alterparam vos = $&v
      reset
      run
      let d = v(V{$k}P) - v(V{$k}N)
      meas tran vs find d at=$tdecide
      meas tran vc find v(COP) at=$tread
      meas tran vh find v(VDD) at=$tread
      let answer = vc gt vh/2
      let cop{$k}_{$where}_{$side} = answer
      let vcmp{$k}_{$where}_{$side}_mv = 1e3 * vs
      print vcmp{$k}_{$where}_{$side}_mv cop{$k}_{$where}_{$side}
      if answer ne $want
        set ok = 0
      end
      let count = $checked + 1
      set checked = "$&count"
    end
  end
end
* every one of the eight answers must have been read
let strobe_ok = $ok * ($checked = 8)
print strobe_ok
.endc
.end
