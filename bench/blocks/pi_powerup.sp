interpolator power-up: npn13G2 VCE from rails-up with the lane's clocks, load and bias line
* Run from a folder holding the kit's .spiceinit and a corner header copied to header.spice:
*   PDK=ihp-sg13g2 ngspice -b <repository>/bench/blocks/pi_powerup.sp
* The rails rise as the lane's do, a raised cosine over 4 ns through 0.5 ohm and
* 1 nH, and the clocks sit at their full common mode from t = 0 (tran uic).

.include header.spice
.include ../../spice/bias.sp
.include ../../spice/phase_interpolator.sp

.param fck=4.9765e9

* rails through the package, on-die decoupling
vsup_vcc vcc_pkg 0 pwl(0n {vdd*0.00000} 0.25n {vdd*0.00961} 0.5n {vdd*0.03806} 0.75n {vdd*0.08427} 1n {vdd*0.14645} 1.25n {vdd*0.22221} 1.5n {vdd*0.30866} 1.75n {vdd*0.40245} 2n {vdd*0.50000} 2.25n {vdd*0.59755} 2.5n {vdd*0.69134} 2.75n {vdd*0.77779} 3n {vdd*0.85355} 3.25n {vdd*0.91573} 3.5n {vdd*0.96194} 3.75n {vdd*0.99039} 4n {vdd*1.00000})
rpkg_vcc vcc_pkg vcc_l 0.5
lpkg_vcc vcc_l vcc 1n
xdc_vcc vcc 0 cap_cmim w=100u l=100u m=10
vsup_vdd vdd_pkg 0 pwl(0n {vdd_cmos*0.00000} 0.25n {vdd_cmos*0.00961} 0.5n {vdd_cmos*0.03806} 0.75n {vdd_cmos*0.08427} 1n {vdd_cmos*0.14645} 1.25n {vdd_cmos*0.22221} 1.5n {vdd_cmos*0.30866} 1.75n {vdd_cmos*0.40245} 2n {vdd_cmos*0.50000} 2.25n {vdd_cmos*0.59755} 2.5n {vdd_cmos*0.69134} 2.75n {vdd_cmos*0.77779} 3n {vdd_cmos*0.85355} 3.25n {vdd_cmos*0.91573} 3.5n {vdd_cmos*0.96194} 3.75n {vdd_cmos*0.99039} 4n {vdd_cmos*1.00000})
rpkg_vdd vdd_pkg vdd_l 0.5
lpkg_vdd vdd_l vdd 1n
xdc_vdd vdd 0 cap_cmim w=100u l=100u m=4

* tail bias from the 100 uA reference
iref 0 iref dc 100u
rref iref 0 1meg
xbias iref vbn vcc vdd 0 bias

* The rest of the lane's 1056 tail units and the MIM that brings the line to
* 110 pF. Their drains rise with the rails to 0.55 V.
vlane lane_drain 0 pwl(0n 0.00000 0.25n 0.00528 0.5n 0.02093 0.75n 0.04635 1n 0.08055 1.25n 0.12222 1.5n 0.16976 1.75n 0.22135 2n 0.27500 2.25n 0.32865 2.5n 0.38024 2.75n 0.42778 3n 0.46945 3.25n 0.50365 3.5n 0.52907 3.75n 0.54472 4n 0.55000)
xlane lane_drain vbn 0 0 sg13_lv_nmos w=10u l=1u ng=1 m=810
xclane vbn 0 cap_cmim w=100u l=153u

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
+ clk_p clk_n vcc vdd 0 vbn phase_interpolator

