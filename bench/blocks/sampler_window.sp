* sampler setup-plus-hold window
* Run from a folder holding .spiceinit and header.spice (a copy of one corner header):
*   PDK=ihp-sg13g2 PDK_ROOT=/opt/pdk ngspice -b $ROOT/bench/blocks/sampler_window.sp
*
* Three samplers share one sine clock. The reference sees its data change half a
* period ahead of the test edge and sets the nominal clock-to-q delay. The setup
* sampler sees its only data edge at offset tau_setup from the test edge, and the
* hold sampler sees data that changed half a period ahead change back at tau_hold.
* A capture is clean when q crosses zero no later than 5 ps after the nominal delay
* and keeps at least half the reference swing through the hold phase. Both offsets
* are found by bisection and read back as the data crossing at the sampler pins less
* the clock crossing at the reference sampler's pins.

.include header.spice
.include ../../spice/sampler.sp

.param tck=200.94p
.param fck={1/tck}
.param dswing=0.2
.param ckswing=0.2
.param ramp=44p
.param tau_setup=0
.param tau_hold=0
.options noinit

* rail through the package path
vsup sup 0 {vdd}
rpkg sup pkg 0.5
lpkg pkg vcc 1n
xcd1 vcc 0 cap_cmim w=70u l=70u
xcd2 vcc 0 cap_cmim w=70u l=70u
xcd3 vcc 0 cap_cmim w=70u l=70u
xcd4 vcc 0 cap_cmim w=70u l=70u

* bias: 100 uA into one diode-connected tail unit
iref 0 vbn 100u
xmref vbn vbn 0 0 sg13_lv_nmos w=10u l=1u ng=1

* clock: sine on the level of an emitter follower from an upper-level stage
vckref ckref 0 {vdd-0.2}
xqckref sup ckref ckcm 0 npn13G2 Nx=2
rckref ckcm 0 950
bckp cksp 0 v = v(ckcm) + {ckswing}/2*sin(2*pi*{fck}*time)
bckn cksn 0 v = v(ckcm) - {ckswing}/2*sin(2*pi*{fck}*time)

* one sampler with its sources and lane load
.subckt cell pattern cksp cksn vcc vbn
bdp dsp 0 v = {vdd} - 0.2 + {dswing}/2*v(pattern)
bdn dsn 0 v = {vdd} - 0.2 - {dswing}/2*v(pattern)
rdp dsp d_p 50
rdn dsn d_n 50
rckp cksp ck_p 50
rckn cksn ck_n 50
xs d_p d_n ck_p ck_n q_p q_n vcc 0 vbn sampler
xcwp q_p 0 cparasitic c=20f
xcwn q_n 0 cparasitic c=20f
xqlp lcn q_p le 0 npn13G2 Nx=2
xqln lcp q_n le 0 npn13G2 Nx=2
rlp vcc lcp 100
rln vcc lcn 100
xmlt le vbn 0 0 sg13_lv_nmos w=10u l=1u ng=1 m=20
.ends

* test edge is the clock rising edge at 3 tck
vpref pref 0 pwl(0 -1 {2.5*tck-ramp/2} -1 {2.5*tck+ramp/2} 1)
vpsetup psetup 0 pwl(0 -1 {3*tck+tau_setup-ramp/2} -1 {3*tck+tau_setup+ramp/2} 1)
vphold phold 0 pwl(0 -1 {2.5*tck-ramp/2} -1 {2.5*tck+ramp/2} 1
+ {3*tck+tau_hold-ramp/2} 1 {3*tck+tau_hold+ramp/2} -1)
xref pref cksp cksn vcc vbn cell
xsetup psetup cksp cksn vcc vbn cell
xhold phold cksp cksn vcc vbn cell

* No starting guess: with the clock coupled through capacitors every master settles low,
* as its data does, at all four corners, and the old guess (m_p 0.3 V under m_n) made
* the operating point fail at tt.

