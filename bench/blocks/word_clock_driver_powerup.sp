* word_clock_driver power-up: sg13_lv voltages from rails-up behind the lane's dividers
* Run from a folder holding the kit's .spiceinit and a corner header copied to header.spice:
*   PDK=ihp-sg13g2 PDK_ROOT=/opt/pdk ngspice -b $ROOT/bench/blocks/word_clock_driver_powerup.sp
* The rails rise as the lane's do, a raised cosine over 4 ns through 0.5 ohm and
* 1 nH, and the driver takes its clock from the lane's two dividers (tran uic).

.include header.spice
.include ../../spice/bias.sp
.include ../../spice/divider.sp
.include ../../spice/word_clock_driver.sp
.include ../loads.sp

.param fck=4.97664g
.param amplitude=0.1
.param lane_vcc_ma = {vdd < 2.45 ? 130 : (vdd < 2.55 ? 150 : 168)}
.param lane_vdd_ma = 17
.csparam vcc_pad=vdd
.csparam vdd_pad=vdd_cmos

* ground as a node vector, so that every terminal reads as v(node)
rground ground 0 1

* rails through the package, on-die decoupling
vsup_vcc vcc_pkg 0 pwl(0n {vdd*0.00000} 0.25n {vdd*0.00961} 0.5n {vdd*0.03806} 0.75n {vdd*0.08427} 1n {vdd*0.14645} 1.25n {vdd*0.22221} 1.5n {vdd*0.30866} 1.75n {vdd*0.40245} 2n {vdd*0.50000} 2.25n {vdd*0.59755} 2.5n {vdd*0.69134} 2.75n {vdd*0.77779} 3n {vdd*0.85355} 3.25n {vdd*0.91573} 3.5n {vdd*0.96194} 3.75n {vdd*0.99039} 4n {vdd*1.00000})
rpkg_vcc vcc_pkg vcc_l 0.5
lpkg_vcc vcc_l vcc 1n
xdc_vcc vcc gnd cap_cmim w=100u l=100u m=10
vsup_vdd vdd_pkg 0 pwl(0n {vdd_cmos*0.00000} 0.25n {vdd_cmos*0.00961} 0.5n {vdd_cmos*0.03806} 0.75n {vdd_cmos*0.08427} 1n {vdd_cmos*0.14645} 1.25n {vdd_cmos*0.22221} 1.5n {vdd_cmos*0.30866} 1.75n {vdd_cmos*0.40245} 2n {vdd_cmos*0.50000} 2.25n {vdd_cmos*0.59755} 2.5n {vdd_cmos*0.69134} 2.75n {vdd_cmos*0.77779} 3n {vdd_cmos*0.85355} 3.25n {vdd_cmos*0.91573} 3.5n {vdd_cmos*0.96194} 3.75n {vdd_cmos*0.99039} 4n {vdd_cmos*1.00000})
rpkg_vdd vdd_pkg vdd_l 0.5
lpkg_vdd vdd_l vdd 1n
xdc_vdd vdd gnd cap_cmim w=100u l=100u m=4
xrd_vdd vdd vdd_damp gnd rppd w=50u l=0.5u                  $ the lane's damper, 4 ohm and 800 pF
xcd_vdd gnd vdd_damp gnd gnd sg13_lv_nmos w=10u l=5u ng=1 m=1200

* The rest of the lane's current, as resistors between the package resistor
* and inductor that draw it at the full rails. The dividers (10.4 mA), the
* bias (2.4 mA) and the driver (1.2 mA) are left out of the vcc figure.
rlane_vcc vcc_l gnd {vdd/((lane_vcc_ma - 14)*1m)}
rlane_vdd vdd_l gnd {vdd_cmos/(lane_vdd_ma*1m)}

* tail bias from the 100 uA reference
iref 0 iref dc 100u
rref iref gnd 1meg
xbias iref vbn vcc vdd gnd bias

* The rest of the lane's 1056 tail units and the MIM that brings the line to
* 110 pF, as in the interpolator's power-up deck. Their drains rise with the
* rails to 0.55 V.
vlane lane_drain 0 pwl(0n 0.00000 0.25n 0.00528 0.5n 0.02093 0.75n 0.04635 1n 0.08055 1.25n 0.12222 1.5n 0.16976 1.75n 0.22135 2n 0.27500 2.25n 0.32865 2.5n 0.38024 2.75n 0.42778 3n 0.46945 3.25n 0.50365 3.5n 0.52907 3.75n 0.54472 4n 0.55000)
xlane lane_drain vbn gnd gnd sg13_lv_nmos w=10u l=1u ng=1 m=810
xclane vbn gnd cap_cmim w=100u l=153u

* Sampling clock through 50 ohm, from a follower whose base rides 0.2 V under
* vcc, so its common mode rises with the rail as the interpolator's output does.
vupper vcc upper 0.2
xqcm vcc upper clock_cm gnd npn13G2 Nx=1
xrcm clock_cm gnd gnd rppd w=2u l=11u
vsp source_p clock_cm dc 0 sin(0 {amplitude} {fck} 0 0 0)
vsn source_n clock_cm dc 0 sin(0 {amplitude} {fck} 0 0 180)
rsp source_p clkd_p 50
rsn source_n clkd_n 50

* the lane's dividers and their wire
xdiv1 clkd_p clkd_n c2i_p c2i_n c2q_p c2q_n vcc gnd vbn divider
xdiv2 c2i_p c2i_n c4i_p c4i_n c4q_p c4q_n vcc gnd vbn divider
xcw_c2i_p c2i_p gnd cparasitic c=60f
xcw_c2i_n c2i_n gnd cparasitic c=60f
xcw_c2q_p c2q_p gnd cparasitic c=60f
xcw_c2q_n c2q_n gnd cparasitic c=60f
xcw_c4i_p c4i_p gnd cparasitic c=60f
xcw_c4i_n c4i_n gnd cparasitic c=60f
xcw_c4q_p c4q_p gnd cparasitic c=60f
xcw_c4q_n c4q_n gnd cparasitic c=60f

