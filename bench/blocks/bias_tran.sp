* bias testbench: tail current against vdd, vcc and drain voltage, ripple at 100 MHz, power-up of vbn
* Run from a folder holding the kit's .spiceinit and a corner header copied to header.spice:
*   PDK=ihp-sg13g2 ngspice -b <repository>/bench/blocks/bias_tran.sp

.include header.spice
.include ../../spice/bias.sp

* Rails ramp from zero over 1 ns for the power-up, as in the lane.
vvcc vcc 0 dc {vdd} ac 0 pwl(0 0 1n {vdd})
vvdd vdd 0 dc {vdd_cmos} ac 0 pwl(0 0 1n {vdd_cmos})
iref 0 iref dc 100u
xbias iref vbn vcc vdd 0 bias

* The lane's 1056 tail units give 87 pF at their operating point. The MIM
* brings the line to the 110 pF the plan counts, which covers the tails that
* are still in triode while the rails come up.
vlane lane_drain 0 dc 0.55 pwl(0 0 1n 0.55)
xlane lane_drain vbn 0 0 sg13_lv_nmos w=10u l=1u ng=1 m=1056
xclane vbn 0 cap_cmim w=100u l=153u

* forty tail units on the line
vprobe probe 0 dc 0.55 pwl(0 0 1n 0.55)
xprobe probe vbn 0 0 sg13_lv_nmos w=10u l=1u ng=1 m=40

* forty tail units on the block testbenches' stand-in (one diode-connected unit at 100 uA)
istandin vcc standin 100u
xstandin standin standin 0 0 sg13_lv_nmos w=10u l=1u ng=1
vstandin_probe standin_probe 0 0.55
xstandin_probe standin_probe standin 0 0 sg13_lv_nmos w=10u l=1u ng=1 m=40

.control
set num_threads=1
set failed = 0

* operating point
op
let vbn_v = v(vbn)
let standin_v = v(standin)
let tail_ma = -1000*i(vprobe)
let standin_ma = -1000*i(vstandin_probe)
let tail_standin_pct = 100*(tail_ma/standin_ma - 1)
let bias_vcc_ma = -1000*i(vvcc) - 0.1
let bias_vdd_ma = -1000*i(vvdd)
let vce_op = v(xbias.feed) - v(vbn)
if v(vcc) - v(xbias.feed) > vce_op
  let vce_op = v(vcc) - v(xbias.feed)
end
set vbn_v = "$&vbn_v"
set standin_v = "$&standin_v"
set tail_ma = "$&tail_ma"
set standin_ma = "$&standin_ma"
set tail_standin_pct = "$&tail_standin_pct"
set bias_vcc_ma = "$&bias_vcc_ma"
set bias_vdd_ma = "$&bias_vdd_ma"
set vce_op = "$&vce_op"

* tail current against vdd
dc vvdd 1.14 1.26 0.06
let tail = -1000*i(vprobe)
if length(tail) < 3
  echo "error: vdd sweep did not run"
  set failed = 1
end
let tail_low = tail[0]
let tail_nominal = tail[1]
let tail_high = tail[2]
let slope = 100*(tail[2] - tail[0])/0.12/tail[1]
set tail_vdd_low = "$&tail_low"
set tail_vdd_nominal = "$&tail_nominal"
set tail_vdd_high = "$&tail_high"
set vdd_pct_per_v = "$&slope"

* tail current against vcc, 2.375 to 2.625 V
dc vvcc 2.375 2.625 0.125
let tail = -1000*i(vprobe)
if length(tail) < 3
  echo "error: vcc sweep did not run"
  set failed = 1
end
let tail_low = tail[0]
let tail_high = tail[2]
let slope = 100*(tail[2] - tail[0])/0.25/tail[1]
set tail_vcc_low = "$&tail_low"
set tail_vcc_high = "$&tail_high"
set vcc_pct_per_v = "$&slope"

* tail current against its own drain voltage, 0.3 to 0.9 V
dc vprobe 0.3 0.9 0.05
let tail = -1000*i(vprobe)
if length(tail) < 13
  echo "error: drain sweep did not run"
  set failed = 1