.control
let period = 200.94e-12
let pushout = 5e-12
let early = -25e-12
let late = 15e-12
let setup_pass = early
let setup_fail = late
let hold_pass = late
let hold_fail = early
let setup_pin = 0
let hold_pin = 0
let bracket_ok = 1
let valid = 1

* runs 0 and 1 check the bracket, then seven halvings
let run = 0
while run < 9
  if run = 0
    let ts = early
    let th = late
  end
  if run = 1
    let ts = late
    let th = early
  end
  if run > 1
    let ts = (setup_pass + setup_fail)/2
    let th = (hold_pass + hold_fail)/2
  end
  alterparam tau_setup = $&ts
  alterparam tau_hold = $&th
  reset
  tran 0.2p 804p 0 0.5p

  let ckr = v(xref.ck_p) - v(xref.ck_n)
  let qr = v(xref.q_p) - v(xref.q_n)
  let qs = v(xsetup.q_p) - v(xsetup.q_n)
  let qh = v(xhold.q_p) - v(xhold.q_n)
  let ds = v(xsetup.d_p) - v(xsetup.d_n)
  let dh = v(xhold.d_p) - v(xhold.d_n)

  * clock crossing at the reference pins and the nominal delay
  let tcr = -1
  let tqr = -1
  meas tran tcr when ckr=0 rise=1 from=550p to=650p > /dev/null
  meas tran tqr when qr=0 rise=1 from=550p to=700p > /dev/null
  if (tcr < 0) | (tqr < 0)
    let valid = 0
  end
  let tcq = tqr - tcr
  let deadline = tcr + tcq + pushout
  let tlate = tcr + 0.45*period
  let tend = tcr + 0.9*period
  meas tran qr_late find qr at=$&tlate > /dev/null
  meas tran qr_end find qr at=$&tend > /dev/null

  * setup sampler: q must be past zero by the deadline and stay up
  meas tran qs_dead find qs at=$&deadline > /dev/null
  meas tran qs_late find qs at=$&tlate > /dev/null
  meas tran qs_end find qs at=$&tend > /dev/null
  let pass_s = 0
  if (qs_dead > 0) & (qs_late > 0.5*qr_late) & (qs_end > 0.5*qr_end)
    let pass_s = 1
  end

  * hold sampler: the same test on the value held before its data edge
  meas tran qh_dead find qh at=$&deadline > /dev/null
  meas tran qh_late find qh at=$&tlate > /dev/null
  meas tran qh_end find qh at=$&tend > /dev/null
  let pass_h = 0
  if (qh_dead > 0) & (qh_late > 0.5*qr_late) & (qh_end > 0.5*qr_end)
    let pass_h = 1
  end

  * data crossings at the pins
  let tds = -1
  let tdh = -1
  meas tran tds when ds=0 rise=1 from=500p to=800p > /dev/null
  meas tran tdh when dh=0 fall=1 from=550p to=800p > /dev/null
  if (tds < 0) | (tdh < 0)
    let valid = 0
  end
  let pin_s = tds - tcr
  let pin_h = tdh - tcr

  if run = 0
    if (pass_s = 0) | (pass_h = 0)
      let bracket_ok = 0
    end
    let setup_pin = pin_s
    let hold_pin = pin_h
  end
  if run = 1
    if (pass_s = 1) | (pass_h = 1)
      let bracket_ok = 0
    end
  end
  if run > 1
    if pass_s = 1
      let setup_pass = ts
      let setup_pin = pin_s
    else
      let setup_fail = ts
    end
    if pass_h = 1
      let hold_pass = th
      let hold_pin = pin_h
    else
      let hold_fail = th
    end
  end
  let run = run + 1
end

if (bracket_ok = 1) & (valid = 1)
  let setup_ps = -setup_pin*1e12
  let hold_ps = hold_pin*1e12
  let window_ps = setup_ps + hold_ps
  let clk_to_q_ps = tcq*1e12
  echo
  print setup_ps hold_ps window_ps clk_to_q_ps
else
  echo "ERROR: a crossing was not found, or the bracket from early to late does not hold a pass and a fail, no window"
end
.endc
.end
