sampler bench: setup-plus-hold window and sensitivity, clocked by the interpolator under lane load
* Each frame of two clock periods first puts q low and then tests one edge.
* A test counts only if q was low at the test edge, so a first edge that did
* not resolve fails its frame. The deck only steers the sweeps, and
* baltrack/sampler.py grades the record that it leaves in the log.

.param tck=200.94p
.param fck={1/tck}
.param ui={tck/2}
.param ckswing=0.1
.param dswing=0.175
.param ramp=40p
.param nwarm=3
.param nref=1
.param ntest=5
.param tphase=0
.param setup0=-56p
.param setupstep=15p
.param hold0=-20p
.param holdstep=15p
.param level0=1.5m
.param levelratio=3
.param lead=5p
.option noinit
* KLU: the default solver's figures to five digits for 15% less CPU (tt and ss_hot)
.option klu

* The operating point at ss_hot needs gmin stepping from the start.
.option noopiter

* rails through the package path
vvcc vcc_pad 0 {vdd}
rvcc vcc_pad vcc_pkg 0.5
lvcc vcc_pkg vcc 1n
xcdvcc vcc 0 cap_cmim w=100u l=100u m=2
vvdd vdd_pad 0 {vdd_cmos}
rvdd vdd_pad vdd_pkg 0.5
lvdd vdd_pkg vdd 1n
xcdvdd vdd 0 cap_cmim w=100u l=100u

* bias
iref 0 iref dc 100u
xbias iref vbn vcc vdd 0 bias

* quadrature clocks through 50 ohm; ck_q lags by a quarter period and starts
* at its mean, so the coupling capacitors start settled
vck_i_p ck_i_p_src 0 sin({vdd-0.2} {ckswing} {fck} 0 0 0)
vck_i_n ck_i_n_src 0 sin({vdd-0.2} {-ckswing} {fck} 0 0 0)
vck_q_p ck_q_p_src 0 sin({vdd-0.2} {ckswing} {fck} {tck/4} 0 0)
vck_q_n ck_q_n_src 0 sin({vdd-0.2} {-ckswing} {fck} {tck/4} 0 0)
rck_i_p ck_i_p_src ck_i_p 50
rck_i_n ck_i_n_src ck_i_n 50
rck_q_p ck_q_p_src ck_q_p 50
rck_q_n ck_q_n_src ck_q_n 50

* code 0: both signs low, every cell on the I side
vctl_low ctl_src 0 0
rctl ctl_src ctl 1k

* Test frames. Frame numbers are compared with half-integer bounds, because
* ngspice can take an integer parameter sum as slightly larger than itself.
.func frame(t) {floor((t - tphase - (nwarm - 0.25)*tck)/(2*tck))}
.func local(t) {t - tphase - (nwarm - 0.25)*tck - 2*tck*frame(t) - 0.25*tck}
.func risetime(j) {j < nref - 0.5 ? tck - ui : j < nref + ntest - 0.5 ? tck + setup0 + (j - nref)*setupstep
+ : j < nref + 2*ntest - 0.5 ? tck/2 : tck - lead - ui/2}
.func falltime(j) {j < nref - 0.5 ? 1.5*tck : j < nref + ntest - 0.5 ? 1.5*tck
+ : j < nref + 2*ntest - 0.5 ? tck + hold0 + (j - nref - ntest)*holdstep : tck - lead + ui/2}
.func level(j) {j < nref + 2*ntest - 0.5 ? dswing : level0*exp((j - nref - 2*ntest)*ln(levelratio))}
.func edge(x) {x <= 0 ? 0 : (x >= 1 ? 1 : 0.5 - 0.5*cos(pi*x))}
.func pattern(t) {level(frame(t))*(2*(edge((local(t) - risetime(frame(t)))/ramp + 0.5)
+ - edge((local(t) - falltime(frame(t)))/ramp + 0.5)) - 1)}

* data, 50 ohm per side and 30 fF of wire to the samplers
bd_p d_p_src 0 v = {vdd} - 0.16 + pattern(time)
bd_n d_n_src 0 v = {vdd} - 0.16 - pattern(time)
rd_p d_p_src din_p 50
rd_n d_n_src din_n 50
xcwd_p din_p 0 cparasitic c=30f
xcwd_n din_n 0 cparasitic c=30f

