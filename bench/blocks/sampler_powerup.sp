* sampler power-up: device voltages from rails-up behind the lane's interpolator
* Run from a folder holding the kit's .spiceinit and a corner header copied to header.spice:
*   PDK=ihp-sg13g2 PDK_ROOT=/opt/pdk ngspice -b $ROOT/bench/blocks/sampler_powerup.sp
* The rails rise as the lane's do, a raised cosine over 4 ns through 0.5 ohm and
* 1 nH, and D0 and D1 take their clock from the real interpolator at code 0 (tran uic).

.include header.spice
.include ../../spice/bias.sp
.include ../../spice/phase_interpolator.sp
.include ../../spice/divider.sp
.include ../../spice/sampler.sp

.param fck=4.97664g
.param lane_vcc_ma = {vdd < 2.45 ? 130 : (vdd < 2.55 ? 150 : 168)}
.param lane_vdd_ma = 17
.csparam vcc_pad=vdd
.csparam vdd_pad=vdd_cmos

* ground as a node vector, so that every terminal reads as v(node)
rground ground 0 1

* rails through the package, on-die decoupling and the 1.2 V damper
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
* and inductor that draw it at the full rails. The interpolator (about 13 mA),
* the two samplers (17 mA), the divider (2.4 mA) and the bias (2.4 mA) are
* left out of the vcc figure.
rlane_vcc vcc_l gnd {vdd/((lane_vcc_ma - 35)*1m)}
rlane_vdd vdd_l gnd {vdd_cmos/(lane_vdd_ma*1m)}

* tail bias from the 100 uA reference
iref 0 iref dc 100u
rref iref gnd 1meg
xbias iref vbn vcc vdd gnd bias

* The rest of the lane's tail units and the MIM that brings the line to
* 110 pF, as in the interpolator's power-up deck. Their drains rise with the
* rails to 0.55 V.
vlane lane_drain 0 pwl(0n 0.00000 0.25n 0.00528 0.5n 0.02093 0.75n 0.04635 1n 0.08055 1.25n 0.12222 1.5n 0.16976 1.75n 0.22135 2n 0.27500 2.25n 0.32865 2.5n 0.38024 2.75n 0.42778 3n 0.46945 3.25n 0.50365 3.5n 0.52907 3.75n 0.54472 4n 0.55000)
xlane lane_drain vbn gnd gnd sg13_lv_nmos w=10u l=1u ng=1 m=780
xclane vbn gnd cap_cmim w=100u l=153u

* quadrature clocks, 50 ohm a side, common mode held from t = 0
vclk_ck_i_p ck_i_p_src 0 sin({vdd-0.2} 0.1 {fck} 0 0 0)
vclk_ck_i_n ck_i_n_src 0 sin({vdd-0.2} 0.1 {fck} 0 0 180)
vclk_ck_q_p ck_q_p_src 0 sin({vdd-0.2} 0.1 {fck} 0 0 -90)
vclk_ck_q_n ck_q_n_src 0 sin({vdd-0.2} 0.1 {fck} 0 0 90)
rclk_ck_i_p ck_i_p_src ck_i_p 50
rclk_ck_i_n ck_i_n_src ck_i_n 50
rclk_ck_q_p ck_q_p_src ck_q_p 50
rclk_ck_q_n ck_q_n_src ck_q_n 50

* code 0, every line low through 1 kohm
vcode code 0 0
rsign_i code sign_i 1k
rsign_q code sign_q 1k
rc0 code c0 1k
rc1 code c1 1k
rc2 code c2 1k
rc3 code c3 1k
rc4 code c4 1k
rc5 code c5 1k
rc6 code c6 1k
rc7 code c7 1k
rc8 code c8 1k
rc9 code c9 1k
rc10 code c10 1k
rc11 code c11 1k
rc12 code c12 1k
rc13 code c13 1k
rc14 code c14 1k
rc15 code c15 1k
rc16 code c16 1k
rc17 code c17 1k
rc18 code c18 1k
rc19 code c19 1k
rc20 code c20 1k
rc21 code c21 1k
rc22 code c22 1k
rc23 code c23 1k
rc24 code c24 1k
rc25 code c25 1k
rc26 code c26 1k
rc27 code c27 1k
rc28 code c28 1k
rc29 code c29 1k
rc30 code c30 1k
rc31 code c31 1k

xpi ck_i_p ck_i_n ck_q_p ck_q_n sign_i sign_q
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15
+ c16 c17 c18 c19 c20 c21 c22 c23 c24 c25 c26 c27 c28 c29 c30 c31
+ clkd_p clkd_n vcc vdd gnd vbn phase_interpolator

* Data from the limiter's collectors: four ones and four zeros, 200 mV a side
* under the die-side rail, through 50 ohm and the lane's wire
bdp dsp 0 v = v(vcc) - 0.2 + 0.1*sgn(sin(pi*{fck}*time/2 + 0.3))
bdn dsn 0 v = v(vcc) - 0.2 - 0.1*sgn(sin(pi*{fck}*time/2 + 0.3))
rdp dsp din_p 50
rdn dsn din_n 50
xcw_din_p din_p gnd cparasitic c=30f
xcw_din_n din_n gnd cparasitic c=30f

