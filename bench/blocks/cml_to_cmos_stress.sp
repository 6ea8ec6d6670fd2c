* cml_to_cmos headroom and stress bench
* Run from a folder that holds .spiceinit and header.spice (a copy of one corner header):
*   PDK=ihp-sg13g2 PDK_ROOT=/opt/pdk ngspice -b $ROOT/bench/blocks/cml_to_cmos_stress.sp
* Ratings are read at ff_cold and ff_hot, headroom at ss_cold.

.include header.spice
.include ../../spice/cml_to_cmos.sp
.include ../../spice/demux_1to8.sp
.include ../loads.sp
.param cmoff=0.2 emf_mv=400

* Rails through the package path (0.5 ohm, 1 nH) with the lane's decoupling.
* A DC sink on the die side of each package resistor carries the rest of the
* lane's current (vcc 130, 150 and 168 mA at 2.375, 2.5 and 2.625 V, vdd
* 17 mA), so the block sees the lane's own IR drop.
.param lane_vcc_ma = {vdd < 2.45 ? 130 : (vdd < 2.55 ? 150 : 168)}
vsupply supply 0 {vdd}
rpackage supply package 0.5
lpackage package vcc 1n
ilane package 0 {(lane_vcc_ma - 0.7)*1m}
xdecoupling vcc 0 cap_cmim w=100u l=100u m=10
.param lane_vdd_ma = 17
vsupply_cmos supply_cmos 0 {vdd_cmos}
rpackage_cmos supply_cmos package_cmos 0.5
lpackage_cmos package_cmos vdd 1n
ilane_cmos package_cmos 0 {(lane_vdd_ma - 0.5)*1m}
xdecoupling_cmos vdd 0 cap_cmim w=100u l=100u m=4

* bias, the reference on its own source
vref rail_ref 0 {vdd_cmos}
iref rail_ref vbn 100u
xbias vbn vbn 0 0 sg13_lv_nmos w=10u l=1u

* upper-level CML source, 50 ohm a side
* The source's common mode hangs from the die-side rail, as a demux_1to2
* output does in the lane.
vcm vcc source_cm {cmoff}
epos emf_p source_cm pattern 0 {emf_mv/4000}
eneg emf_n source_cm pattern 0 {-emf_mv/4000}
rsp emf_p in_p 50
rsn emf_n in_n 50
xwp in_p 0 cparasitic c=10f
xwn in_n 0 cparasitic c=10f

* 16 bits of 1010, then the first 21 bits of PRBS7, 100 ps edges
vpattern pattern 0 pwl(
+ 0.0p 1 753.9p 1 853.9p -1 1557.7p -1 1657.7p 1 2361.6p 1 2461.6p -1 3165.4p -1
+ 3265.4p 1 3969.3p 1 4069.3p -1 4773.2p -1 4873.2p 1 5577.0p 1 5677.0p -1 6380.9p -1
+ 6480.9p 1 7184.7p 1 7284.7p -1 7988.6p -1 8088.6p 1 8792.4p 1 8892.4p -1 9596.3p -1
+ 9696.3p 1 10400.2p 1 10500.2p -1 11204.0p -1 11304.0p 1 12007.9p 1 12107.9p -1 12811.7p -1
+ 12911.7p 1 18438.7p 1 18538.7p -1 23261.9p -1 23361.9p 1 24065.8p 1 24165.8p -1 28085.0p -1
+ 28185.0p 1 29692.8p 1 29792.8p -1
+ )

xdut in_p in_n out vcc vdd 0 vbn cml_to_cmos

* demux_1to8 data input on the same rail, and 100 um of wire
xwo out 0 cparasitic c=20f
xload out vdd 0 demux_input_load