* Both interpolators with the samplers and dividers they clock in the lane.
* Sampler D0 is the one tested.
.include spice/clock_pair.sp
xclk ck_i_p ck_i_n ck_q_p ck_q_n ctl ctl
+ ctl ctl ctl ctl ctl ctl ctl ctl ctl ctl ctl ctl ctl ctl ctl ctl
+ ctl ctl ctl ctl ctl ctl ctl ctl ctl ctl ctl ctl ctl ctl ctl ctl
+ din_p din_n q0_p q0_n q1_p q1_n qe0_p qe0_n qe1_p qe1_n c2i_p c2i_n c2q_p c2q_n
+ vcc vdd 0 vbn clock_pair

* data samplers into a demux_1to2 each, as in the lane
xdm0 q0_p q0_n c2q_p c2q_n d0a_p d0a_n d0b_p d0b_n vcc 0 vbn demux_1to2
xdm1 q1_p q1_n c2i_p c2i_n d1a_p d1a_n d1b_p d1b_n vcc 0 vbn demux_1to2

.control
* Every vector that lives across runs is made before the first analysis, in
* the const plot, because a later let would leave it in one run's plot.
let period = 200.94e-12
let pushout = 5e-12
let nwarm = 3
let nref = 1
let ntest = 5
let nframes = nref + 3*ntest
let tphase = 0
let setup0 = -56e-12
let setupstep = 15e-12
let hold0 = -20e-12
let holdstep = 15e-12
let level0 = 0.0015
let levelratio = 3
let lead = 5e-12
let slew = 0
let stop = 0
let run = 0
let j = 0
let k = 0
let texp = 0
let ta = 0
let tb = 0
let tlate = 0
let tend = 0
let tdead = 0
let tcq = 0
let qref_late = 0
let qref_end = 0
let pass = 0
let nominal = 0
let offset = 0
let setup_pass_at = 0
let setup_fail_at = 0
let hold_pass_at = 0
let hold_fail_at = 0
let level_pass_at = 0
let level_fail_at = 0

* run 0: clock phase at the sampler pins
tran 2p 0.8n 0 2p
let ck = v(xclk.clkd_p) - v(xclk.clkd_n)
meas tran tc0 when ck=0 rise=1 from=0.3n to=0.8n
let tphase = tc0 - floor(tc0/period)*period
echo "sampler_window phase $&tphase"
alterparam tphase = $&tphase
let stop = tphase + (nwarm + 2*nframes + 0.5)*period

