* sampler functional transient: 4.977 Gb/s pattern, sine clock, lane load
* Run from a folder holding .spiceinit and header.spice (a copy of one corner header):
*   PDK=ihp-sg13g2 PDK_ROOT=/opt/pdk ngspice -b $ROOT/bench/blocks/sampler_tran.sp

.include header.spice
.include ../../spice/sampler.sp

.param tck=200.94p
.param fck={1/tck}
.param dswing=0.2
.param ckswing=0.2
.options noinit

* rail through the package path, sampler current sensed on its own pin
vsup sup 0 {vdd}
rpkg sup pkg 0.5
lpkg pkg vcc 1n
xcd1 vcc 0 cap_cmim w=70u l=70u
xcd2 vcc 0 cap_cmim w=70u l=70u
xcd3 vcc 0 cap_cmim w=70u l=70u
xcd4 vcc 0 cap_cmim w=70u l=70u
vsense vcc vcc_s 0

* bias: 100 uA into one diode-connected tail unit
iref 0 vbn 100u
xmref vbn vbn 0 0 sg13_lv_nmos w=10u l=1u ng=1

* data: 24 bits of PRBS7, edges 35 ps (10-90 %) half a period before each clock edge
vpat pat 0 pwl(0p 1 78.47p 1 122.47p -1 1083.17p -1 1127.17p 1 1485.05p 1 1529.05p -1
+ 2288.81p -1 2332.81p 1 2489.75p 1 2533.75p -1 2690.69p -1 2734.69p 1 2891.63p 1
+ 2935.63p -1 3494.45p -1 3538.45p 1 4298.21p 1 4342.21p -1)
bdp dsp 0 v = {vdd} - 0.2 + {dswing}/2*v(pat)
bdn dsn 0 v = {vdd} - 0.2 - {dswing}/2*v(pat)
rdp dsp d_p 50
rdn dsn d_n 50

* clock: sine on the level of an emitter follower from an upper-level stage
vckref ckref 0 {vdd-0.2}
xqckref sup ckref ckcm 0 npn13G2 Nx=2
rckref ckcm 0 950
bckp cksp 0 v = v(ckcm) + {ckswing}/2*sin(2*pi*{fck}*time)
bckn cksn 0 v = v(ckcm) - {ckswing}/2*sin(2*pi*{fck}*time)
rckp cksp ck_p 50
rckn cksn ck_n 50

xs d_p d_n ck_p ck_n q_p q_n vcc_s 0 vbn sampler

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
let dswings = vector(2)
let dswings[0] = 0.2
let dswings[1] = 0.1

* first run at 200 mV per side, second at 100 mV per side
let nrun = 0
while nrun < 2
  let dsw = dswings[nrun]
  alterparam dswing = $&dsw
  reset
  tran 0.5p 4.85n 0 1p
  let qd = v(q_p) - v(q_n)
  let ckd = v(ck_p) - v(ck_n)

  * q against the pattern: settled level late in the transparent phase,
  * and the lowest level from 25 ps after the edge until 20 ps before the next
  let errors = 0
  let qsettled = 10
  let qlowest = 10
  let k = 2
  while k < nbits - 1
    let want = 2*bits[k] - 1
    let tsample = (k + 0.4)*period
    meas tran qk find qd at=$&tsample > /dev/null
    if qk*want < 0
      let errors = errors + 1
    end
    if qk*want < qsettled
      let qsettled = qk*want
    end
    let tfrom = (k + 0.125)*period
    let tto = (k + 0.9)*period
    if want > 0
      meas tran qext min qd from=$&tfrom to=$&tto > /dev/null
    else
      meas tran qext max qd from=$&tfrom to=$&tto > /dev/null
    end
    if qext*want < qlowest
      let qlowest = qext*want
    end
    let k = k + 1
  end

  * clock to q at the pins over every q transition
  let tsum = 0
  let tmax = 0
  let ntr = 0
  let k = 2
  while k < nbits - 1
    if bits[k] <> bits[k-1]
      let tfrom = (k - 0.25)*period
      let tto = (k + 0.5)*period
      let tckr = 0
      let tqx = 1
      meas tran tckr when ckd=0 rise=1 from=$&tfrom to=$&tto > /dev/null
      meas tran tqx when qd=0 cross=1 from=$&tckr to=$&tto > /dev/null
      let tcq = tqx - tckr
      let tsum = tsum + tcq
      if tcq > tmax
        let tmax = tcq
      end
      let ntr = ntr + 1
    end
    let k = k + 1
  end

  meas tran isense avg i(vsense) from=1n to=4.8n > /dev/null
  meas tran tail_m min v(xs.tm) from=1n to=4.8n > /dev/null
  meas tran tail_s min v(xs.ts) from=1n to=4.8n > /dev/null

  let bits_checked = nbits - 3
  let clk_to_q_ps = tsum/ntr*1e12
  let clk_to_q_max_ps = tmax*1e12
  let q_swing_mv = qsettled*1000
  let q_min_mv = qlowest*1000
  let supply_ma = isense*1000
  let tail_min_v = tail_m
  if tail_s < tail_m
    let tail_min_v = tail_s
  end
  echo
  if nrun = 0
    echo "bit_errors = $&errors"
    echo "bits_checked = $&bits_checked"
    echo "clk_to_q_ps = $&clk_to_q_ps"
    echo "clk_to_q_max_ps = $&clk_to_q_max_ps"
    echo "q_swing_mv = $&q_swing_mv"
    echo "q_min_mv = $&q_min_mv"
    echo "supply_ma = $&supply_ma"
    echo "tail_min_v = $&tail_min_v"
  else
    echo "small_input_bit_errors = $&errors"
    echo "small_input_clk_to_q_ps = $&clk_to_q_ps"
    echo "small_input_q_min_mv = $&q_min_mv"
  end
  let nrun = nrun + 1
end
.endc
.end
