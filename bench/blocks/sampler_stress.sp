* sampler headroom and device stress over the interface level ranges
* Run from a folder holding .spiceinit and header.spice (a copy of one corner header):
*   PDK=ihp-sg13g2 PDK_ROOT=/opt/pdk ngspice -b $ROOT/bench/blocks/sampler_stress.sp
*
* Case 0 is the nominal interface (data and clock upper level 0.2 V below vcc, 200 mV
* per side). Case 1 lowers the clock to the bottom of its range under data at the top
* of its range. Case 2 lifts the clock to the top of its range with 300 mV per side
* under data at the bottom of its range with 300 mV per side.

.include header.spice
.include ../../spice/sampler.sp

.param tck=200.94p
.param fck={1/tck}
.param dcm=0.2
.param dswing=0.2
.param ckup=0.2
.param ckswing=0.2
.options noinit

* Rail through the package path (0.5 ohm, 1 nH) with the lane's decoupling. A DC
* sink on the die side of the package resistor carries the rest of the lane's
* current (130, 150 and 168 mA at 2.375, 2.5 and 2.625 V), so the block sees the
* lane's own IR drop.
.param lane_vcc_ma = {vdd < 2.45 ? 130 : (vdd < 2.55 ? 150 : 168)}
vsup sup 0 {vdd}
rpkg sup pkg 0.5
lpkg pkg vcc 1n
ilane pkg 0 {(lane_vcc_ma - 8.4)*1m}
xdecoupling vcc 0 cap_cmim w=100u l=100u m=10

* bias: 100 uA into one diode-connected tail unit
iref 0 vbn 100u
xmref vbn vbn 0 0 sg13_lv_nmos w=10u l=1u ng=1

* data: 24 bits of PRBS7, edges 35 ps (10-90 %) half a period before each clock edge,
* levels from the die-side rail as a limiter's collectors give them
vpat pat 0 pwl(0p 1 78.47p 1 122.47p -1 1083.17p -1 1127.17p 1 1485.05p 1 1529.05p -1
+ 2288.81p -1 2332.81p 1 2489.75p 1 2533.75p -1 2690.69p -1 2734.69p 1 2891.63p 1
+ 2935.63p -1 3494.45p -1 3538.45p 1 4298.21p 1 4342.21p -1)
bdp dsp 0 v = v(vcc) - {dcm} + {dswing}/2*v(pat)
bdn dsn 0 v = v(vcc) - {dcm} - {dswing}/2*v(pat)
rdp dsp d_p 50
rdn dsn d_n 50

* clock: sine on the level of an emitter follower from an upper-level stage
bckref ckref 0 v = v(vcc) - {ckup}
xqckref vcc ckref ckcm 0 npn13G2 Nx=2
rckref ckcm 0 950
bckp cksp 0 v = v(ckcm) + {ckswing}/2*sin(2*pi*{fck}*time)
bckn cksn 0 v = v(ckcm) - {ckswing}/2*sin(2*pi*{fck}*time)
rckp cksp ck_p 50
rckn cksn ck_n 50

xs d_p d_n ck_p ck_n q_p q_n vcc 0 vbn sampler

* The master starts low (m_p under m_n). The guess names the master's own nodes,
* since q_p and q_n are this deck's nets.
.nodeset v(xs.m_p)=1.9 v(xs.m_n)=2.2

* load: demux_1to2 data pair and 20 fF of wire per side
xcwp q_p 0 cparasitic c=20f
xcwn q_n 0 cparasitic c=20f
xqlp lcn q_p le 0 npn13G2 Nx=2
xqln lcp q_n le 0 npn13G2 Nx=2
rlp vcc lcp 100
rln vcc lcn 100
xmlt le vbn 0 0 sg13_lv_nmos w=10u l=1u ng=1 m=20

.control
compose bits values 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0
let nbits = length(bits)
let period = 200.94e-12
compose dcms values 0.2 0.1 0.3
compose dswings values 0.2 0.2 0.3
compose ckups values 0.2 0.3 0.1
compose ckswings values 0.2 0.2 0.3