let run = 1
while run <= 3
  alterparam setup0 = $&setup0
  alterparam setupstep = $&setupstep
  alterparam hold0 = $&hold0
  alterparam holdstep = $&holdstep
  alterparam level0 = $&level0
  alterparam levelratio = $&levelratio
  alterparam lead = $&lead
  reset
  * A 3 ps step cap gave the 2 ps cap's figures within two steps of the sweeps
  * at all four corners, for about a fifth less CPU.
  tran 1p $&stop 0 3p
  let ck = v(xclk.clkd_p) - v(xclk.clkd_n)
  let dd = v(din_p) - v(din_n)
  let qq = v(q0_p) - v(q0_n)

  * reference frames
  let tcq = 0
  let qref_late = 0
  let qref_end = 0
  let slew = 0
  let j = 0
  while j < nref
    let texp = tphase + (nwarm + 2*j + 1)*period
    let ta = texp - 40e-12
    let tb = texp + 40e-12
    meas tran tc when ck=0 rise=1 from=$&ta to=$&tb
    let tb = tc + 0.4*period
    meas tran tq when qq=0 rise=1 from=$&tc to=$&tb
    let tlate = tc + 0.45*period
    let tend = tc + 0.9*period
    meas tran ql find qq at=$&tlate
    meas tran qe find qq at=$&tend
    let ta = tc - 2e-12
    let tb = tc + 2e-12
    meas tran cka find ck at=$&ta
    meas tran ckb find ck at=$&tb
    let tcq = tcq + (tq - tc)/nref
    let qref_late = qref_late + ql/nref
    let qref_end = qref_end + qe/nref
    let slew = slew + (ckb - cka)/4e-12/nref
    let j = j + 1
  end
  echo "sampler_window reference $&run $&tcq $&qref_late $&qref_end $&slew"

  * test frames; the pass flags only steer the next run
  let setup_pass_at = -1
  let setup_fail_at = 1
  let hold_pass_at = 1
  let hold_fail_at = -1
  let level_pass_at = 1e3
  let level_fail_at = 0
  let j = nref
  while j < nframes
    let texp = tphase + (nwarm + 2*j + 1)*period
    let ta = texp - 40e-12
    let tb = texp + 40e-12
    meas tran tc when ck=0 rise=1 from=$&ta to=$&tb
    let tdead = tc + tcq + pushout
    let tlate = tc + 0.45*period
    let tend = tc + 0.9*period
    meas tran qb find qq at=$&tc
    meas tran qd find qq at=$&tdead
    meas tran ql find qq at=$&tlate
    meas tran qe find qq at=$&tend
    let pass = 0
    if (qb < -0.5*qref_end) & (qd > 0) & (ql > 0.5*qref_late) & (qe > 0.5*qref_end)
      let pass = 1
    end
    let k = j - nref
    if j < nref + ntest
      let nominal = setup0 + k*setupstep
      let ta = tc - 110e-12
      let tb = tc + 60e-12
      meas tran td when dd=0 rise=1 from=$&ta to=$&tb
      let offset = td - tc
      echo "sampler_window setup $&run $&offset $&qb $&qd $&ql $&qe"
      if (pass = 1) & (setup_fail_at > 0.5)
        let setup_pass_at = nominal
      end
      if (pass = 0) & (setup_fail_at > 0.5)
        let setup_fail_at = nominal
      end
    else
      if j < nref + 2*ntest
        let k = k - ntest
        let nominal = hold0 + k*holdstep
        let ta = tc - 80e-12
        let tb = tc + 100e-12
        meas tran td when dd=0 fall=1 from=$&ta to=$&tb
        let offset = td - tc
        echo "sampler_window hold $&run $&offset $&qb $&qd $&ql $&qe"
        if pass = 0
          let hold_fail_at = nominal
          let hold_pass_at = 1
        end
        if (pass = 1) & (hold_pass_at > 0.5)
          let hold_pass_at = nominal
        end
      else
        let k = k - 2*ntest
        * The sources' differential step is recorded, not the pins at the edge,
        * whose kickback read below zero on a clean frame at ss_cold.
        let nominal = level0*levelratio^k
        let dl = 2*nominal
        echo "sampler_window level $&run $&dl $&qb $&qd $&ql $&qe"
        if pass = 0
          let level_fail_at = nominal
          let level_pass_at = 1e3
        end
        if (pass = 1) & (level_pass_at > 1)
          let level_pass_at = nominal
        end
      end
    end
    let j = j + 1
  end

  * Narrow each sweep to lie between its last pass and first fail. A sweep
  * that holds no pass or no fail is widened by one step, and the record
  * then shows the missing bracket.
  if setup_pass_at < -0.5
    let setup_pass_at = setup0 - setupstep
  end
  if setup_fail_at > 0.5
    let setup_fail_at = setup0 + ntest*setupstep
  end
  if hold_fail_at < -0.5
    let hold_fail_at = hold0 - holdstep
  end
  if hold_pass_at > 0.5
    let hold_pass_at = hold0 + ntest*holdstep
  end
  if level_fail_at = 0
    let level_fail_at = level0/levelratio
  end
  if level_pass_at > 1
    let level_pass_at = level0*levelratio^ntest
  end
  let setupstep = (setup_fail_at - setup_pass_at)/(ntest + 1)
  let setup0 = setup_pass_at + setupstep
  let holdstep = (hold_pass_at - hold_fail_at)/(ntest + 1)
  let hold0 = hold_fail_at + holdstep
  if run = 1
    let lead = -(setup_pass_at + hold_pass_at)/2
  end
  let levelratio = (level_pass_at/level_fail_at)^(1/(ntest + 1))
  let level0 = level_fail_at*levelratio
  let run = run + 1
end
echo "sampler_window done"
.endc
.end