* D0 and D1 as in the lane, the first divider and the wire on the clock
xsd0 din_p din_n clkd_p clkd_n sd0_p sd0_n vcc gnd vbn sampler
xsd1 din_p din_n clkd_n clkd_p sd1_p sd1_n vcc gnd vbn sampler
xdiv1 clkd_p clkd_n c2i_p c2i_n c2q_p c2q_n vcc gnd vbn divider
xcw_clkd_p clkd_p gnd cparasitic c=40f
xcw_clkd_n clkd_n gnd cparasitic c=40f

* each sampler's lane load: a demux_1to2 data pair and 20 fF of wire a side
.subckt next_stage q_p q_n vcc gnd vbn
xcwp q_p gnd cparasitic c=20f
xcwn q_n gnd cparasitic c=20f
xqlp lcn q_p le gnd npn13G2 Nx=2
xqln lcp q_n le gnd npn13G2 Nx=2
rlp vcc lcp 100
rln vcc lcn 100
xmlt le vbn gnd gnd sg13_lv_nmos w=10u l=1u ng=1 m=20
.ends next_stage
xl0 sd0_p sd0_n vcc gnd vbn next_stage
xl1 sd1_p sd1_n vcc gnd vbn next_stage

.option interp klu
.control
set num_threads=1
tran 2p 10n uic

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
* the lane's first data bit, 32 clock periods in
let running = time ge 6.43e-9

let vce_max = 0
let vce_running_min = 10
let lv_max = 0
let tail_running_min = 10
* collector-emitter voltage of every HBT, as in the stress deck
set collectors = ( xsd0.m_n xsd0.m_p xsd0.m_n xsd0.m_p xsd0.dm xsd0.hm sd0_n sd0_p sd0_n sd0_p xsd0.ds xsd0.hs xsd1.m_n xsd1.m_p xsd1.m_n xsd1.m_p xsd1.dm xsd1.hm sd1_n sd1_p sd1_n sd1_p xsd1.ds xsd1.hs )
set emitters = ( xsd0.dm xsd0.dm xsd0.hm xsd0.hm xsd0.tm xsd0.tm xsd0.ds xsd0.ds xsd0.hs xsd0.hs xsd0.ts xsd0.ts xsd1.dm xsd1.dm xsd1.hm xsd1.hm xsd1.tm xsd1.tm xsd1.ds xsd1.ds xsd1.hs xsd1.hs xsd1.ts xsd1.ts )
let index = 1
while index le 24
  set c = $collectors[$&index]
  set e = $emitters[$&index]
  let vce = v($c) - v($e)
  let late = vecmax(vce*up - 10*(1 - up))
  let settled = vecmin(vce*running + 10*(1 - running))
  if late > vce_max
    let vce_max = late
  end
  if settled < vce_running_min
    let vce_running_min = settled
    set vce_low_device = $c
  end
  let index = index + 1
end

* tail units: gate at vbn, source at ground
foreach tail xsd0.tm xsd0.ts xsd1.tm xsd1.ts
  let worst = vecmax(up*abs(v($tail)))
  let vgd = vecmax(up*abs(v(vbn) - v($tail)))
  if vgd > worst
    let worst = vgd
  end
  let vgs = vecmax(up*abs(v(vbn)))
  if vgs > worst
    let worst = vgs
  end
  if worst > lv_max
    let lv_max = worst
  end
  let low = vecmin(v($tail)*running + 10*(1 - running))
  if low < tail_running_min
    let tail_running_min = low
  end
end

* Once the clock runs, each sampler's q must follow the data: it crosses zero as
* often as the data at the pins does after the first data bit, give or take one.
let din = v(din_p) - v(din_n)
let d0 = v(sd0_p) - v(sd0_n)
let d1 = v(sd1_p) - v(sd1_n)
let last = length(time) - 1
let before = last - 1
let window = running[1,$&last]
let sign = din gt 0
let changes = window*abs(sign[1,$&last] - sign[0,$&before])
let din_crossings = mean(changes)*length(changes)
let sign = d0 gt 0
let changes = window*abs(sign[1,$&last] - sign[0,$&before])
let d0_crossings = mean(changes)*length(changes)
let sign = d1 gt 0
let changes = window*abs(sign[1,$&last] - sign[0,$&before])
let d1_crossings = mean(changes)*length(changes)
echo "zero crossings after the first data bit: data $&din_crossings, D0 $&d0_crossings, D1 $&d1_crossings"
let decided = 0
if (abs(d0_crossings - din_crossings) le 1) & (abs(d1_crossings - din_crossings) le 1)
  let decided = 1
end
if din_crossings < 4
  echo "error: the data did not toggle"
  set failed = 1
end

let t_up_ns = 1e9*t_up
let tail_margin = tail_running_min - 0.3
if vce_max = 0 | lv_max = 0 | tail_running_min > 9
  echo "error: device voltages were not read"
  set failed = 1
end
if $failed = 0
  echo "rails_up_ns = $&t_up_ns"
  echo "hbt_vce_max_v = $&vce_max"
  echo "smallest VCE after the first data bit on the device whose collector is $vce_low_device"
  echo "hbt_vce_running_min_v = $&vce_running_min"
  echo "lv_max_v = $&lv_max"
  echo "tail_running_min_v = $&tail_running_min"
  echo "tail_running_margin_v = $&tail_margin"
  echo "samplers_decide = $&decided"
else
  echo "error: sampler_powerup incomplete"
end
.endc
.end
