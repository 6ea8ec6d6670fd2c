* cml_to_cmos power-up: device voltages from rails-up
* Run from a folder holding the kit's .spiceinit and a corner header copied to header.spice:
*   PDK=ihp-sg13g2 PDK_ROOT=/opt/pdk ngspice -b $ROOT/bench/blocks/cml_to_cmos_powerup.sp
* The rails rise as the lane's do, a raised cosine over 4 ns through 0.5 ohm and
* 1 nH, with the real bias on vbn and an upper-level 1010 line that rides the
* die-side rail (tran uic).

.include header.spice
.include ../../spice/bias.sp
.include ../../spice/cml_to_cmos.sp
.include ../../spice/demux_1to8.sp
.include ../loads.sp

.param bit=803.8p
.param lane_vcc_ma = {vdd < 2.45 ? 130 : (vdd < 2.55 ? 150 : 168)}
.param lane_vdd_ma = 17
.csparam vcc_pad=vdd
.csparam vdd_pad=vdd_cmos

* rails through the package, on-die decoupling and the 1.2 V damper
vsup_vcc vcc_pkg 0 pwl(0n {vdd*0.00000} 0.25n {vdd*0.00961} 0.5n {vdd*0.03806} 0.75n {vdd*0.08427} 1n {vdd*0.14645} 1.25n {vdd*0.22221} 1.5n {vdd*0.30866} 1.75n {vdd*0.40245} 2n {vdd*0.50000} 2.25n {vdd*0.59755} 2.5n {vdd*0.69134} 2.75n {vdd*0.77779} 3n {vdd*0.85355} 3.25n {vdd*0.91573} 3.5n {vdd*0.96194} 3.75n {vdd*0.99039} 4n {vdd*1.00000})
rpkg_vcc vcc_pkg vcc_l 0.5
lpkg_vcc vcc_l vcc 1n
xdc_vcc vcc 0 cap_cmim w=100u l=100u m=10
vsup_vdd vdd_pkg 0 pwl(0n {vdd_cmos*0.00000} 0.25n {vdd_cmos*0.00961} 0.5n {vdd_cmos*0.03806} 0.75n {vdd_cmos*0.08427} 1n {vdd_cmos*0.14645} 1.25n {vdd_cmos*0.22221} 1.5n {vdd_cmos*0.30866} 1.75n {vdd_cmos*0.40245} 2n {vdd_cmos*0.50000} 2.25n {vdd_cmos*0.59755} 2.5n {vdd_cmos*0.69134} 2.75n {vdd_cmos*0.77779} 3n {vdd_cmos*0.85355} 3.25n {vdd_cmos*0.91573} 3.5n {vdd_cmos*0.96194} 3.75n {vdd_cmos*0.99039} 4n {vdd_cmos*1.00000})
rpkg_vdd vdd_pkg vdd_l 0.5
lpkg_vdd vdd_l vdd 1n
xdc_vdd vdd 0 cap_cmim w=100u l=100u m=4
xrd_vdd vdd vdd_damp 0 rppd w=50u l=0.5u                    $ the lane's damper, 4 ohm and 800 pF
xcd_vdd 0 vdd_damp 0 0 sg13_lv_nmos w=10u l=5u ng=1 m=1200

* The rest of the lane's current, as resistors between the package resistor
* and inductor that draw it at the full rails. The bias (2.4 mA) and the
* converter (0.7 mA) are left out of the vcc figure.
rlane_vcc vcc_l 0 {vdd/((lane_vcc_ma - 3.1)*1m)}
rlane_vdd vdd_l 0 {vdd_cmos/(lane_vdd_ma*1m)}

