sampler offset bench: input-referred offset of one sampler with mismatch
* Two bisections find the data level at which the decision flips, one after a
* high bit and one after a low bit, and their mean cancels the hysteresis.
* Levels are read at the pins 30 ps before the clock crossing, where they have
* settled. baltrack/sampler.py grades the record left in the log.

.param tck=200.94p
.param fck={1/tck}
.param ckswing=0.15
.param big=0.1
.param levela=0
.param levelb=0
.param ramp=40p
.option noinit

* The operating point at ss_hot needs gmin stepping from the start.
.option noopiter

* rails through the package path
vvcc vcc_pad 0 {vdd}
rvcc vcc_pad vcc_pkg 0.5
lvcc vcc_pkg vcc 1n
xcdvcc vcc 0 cap_cmim w=100u l=100u
vvdd vdd_pad 0 {vdd_cmos}
rvdd vdd_pad vdd_pkg 0.5
lvdd vdd_pkg vdd 1n
xcdvdd vdd 0 cap_cmim w=100u l=100u

* bias
iref 0 iref dc 100u
xbias iref vbn vcc vdd 0 bias

* clocks through 50 ohm on a follower's level, data clock and half-rate demux clock
vckref ckref 0 {vdd-0.2}
xqckref vcc_pad ckref ckcm 0 npn13G2 Nx=2
xrckref ckcm 0 0 rppd w=2u l=7.5u
bck_p ck_p_src 0 v = v(ckcm) + {ckswing}*sin(2*pi*{fck}*time)
bck_n ck_n_src 0 v = v(ckcm) - {ckswing}*sin(2*pi*{fck}*time)
bck2_p ck2_p_src 0 v = v(ckcm) + {ckswing}*sin(pi*{fck}*time)
bck2_n ck2_n_src 0 v = v(ckcm) - {ckswing}*sin(pi*{fck}*time)
rck_p ck_p_src ck_p 50
rck_n ck_n_src ck_n 50
rck2_p ck2_p_src ck2_p 50
rck2_n ck2_n_src ck2_n 50

* data: the bit sampled at clock rise n changes half a period before it
.func edge(x) {x <= 0 ? 0 : (x >= 1 ? 1 : 0.5 - 0.5*cos(pi*x))}
.func step(t, n) {edge((t - (n - 0.5)*tck)/ramp + 0.5)}
.func pattern(t) {big*step(t, 2) + (levela - big)*step(t, 3) + (-big - levela)*step(t, 4)
+ + (levelb + big)*step(t, 5)}
bd_p d_p_src 0 v = {vdd} - 0.16 + pattern(time)/2
bd_n d_n_src 0 v = {vdd} - 0.16 - pattern(time)/2
rd_p d_p_src din_p 50
rd_n d_n_src din_n 50
xcwd_p din_p 0 cparasitic c=30f
xcwd_n din_n 0 cparasitic c=30f

* sampler with its lane load
xs din_p din_n ck_p ck_n q_p q_n vcc 0 vbn sampler
xcwq_p q_p 0 cparasitic c=20f
xcwq_n q_n 0 cparasitic c=20f
xdm q_p q_n ck2_p ck2_n qa_p qa_n qb_p qb_n vcc 0 vbn demux_1to2

.control
let period = 200.94e-12
let low_a = -0.06
let high_a = 0.06
let low_b = -0.06
let high_b = 0.06
let level_a = 0
let level_b = 0
let pin_a = 0
let pin_b = 0
let decision_a = 0
let decision_b = 0
let ta = 0
let tb = 0
let tqa = 0
let tqb = 0
let step = 0

* steps 0 and 1 check the bracket, then ten halvings
while step < 12
  if step = 0
    let level_a = low_a
    let level_b = low_b
  end
  if step = 1
    let level_a = high_a
    let level_b = high_b
  end
  if step > 1
    let level_a = (low_a + high_a)/2
    let level_b = (low_b + high_b)/2
  end
  alterparam levela = $&level_a
  alterparam levelb = $&level_b
  reset
  tran 1p 1.3n 0 2p
  let ck = v(ck_p) - v(ck_n)
  let dd = v(din_p) - v(din_n)
  let qq = v(q_p) - v(q_n)

  * decisions at rises 3 and 5, read 0.9 period later
  let ta = 2.5*period
  let tb = 3.5*period
  meas tran tca when ck=0 rise=1 from=$&ta to=$&tb
  let ta = 4.5*period
  let tb = 5.5*period
  meas tran tcb when ck=0 rise=1 from=$&ta to=$&tb
  let ta = tca - 30e-12
  let tb = tcb - 30e-12
  meas tran pa find dd at=$&ta
  meas tran pb find dd at=$&tb
  let tqa = tca + 0.9*period
  let tqb = tcb + 0.9*period
  meas tran qa find qq at=$&tqa
  meas tran qb find qq at=$&tqb
  let decision_a = 0
  let decision_b = 0
  if qa > 0
    let decision_a = 1
  end
  if qb > 0
    let decision_b = 1
  end
  echo "sampler_offset step $&step $&pa $&qa $&pb $&qb"

  if step > 1
    if decision_a = 1
      let high_a = level_a
    else
      let low_a = level_a
    end
    if decision_b = 1
      let high_b = level_b
    else
      let low_b = level_b
    end
  end
  let step = step + 1
end
echo "sampler_offset done"
.endc
.end
