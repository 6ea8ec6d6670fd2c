* word_clock_driver headroom and device ratings at 1.244 GHz into the word clock load
* Run from a folder holding the kit .spiceinit and a corner header copied to header.spice:
*   PDK=ihp-sg13g2 PDK_ROOT=/opt/pdk ngspice -b $ROOT/bench/blocks/word_clock_driver_stress.sp
* Two clocks, each figure the worse of the two: 200 mVpp per side with the
* source follower's base 0.2 V under vcc, and 300 mVpp per side with the base
* 0.15 V under vcc, which is the divider's full output range.

.include header.spice
.include ../../spice/word_clock_driver.sp
.include ../loads.sp

.param fin=1.24416g
.param amplitude=0.1
.param below=0.2
.csparam vdd_cmos=vdd_cmos

* Rails through the package path (0.5 ohm, 1 nH) with the lane's decoupling and
* its 1.2 V damper. A DC sink on the die side of each package resistor carries
* the rest of the lane's current (vcc 130, 150 and 168 mA at 2.375, 2.5 and
* 2.625 V, vdd 17 mA), so the block sees the lane's own IR drop.
.param lane_vcc_ma = {vdd < 2.45 ? 130 : (vdd < 2.55 ? 150 : 168)}
.param lane_vdd_ma = 17
vsupply supply 0 {vdd}
rpackage supply package 0.5
lpackage package vcc 1n
ilane package 0 {(lane_vcc_ma - 1.2)*1m}
xdecoupling vcc 0 cap_cmim w=100u l=100u m=10
vsupply_cmos supply_cmos 0 {vdd_cmos}
rpackage_cmos supply_cmos package_cmos 0.5
lpackage_cmos package_cmos vdd 1n
ilane_cmos package_cmos 0 {(lane_vdd_ma - 1.2)*1m}
xdecoupling_cmos vdd 0 cap_cmim w=100u l=100u m=4
xdamper_cmos vdd damp 0 rppd w=50u l=0.5u                      $ the lane's damper, 4 ohm and 800 pF
xcdamper_cmos 0 damp 0 0 sg13_lv_nmos w=10u l=5u ng=1 m=1200
iref vcc vbn 100u
xmref vbn vbn 0 0 sg13_lv_nmos w=10u l=1u ng=1

* lower-level trapezoid clock with 80 ps edges through 50 ohm, starting at its mean
vupper vcc upper {below}
xqcm vcc upper clock_cm 0 npn13G2 Nx=1
xrcm clock_cm 0 0 rppd w=2u l=11u
ccm clock_cm 0 100p
.param period={1/fin}
.param edge=80p
.param flat={period/2 - edge}
vsp source_p clock_cm dc 0 pwl(0 0 {edge/2} {amplitude} {edge/2 + flat} {amplitude} {1.5*edge + flat} {-amplitude} {period - edge/2} {-amplitude} {period} 0) r=0
vsn source_n clock_cm dc 0 pwl(0 0 {edge/2} {-amplitude} {edge/2 + flat} {-amplitude} {1.5*edge + flat} {amplitude} {period - edge/2} {amplitude} {period} 0) r=0
rsp source_p ck_p 50
rsn source_n ck_n 50

* device under test and load
xdut ck_p ck_n word_clk vcc vdd 0 vbn word_clock_driver
xload word_clk vdd 0 word_clock_load

.control
let tail_min = 10
let vce_max = 0
let vce_min = 10
let vbc_max = -10
let lv_max = 0
let swing_min = 10
let vcc_die_min = 10
set failed = 0
foreach case 1 2
  if $case = 1
    alterparam amplitude = 0.1
    alterparam below = 0.2
  end
  if $case = 2
    alterparam amplitude = 0.15
    alterparam below = 0.15
  end
  reset
  tran 0.5p 4n 0 1p

  * die-side rail
  if vecmin(v(vcc)) < vcc_die_min
    let vcc_die_min = vecmin(v(vcc))
  end

  * tail units: the pair's tail and the base bias sink
  foreach node tail sink
    let v = vecmin(v(xdut.$node))
    if v < tail_min
      let tail_min = v
    end
  end

  * input pair
  foreach node col_p col_n
    let vce = vecmax(v(xdut.$node) - v(xdut.tail))
    if vce > vce_max
      let vce_max = vce
    end
    let vce = vecmin(v(xdut.$node) - v(xdut.tail))
    if vce < vce_min
      let vce_min = vce
    end
  end
  let vbc = vecmax(v(ck_p) - v(xdut.col_n))
  if vbc > vbc_max
    let vbc_max = vbc
  end
  let vbc = vecmax(v(ck_n) - v(xdut.col_p))
  if vbc > vbc_max
    let vbc_max = vbc
  end

  * sg13_lv devices: every gate-source, gate-drain and drain-source difference
  foreach term v(vbn) v(vbn)-v(xdut.tail) v(xdut.tail) v(vbn)-v(xdut.sink) v(xdut.sink) v(vdd)-v(xdut.trip) v(xdut.trip) v(xdut.trip)-v(xdut.gate_p) v(xdut.trip)-v(xdut.gate_n) v(vdd)-v(xdut.gate_p) v(xdut.gate_p) v(xdut.gate_p)-v(xdut.first_n) v(vdd)-v(xdut.first_n) v(xdut.first_n) v(vdd)-v(xdut.gate_n) v(xdut.gate_n) v(xdut.gate_n)-v(xdut.first_p) v(vdd)-v(xdut.first_p) v(xdut.first_p) v(xdut.first_n)-v(xdut.second_p) v(vdd)-v(xdut.second_p) v(xdut.second_p) v(xdut.first_p)-v(xdut.second_n) v(vdd)-v(xdut.second_n) v(xdut.second_n) v(xdut.second_p)-v(xdut.second_n) v(xdut.second_n)-v(xdut.second_p) v(xdut.second_p)-v(xdut.third_n) v(vdd)-v(xdut.third_n) v(xdut.third_n) v(xdut.second_n)-v(xdut.third_p) v(vdd)-v(xdut.third_p) v(xdut.third_p) v(xdut.third_n)-v(word_clk) v(vdd)-v(word_clk) v(word_clk)
    let lv = vecmax(abs($term))
    if lv > lv_max
      let lv_max = lv
    end
  end

  * the output still toggles rail to rail
  let keep = time gt 1n
  let swing = vecmax(keep*v(word_clk)) - vecmin(v(word_clk) + 10*(1 - keep))
  if swing < swing_min
    let swing_min = swing
  end
end

let swing_pct = 100*swing_min/vdd_cmos
if tail_min > 9
  echo "error: tail voltage was not read"
  set failed = 1
end
if vce_max = 0 | vce_min > 9 | vbc_max < -9
  echo "error: collector voltages were not read"
  set failed = 1
end
if lv_max = 0
  echo "error: sg13_lv voltages were not read"
  set failed = 1
end
if $failed = 0
  echo "vcc_die_min_v = $&vcc_die_min"
  let tail_margin = tail_min - 0.3
  echo "tail_min_v = $&tail_min"
  echo "tail_margin_v = $&tail_margin"
  echo "hbt_vce_max_v = $&vce_max"
  echo "hbt_vce_min_v = $&vce_min"
  echo "hbt_vbc_max_v = $&vbc_max"
  echo "lv_max_v = $&lv_max"
  echo "out_swing_min_pct = $&swing_pct"
else
  echo "error: word_clock_driver_stress incomplete"
end
.endc
.end