* largest of |VGS|, |VGD| and |VDS| on every sg13_lv device of the block,
* with the terminals of spice/cml_to_cmos.sp (keep the two in step)
bxmt stress_xmt 0 v = max(max(abs(v(vbn)-v(0)), abs(v(vbn)-v(xdut.pair_sink))), abs(v(xdut.pair_sink)-v(0)))
bxm2 stress_xm2 0 v = max(max(abs(v(vbn)-v(0)), abs(v(vbn)-v(xdut.tail))), abs(v(xdut.tail)-v(0)))
bxm3 stress_xm3 0 v = max(max(abs(v(xdut.shifted_p)-v(xdut.tail)), abs(v(xdut.shifted_p)-v(xdut.load_n))), abs(v(xdut.load_n)-v(xdut.tail)))
bxm4 stress_xm4 0 v = max(max(abs(v(xdut.shifted_n)-v(xdut.tail)), abs(v(xdut.shifted_n)-v(xdut.load_p))), abs(v(xdut.load_p)-v(xdut.tail)))
bxm5 stress_xm5 0 v = max(max(abs(v(xdut.load_n)-v(vdd)), abs(v(xdut.load_n)-v(xdut.load_n))), abs(v(xdut.load_n)-v(vdd)))
bxm6 stress_xm6 0 v = max(max(abs(v(xdut.load_p)-v(vdd)), abs(v(xdut.load_p)-v(xdut.load_p))), abs(v(xdut.load_p)-v(vdd)))
bxm10 stress_xm10 0 v = max(max(abs(v(xdut.load_n)-v(vdd)), abs(v(xdut.load_n)-v(xdut.single))), abs(v(xdut.single)-v(vdd)))
bxm8 stress_xm8 0 v = max(max(abs(v(xdut.load_p)-v(vdd)), abs(v(xdut.load_p)-v(xdut.mirror))), abs(v(xdut.mirror)-v(vdd)))
bxm9 stress_xm9 0 v = max(max(abs(v(xdut.mirror)-v(0)), abs(v(xdut.mirror)-v(xdut.mirror))), abs(v(xdut.mirror)-v(0)))
bxm7 stress_xm7 0 v = max(max(abs(v(xdut.mirror)-v(0)), abs(v(xdut.mirror)-v(xdut.single))), abs(v(xdut.single)-v(0)))
bxm11 stress_xm11 0 v = max(max(abs(v(xdut.single)-v(0)), abs(v(xdut.single)-v(xdut.buffer))), abs(v(xdut.buffer)-v(0)))
bxm12 stress_xm12 0 v = max(max(abs(v(xdut.single)-v(vdd)), abs(v(xdut.single)-v(xdut.buffer))), abs(v(xdut.buffer)-v(vdd)))
bxm13 stress_xm13 0 v = max(max(abs(v(xdut.buffer)-v(0)), abs(v(xdut.buffer)-v(out))), abs(v(out)-v(0)))
bxm14 stress_xm14 0 v = max(max(abs(v(xdut.buffer)-v(vdd)), abs(v(xdut.buffer)-v(out))), abs(v(out)-v(vdd)))

* HBT collector-emitter voltages
bxq1 vce_xq1 0 v = v(xdut.collector_n)-v(xdut.pair_emitter)
bxq2 vce_xq2 0 v = v(xdut.collector_p)-v(xdut.pair_emitter)
bxq3 vce_xq3 0 v = v(vcc)-v(xdut.follower_p)
bxq4 vce_xq4 0 v = v(vcc)-v(xdut.follower_n)

.control
let lv_max = 0
let vce_max = 0
let vce_min = 10
let tail_min = 10
let sink_min = 10

* common mode 0.1 and 0.3 V below vcc at 400 mVppd, then 800 mVppd at 0.2 V
foreach run 1 2 3
  if $run = 1
    alterparam cmoff = 0.1
    alterparam emf_mv = 400
  end
  if $run = 2
    alterparam cmoff = 0.3
    alterparam emf_mv = 400
  end
  if $run = 3
    alterparam cmoff = 0.2
    alterparam emf_mv = 800
  end
  reset
  tran 5p 30n

  foreach dev xmt xm2 xm3 xm4 xm5 xm6 xm10 xm8 xm9 xm7 xm11 xm12 xm13 xm14
    let worst = vecmax(v(stress_$dev))
    if worst > lv_max
      let lv_max = worst
      set lv_device = $dev
    end
  end
  foreach hbt xq1 xq2 xq3 xq4
    let high = vecmax(v(vce_$hbt))
    let low = vecmin(v(vce_$hbt))
    if high > vce_max
      let vce_max = high
      set vce_device = $hbt
    end
    if low < vce_min
      let vce_min = low
    end
  end
  let low = vecmin(v(xdut.tail))
  if low < tail_min
    let tail_min = low
  end
  let low = vecmin(v(xdut.pair_sink))
  if low < sink_min
    let sink_min = low
  end
end

echo "largest sg13_lv stress on $lv_device, largest VCE on $vce_device"
echo "lv_max_v = $&lv_max"
echo "hbt_vce_max_v = $&vce_max"
echo "hbt_vce_min_v = $&vce_min"
let tail_margin = tail_min - 0.3
echo "tail_min_v = $&tail_min"
echo "tail_margin_v = $&tail_margin"
echo "hbt_tail_min_v = $&sink_min"
.endc

.end