end
let point = tail[0]
set drain_030 = "$&point"
let point = tail[2]
set drain_040 = "$&point"
let point = tail[5]
set drain_055 = "$&point"
let point = tail[8]
set drain_070 = "$&point"
let point = tail[12]
set drain_090 = "$&point"

* 1 V of ripple on each rail at 100 MHz, as a fraction of the tail current
alter vvdd acmag = 1
ac lin 1 100meg 100meg
let ratio = 100*mag(i(vprobe))/($tail_ma/1000)
if length(ratio) < 1
  echo "error: vdd ripple run did not run"
  set failed = 1
end
set vdd_ac_pct_per_v = "$&ratio"
alter vvdd acmag = 0
alter vvcc acmag = 1
ac lin 1 100meg 100meg
let ratio = 100*mag(i(vprobe))/($tail_ma/1000)
if length(ratio) < 1
  echo "error: vcc ripple run did not run"
  set failed = 1
end
set vcc_ac_pct_per_v = "$&ratio"

* power-up from a 1 ns rail ramp
tran 5p 30n uic
let error = abs(v(vbn) - $vbn_v)
let last = length(error) - 1
if error[last] > 0.002
  echo "error: vbn did not settle to its operating point within 30 ns"
  set failed = 1
end
let settle_5mv = -1
let settle_2mv = -1
let vbn_peak = -1
meas tran settle_5mv when error=0.005 fall=last
meas tran settle_2mv when error=0.002 fall=last
meas tran vbn_peak max v(vbn)
if settle_5mv < 0 | settle_2mv < 0 | vbn_peak < 0
  echo "error: a power-up measurement did not run"
  set failed = 1
end
let vce = vecmax(v(xbias.feed) - v(vbn))
if vecmax(v(vcc) - v(xbias.feed)) > vce
  let vce = vecmax(v(vcc) - v(xbias.feed))
end
if vecmax(v(iref) - v(xbias.rep)) > vce
  let vce = vecmax(v(iref) - v(xbias.rep))
end
if $vce_op > vce
  let vce = $vce_op
end
let settle_5mv_ns = settle_5mv*1e9
let settle_2mv_ns = settle_2mv*1e9
let overshoot_mv = 1000*(vbn_peak - $vbn_v)

if $failed = 0
  echo "vbn_v = $vbn_v"
  echo "standin_vbn_v = $standin_v"
  echo "tail40_ma = $tail_ma"
  echo "standin40_ma = $standin_ma"
  echo "tail_vs_standin_pct = $tail_standin_pct"
  echo "tail40_vdd_1v14_ma = $tail_vdd_low"
  echo "tail40_vdd_1v20_ma = $tail_vdd_nominal"
  echo "tail40_vdd_1v26_ma = $tail_vdd_high"
  echo "tail_vdd_pct_per_v = $vdd_pct_per_v"
  echo "tail40_vcc_2v375_ma = $tail_vcc_low"
  echo "tail40_vcc_2v625_ma = $tail_vcc_high"
  echo "tail_vcc_pct_per_v = $vcc_pct_per_v"
  echo "tail40_drain_0v30_ma = $drain_030"
  echo "tail40_drain_0v40_ma = $drain_040"
  echo "tail40_drain_0v55_ma = $drain_055"
  echo "tail40_drain_0v70_ma = $drain_070"
  echo "tail40_drain_0v90_ma = $drain_090"
  echo "tail_vdd_100mhz_pct_per_v = $vdd_ac_pct_per_v"
  echo "tail_vcc_100mhz_pct_per_v = $vcc_ac_pct_per_v"
  echo "vbn_settle_5mv_ns = $&settle_5mv_ns"
  echo "vbn_settle_2mv_ns = $&settle_2mv_ns"
  echo "vbn_overshoot_mv = $&overshoot_mv"
  echo "bias_vcc_ma = $bias_vcc_ma"
  echo "bias_vdd_ma = $bias_vdd_ma"
  echo "hbt_vce_max_v = $&vce"
else
  echo "error: bias_tran incomplete"
end
.endc
.end