* demux_1to2 clock inputs at 43 fF a side (their largest, at ss_hot): two on
* each c2 line, eight on each c4q line
cl_c2i_p c2i_p gnd 86f
cl_c2i_n c2i_n gnd 86f
cl_c2q_p c2q_p gnd 86f
cl_c2q_n c2q_n gnd 86f
cl_c4q_p c4q_p gnd 344f
cl_c4q_n c4q_n gnd 344f

* device under test, wired as in the lane, and the word clock load
xdut c4q_n c4q_p word_clk vcc vdd gnd vbn word_clock_driver
xload word_clk vdd gnd word_clock_load

.option interp klu
.control
set num_threads=1
tran 2p 14n uic

set failed = 0

* rails-up: both rails at 90% of their pad voltage
let vcc_up = 0.9*vcc_pad
let vdd_up = 0.9*vdd_pad
let t_vcc = -1
let t_vdd = -1
meas tran t_vcc when v(vcc)=$&vcc_up rise=1
meas tran t_vdd when v(vdd)=$&vdd_up rise=1
if t_vcc < 0 | t_vdd < 0
  echo "error: a rail never reached 90%"
  set failed = 1
end
let t_up = t_vcc
if t_vdd > t_up
  let t_up = t_vdd
end
let up = time ge t_up
* the lane's first data bit, 32 clock periods in
let running = time ge 6.43e-9

* every sg13_lv device of the driver: name, drain, gate, source
set names = ( xmt xmsink xmrp xmrn xmcp xmcn xm1pp xm1pn xm1np xm1nn xm2pp xm2pn xm2np xm2nn xmkpp xmkpn xmknp xmknn xm3pp xm3pn xm3np xm3nn xmdpd xmdnd xmdp xmdn )
set drains = ( xdut.tail xdut.sink xdut.trip xdut.trip xdut.trip xdut.trip xdut.first_n xdut.first_n xdut.first_p xdut.first_p xdut.second_p xdut.second_p xdut.second_n xdut.second_n xdut.second_n xdut.second_n xdut.second_p xdut.second_p xdut.third_n xdut.third_n xdut.third_p xdut.third_p vdd ground word_clk word_clk )
set gates = ( vbn vbn xdut.trip xdut.trip xdut.trip xdut.trip xdut.gate_p xdut.gate_p xdut.gate_n xdut.gate_n xdut.first_n xdut.first_n xdut.first_p xdut.first_p xdut.second_p xdut.second_p xdut.second_n xdut.second_n xdut.second_p xdut.second_p xdut.second_n xdut.second_n xdut.third_p xdut.third_p xdut.third_n xdut.third_n )
set sources = ( ground ground vdd ground xdut.gate_p xdut.gate_n vdd ground vdd ground vdd ground vdd ground vdd ground vdd ground vdd ground vdd ground vdd ground vdd ground )

let lv_max = 0
let lv_running = 0
set lv_device = none
let index = 1
while index le 26
  set name = $names[$&index]
  set d = $drains[$&index]
  set g = $gates[$&index]
  set s = $sources[$&index]
  let vgs = abs(v($g) - v($s))
  let vgd = abs(v($g) - v($d))
  let vds = abs(v($d) - v($s))
  let worst = vgs
  let worst = (vgd gt worst)*vgd + (vgd le worst)*worst
  let worst = (vds gt worst)*vds + (vds le worst)*worst
  let late = vecmax(worst*up)
  let settled = vecmax(worst*running)
  let t_ns = 1e9*vecmax(time*(worst*up ge late))
  echo "lv_max_v_$name = $&late"
  echo "device $name: $&late V at $&t_ns ns from rails-up, $&settled V from the first data bit"
  if late > lv_max
    let lv_max = late
    set lv_device = $name
  end
  if settled > lv_running
    let lv_running = settled
  end
  let index = index + 1
end

* input pair
let vce_max = vecmax(up*(v(xdut.col_p) - v(xdut.tail)))
let vce = vecmax(up*(v(xdut.col_n) - v(xdut.tail)))
if vce > vce_max
  let vce_max = vce
end

* The word clock starts, and runs at its rate by 9 ns.
let half = vdd_pad/2
let t_start = -1
let t_first = -1
let t_fifth = -1
meas tran t_start when v(word_clk)=$&half cross=1 td=$&t_up > /dev/null
meas tran t_first when v(word_clk)=$&half rise=1 td=9e-9 > /dev/null
meas tran t_fifth when v(word_clk)=$&half rise=5 td=9e-9 > /dev/null
if t_start < 0 | t_first < 0 | t_fifth < 0
  echo "error: word_clk does not toggle after the power-up"
  set failed = 1
end
let f_word = 4e-9/(t_fifth - t_first)
let t_start_ns = 1e9*t_start

let t_up_ns = 1e9*t_up
let vdd_max = vecmax(up*v(vdd))
if $failed = 0
  echo "rails_up_ns = $&t_up_ns"
  echo "vdd_max_v = $&vdd_max"
  echo "lv_device = $lv_device"
  echo "lv_max_v = $&lv_max"
  echo "lv_running_max_v = $&lv_running"
  echo "hbt_vce_max_v = $&vce_max"
  echo "word_clk_start_ns = $&t_start_ns"
  echo "word_clk_ghz = $&f_word"
else
  echo "error: word_clock_driver_powerup incomplete"
end
.endc
.end