* Lane load, as in the interpolator bench: two samplers' and a divider's clock
* pairs, each under one upper device a side, and 200 um of wire.
.subckt clock_input ck_a ck_b vcc gnd vbn na=2 nb=4 units=40
xq_a col_a ck_a tail gnd npn13G2 Nx={na}
xq_b col_b ck_b tail gnd npn13G2 Nx={nb}
xtail tail vbn gnd gnd sg13_lv_nmos w=10u l=1u ng=1 m={units}
xq_upper_a vcc upper col_a gnd npn13G2 Nx={na}
xq_upper_b vcc upper col_b gnd npn13G2 Nx={nb}
vupper vcc upper 0.15
.ends clock_input
xsd0_master clk_n clk_p vcc 0 vbn clock_input
xsd0_slave clk_p clk_n vcc 0 vbn clock_input
xsd1_master clk_p clk_n vcc 0 vbn clock_input
xsd1_slave clk_n clk_p vcc 0 vbn clock_input
xdiv1_master clk_p clk_n vcc 0 vbn clock_input na=1 nb=3 units=6
xdiv1_slave clk_n clk_p vcc 0 vbn clock_input na=1 nb=3 units=6
xcw_clk_p clk_p 0 cparasitic c=40f
xcw_clk_n clk_n 0 cparasitic c=40f

.option interp klu
.control
set num_threads=1
tran 5p 10n uic

set failed = 0

* rails-up: both rails at 90%
let last = length(time) - 1
let vcc_up = 0.9*v(vcc_pkg)[last]
let vdd_up = 0.9*v(vdd_pkg)[last]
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

* every npn13G2 of the interpolator
let worst = -10
let worst_running = -10
let pair_worst = -10
set worst_device = none
let vce = v(xpi.bias_base) - v(xpi.bias_emitter)
let late = vecmax(vce*up - 10*(1 - up))
let settled = vecmax(vce*running - 10*(1 - running))
if late > worst
  let worst = late
  set worst_device = xq_bias
end
if settled > worst_running
  let worst_running = settled
end

let vce = v(xpi.core_n) - v(xpi.emitter_i_plus)
let late = vecmax(vce*up - 10*(1 - up))
let settled = vecmax(vce*running - 10*(1 - running))
if late > worst
  let worst = late
  set worst_device = xq_i_plus_a1-a5
end
if late > pair_worst
  let pair_worst = late
end
if settled > worst_running
  let worst_running = settled
end

let vce = v(xpi.core_p) - v(xpi.emitter_i_plus)
let late = vecmax(vce*up - 10*(1 - up))
let settled = vecmax(vce*running - 10*(1 - running))
if late > worst
  let worst = late
  set worst_device = xq_i_plus_b1-b5
end
if late > pair_worst
  let pair_worst = late
end
if settled > worst_running
  let worst_running = settled
end

let vce = v(xpi.core_p) - v(xpi.emitter_i_minus)
let late = vecmax(vce*up - 10*(1 - up))
let settled = vecmax(vce*running - 10*(1 - running))
if late > worst
  let worst = late
  set worst_device = xq_i_minus_a1-a5
end
if late > pair_worst
  let pair_worst = late
end
if settled > worst_running
  let worst_running = settled
end

let vce = v(xpi.core_n) - v(xpi.emitter_i_minus)
let late = vecmax(vce*up - 10*(1 - up))
let settled = vecmax(vce*running - 10*(1 - running))
if late > worst
  let worst = late
  set worst_device = xq_i_minus_b1-b5
end
if late > pair_worst
  let pair_worst = late
end
if settled > worst_running
  let worst_running = settled
end

let vce = v(xpi.core_n) - v(xpi.emitter_q_plus)
let late = vecmax(vce*up - 10*(1 - up))
let settled = vecmax(vce*running - 10*(1 - running))
if late > worst
  let worst = late
  set worst_device = xq_q_plus_a1-a5
end
if late > pair_worst
  let pair_worst = late
end
if settled > worst_running
  let worst_running = settled
end

let vce = v(xpi.core_p) - v(xpi.emitter_q_plus)
let late = vecmax(vce*up - 10*(1 - up))
let settled = vecmax(vce*running - 10*(1 - running))
if late > worst
  let worst = late
  set worst_device = xq_q_plus_b1-b5