* tail bias from the 100 uA reference, with the lane's other tail units and
* the MIM that brings the line to 110 pF, as in the interpolator's power-up deck
iref 0 iref dc 100u
rref iref 0 1meg
xbias iref vbn vcc vdd 0 bias
vlane lane_drain 0 pwl(0n 0.00000 0.25n 0.00528 0.5n 0.02093 0.75n 0.04635 1n 0.08055 1.25n 0.12222 1.5n 0.16976 1.75n 0.22135 2n 0.27500 2.25n 0.32865 2.5n 0.38024 2.75n 0.42778 3n 0.46945 3.25n 0.50365 3.5n 0.52907 3.75n 0.54472 4n 0.55000)
xlane lane_drain vbn 0 0 sg13_lv_nmos w=10u l=1u ng=1 m=830
xclane vbn 0 cap_cmim w=100u l=153u

* A demux_1to2 output: 1010 at 1.244 Gb/s, 200 mV a side under the die-side
* rail, through 50 ohm and 10 fF of wire a side
bsp emf_p 0 v = v(vcc) - 0.2 + 0.1*sgn(sin(pi*time/{bit} + 0.3))
bsn emf_n 0 v = v(vcc) - 0.2 - 0.1*sgn(sin(pi*time/{bit} + 0.3))
rsp emf_p in_p 50
rsn emf_n in_n 50
xwp in_p 0 cparasitic c=10f
xwn in_n 0 cparasitic c=10f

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

.option interp klu
.control
set num_threads=1
tran 5p 12n uic

set failed = 0

* rails-up: both rails at 90% of their pad voltage
let vcc_up = 0.9*vcc_pad
let vdd_up = 0.9*vdd_pad
let t_vcc = -1
let t_vdd = -1
meas tran t_vcc when v(vcc)=$&vcc_up rise=1 > /dev/null
meas tran t_vdd when v(vdd)=$&vdd_up rise=1 > /dev/null
if t_vcc < 0 | t_vdd < 0
  echo "error: a rail never reached 90%"
  set failed = 1
end
let t_up = t_vcc
if t_vdd > t_up
  let t_up = t_vdd
end
let up = time ge t_up
* the lane's first data bit
let running = time ge 6.43e-9

let lv_max = 0
set lv_device = none
foreach dev xmt xm2 xm3 xm4 xm5 xm6 xm10 xm8 xm9 xm7 xm11 xm12 xm13 xm14
  let worst = vecmax(up*v(stress_$dev))
  if worst > lv_max
    let lv_max = worst
    set lv_device = $dev
  end
end
let vce_max = 0
set vce_device = none
foreach hbt xq1 xq2 xq3 xq4
  let high = vecmax(up*v(vce_$hbt))
  if high > vce_max
    let vce_max = high
    set vce_device = $hbt
  end
end
let tail_low = vecmin(v(xdut.tail)*running + 10*(1 - running))

* out must follow the line once the bias is up: as many crossings of vdd/2
* after the first data bit as the line has zero crossings, give or take one
let half = 0.5*vdd_pad
let last = length(time) - 1
let before = last - 1
let window = running[1,$&last]
let sign = (v(in_p) - v(in_n)) gt 0
let changes = window*abs(sign[1,$&last] - sign[0,$&before])
let line_crossings = mean(changes)*length(changes)
let sign = v(out) gt half
let changes = window*abs(sign[1,$&last] - sign[0,$&before])
let out_crossings = mean(changes)*length(changes)
echo "crossings after the first data bit: line $&line_crossings, out $&out_crossings"
let follows = 0
if abs(out_crossings - line_crossings) le 1
  let follows = 1
end
if line_crossings < 4
  echo "error: the line did not toggle"
  set failed = 1
end

let t_up_ns = 1e9*t_up
if $failed = 0
  echo "largest sg13_lv voltage on $lv_device, largest VCE on $vce_device"
  echo "rails_up_ns = $&t_up_ns"
  echo "lv_max_v = $&lv_max"
  echo "hbt_vce_max_v = $&vce_max"
  echo "tail_running_min_v = $&tail_low"
  echo "out_follows = $&follows"
else
  echo "error: cml_to_cmos_powerup incomplete"
end
.endc
.end