let tail_vds_min_v = 10
let hbt_vce_max_v = 0
let hbt_vce_min_v = 10
let lv_vgs_max_v = 0
let lv_vgd_max_v = 0
let lv_vds_max_v = 0
let total_errors = 0
let cases_done = 0
let points = 0
let ncase = 0
while ncase < 3
  let a = dcms[ncase]
  let b = dswings[ncase]
  let c = ckups[ncase]
  let e = ckswings[ncase]
  alterparam dcm = $&a
  alterparam dswing = $&b
  alterparam ckup = $&c
  alterparam ckswing = $&e
  reset
  let points = 0
  tran 0.5p 4.85n 0 1p
  * A run that stops leaves an empty plot, so the case is not counted.
  let points = length(v(xs.tm))

  if points > 100
    * decisions against the pattern, late in the transparent phase and late in the
    * hold phase, where a race from the master would show
    let qd = v(q_p) - v(q_n)
    let errors = 0
    let k = 2
    while k < nbits - 1
      let tsample = (k + 0.4)*period
      meas tran qk find qd at=$&tsample > /dev/null
      let thold = (k + 0.85)*period
      meas tran qkh find qd at=$&thold > /dev/null
      if (qk*(2*bits[k] - 1) < 0) | (qkh*(2*bits[k] - 1) < 0)
        let errors = errors + 1
      end
      let k = k + 1
    end
    let total_errors = total_errors + errors

    * tails, after the first clock periods
    let settled = time ge 0.5n
    let tail_min = vecmin(v(xs.tm)*settled + 10*(1 - settled))
    let low = vecmin(v(xs.ts)*settled + 10*(1 - settled))
    if low < tail_min
      let tail_min = low
    end
    let tail_max = vecmax(v(xs.tm)*settled)
    let high = vecmax(v(xs.ts)*settled)
    if high > tail_max
      let tail_max = high
    end

    * collector-emitter voltage of every HBT: master data, hold and clock units,
    * then the slave's (groups 0 to 11 in this order)
    let vce = vector(12)
    let vce[0] = vecmax(v(xs.m_n) - v(xs.dm))
    let vce[1] = vecmax(v(xs.m_p) - v(xs.dm))
    let vce[2] = vecmax(v(xs.m_n) - v(xs.hm))
    let vce[3] = vecmax(v(xs.m_p) - v(xs.hm))
    let vce[4] = vecmax(v(xs.dm) - v(xs.tm))
    let vce[5] = vecmax(v(xs.hm) - v(xs.tm))
    let vce[6] = vecmax(v(q_n) - v(xs.ds))
    let vce[7] = vecmax(v(q_p) - v(xs.ds))
    let vce[8] = vecmax(v(q_n) - v(xs.hs))
    let vce[9] = vecmax(v(q_p) - v(xs.hs))
    let vce[10] = vecmax(v(xs.ds) - v(xs.ts))
    let vce[11] = vecmax(v(xs.hs) - v(xs.ts))
    let vce_case = vecmax(vce)
    let vce[0] = vecmin(v(xs.m_n) - v(xs.dm))
    let vce[1] = vecmin(v(xs.m_p) - v(xs.dm))
    let vce[2] = vecmin(v(xs.m_n) - v(xs.hm))
    let vce[3] = vecmin(v(xs.m_p) - v(xs.hm))
    let vce[4] = vecmin(v(xs.dm) - v(xs.tm))
    let vce[5] = vecmin(v(xs.hm) - v(xs.tm))
    let vce[6] = vecmin(v(q_n) - v(xs.ds))
    let vce[7] = vecmin(v(q_p) - v(xs.ds))
    let vce[8] = vecmin(v(q_n) - v(xs.hs))
    let vce[9] = vecmin(v(q_p) - v(xs.hs))
    let vce[10] = vecmin(v(xs.ds) - v(xs.ts))
    let vce[11] = vecmin(v(xs.hs) - v(xs.ts))
    let vce_low = vecmin(vce)
    let clock_low = min(min(vce[4], vce[5]), min(vce[10], vce[11]))
    let lowest = 0
    let k = 1
    while k < 12
      if vce[k] < vce[lowest]
        let lowest = k
      end
      let k = k + 1
    end

    * tail devices: gate at vbn, source at gnd
    let vgs_case = vecmax(abs(v(vbn)))
    let vgd = vector(2)
    let vgd[0] = vecmax(abs(v(vbn) - v(xs.tm)))
    let vgd[1] = vecmax(abs(v(vbn) - v(xs.ts)))
    let vgd_case = vecmax(vgd)

    echo "case $&ncase: errors $&errors, tail $&tail_min to $&tail_max V, hbt vce $&vce_low (group $&lowest, clock pairs $&clock_low) to $&vce_case V, lv vgs $&vgs_case vgd $&vgd_case V"
    if tail_min < tail_vds_min_v
      let tail_vds_min_v = tail_min
    end
    if vce_case > hbt_vce_max_v
      let hbt_vce_max_v = vce_case
    end
    if vce_low < hbt_vce_min_v
      let hbt_vce_min_v = vce_low
    end
    if vgs_case > lv_vgs_max_v
      let lv_vgs_max_v = vgs_case
    end
    if vgd_case > lv_vgd_max_v
      let lv_vgd_max_v = vgd_case
    end
    if tail_max > lv_vds_max_v
      let lv_vds_max_v = tail_max
    end
    let cases_done = cases_done + 1
  else
    echo "error: case $&ncase stopped before its figures"
  end
  let ncase = ncase + 1
end

echo
if cases_done = 3
  let tail_margin_v = tail_vds_min_v - 0.3
  echo "bit_errors = $&total_errors"
  echo "tail_vds_min_v = $&tail_vds_min_v"
  echo "tail_margin_v = $&tail_margin_v"
  echo "hbt_vce_max_v = $&hbt_vce_max_v"
  echo "hbt_vce_min_v = $&hbt_vce_min_v"
  echo "lv_vgs_max_v = $&lv_vgs_max_v"
  echo "lv_vgd_max_v = $&lv_vgd_max_v"
  echo "lv_vds_max_v = $&lv_vds_max_v"
else
  echo "error: sampler_stress incomplete, $&cases_done of 3 cases ran"
end
.endc
.end