end
if late > pair_worst
  let pair_worst = late
end
if settled > worst_running
  let worst_running = settled
end

let vce = v(xpi.core_p) - v(xpi.emitter_q_minus)
let late = vecmax(vce*up - 10*(1 - up))
let settled = vecmax(vce*running - 10*(1 - running))
if late > worst
  let worst = late
  set worst_device = xq_q_minus_a1-a5
end
if late > pair_worst
  let pair_worst = late
end
if settled > worst_running
  let worst_running = settled
end

let vce = v(xpi.core_n) - v(xpi.emitter_q_minus)
let late = vecmax(vce*up - 10*(1 - up))
let settled = vecmax(vce*running - 10*(1 - running))
if late > worst
  let worst = late
  set worst_device = xq_q_minus_b1-b5
end
if late > pair_worst
  let pair_worst = late
end
if settled > worst_running
  let worst_running = settled
end

let vce = v(xpi.stage1_n) - v(xpi.stage1_emitter)
let late = vecmax(vce*up - 10*(1 - up))
let settled = vecmax(vce*running - 10*(1 - running))
if late > worst
  let worst = late
  set worst_device = xq_stage1_a1-a8
end
if settled > worst_running
  let worst_running = settled
end

let vce = v(xpi.stage1_p) - v(xpi.stage1_emitter)
let late = vecmax(vce*up - 10*(1 - up))
let settled = vecmax(vce*running - 10*(1 - running))
if late > worst
  let worst = late
  set worst_device = xq_stage1_b1-b8
end
if settled > worst_running
  let worst_running = settled
end

let vce = v(xpi.stage2_n) - v(xpi.stage2_emitter)
let late = vecmax(vce*up - 10*(1 - up))
let settled = vecmax(vce*running - 10*(1 - running))
if late > worst
  let worst = late
  set worst_device = xq_stage2_a1-a2
end
if settled > worst_running
  let worst_running = settled
end

let vce = v(xpi.stage2_p) - v(xpi.stage2_emitter)
let late = vecmax(vce*up - 10*(1 - up))
let settled = vecmax(vce*running - 10*(1 - running))
if late > worst
  let worst = late
  set worst_device = xq_stage2_b1-b2
end
if settled > worst_running
  let worst_running = settled
end

let vce = v(vcc) - v(clk_p)
let late = vecmax(vce*up - 10*(1 - up))
let settled = vecmax(vce*running - 10*(1 - running))
if late > worst
  let worst = late
  set worst_device = xq_follow_p1-p2
end
if settled > worst_running
  let worst_running = settled
end

let vce = v(vcc) - v(clk_n)
let late = vecmax(vce*up - 10*(1 - up))
let settled = vecmax(vce*running - 10*(1 - running))
if late > worst
  let worst = late
  set worst_device = xq_follow_n1-n2
end
if settled > worst_running
  let worst_running = settled
end

let t_up_ns = t_up*1e9
let pair_bias_v = v(xpi.bias_base)[last]
if $failed = 0
  echo "rails_up_ns = $&t_up_ns"
  echo "largest VCE at $worst_device"
  echo "hbt_vce_max_v = $&worst"
  echo "hbt_vce_running_v = $&worst_running"
  echo "pair_vce_max_v = $&pair_worst"
  echo "bias_base_end_v = $&pair_bias_v"
else
  echo "error: pi_powerup incomplete"
end
set filetype=binary
write pi_powerup.raw v(vcc) v(vdd) v(vbn) v(xpi.bias_base) v(xpi.base_i_p) v(xpi.base_q_n) v(xpi.emitter_i_plus) v(xpi.emitter_q_plus) v(xpi.emitter_i_minus) v(xpi.core_n) v(xpi.core_p) v(xpi.core_load) v(xpi.sum_i) v(ck_i_p)
.endc
.end
