* demux_1to8 line input setup and hold at 1.244 GHz
* Run from a folder holding .spiceinit and header.spice (a copy of one corner header):
*   PDK=ihp-sg13g2 PDK_ROOT=/opt/pdk ngspice -b /work/main/bench/blocks/demux_1to8_window.sp
*
* Six demux_1to8 share one word clock from a CMOS source through 50 ohm. Two
* references see their data rise or fall half a period ahead of the test edge and
* set the nominal clock-to-q delays of the first shift register stage (s0). Two setup
* blocks see their only data edge (one rising, one falling) at tau_setup from the
* test edge, and two hold blocks see data that changed half a period ahead change
* back at tau_hold. A capture is clean when s0 crosses mid-rail no later than
* 10 ps after the nominal delay and holds the value to the next edge. Both offsets
* are found by bisection over the worse polarity and read back as the data
* crossing at the d pin less the clock crossing at the clk pin. A second loop puts
* the data edges 150, 75 and 0 ps either side of the clock's falling edges, where
* the lane puts them, and counts wrong captures.

.include header.spice
.include ../../spice/demux_1to8.sp

.param tck=803.755p
.param first=0.4n
* test edge at first + 2 tck
.param ramp=80p
.param cedge=60p
.csparam vdd_cmos=vdd_cmos
.param tau_setup=0
.param tau_hold=0
.param tau_ref={-tck/2}

* rail through the package path
vsup sup 0 {vdd_cmos}
rpkg sup pkg 0.5
lpkg pkg vdd 1n
xcd vdd 0 cap_cmim w=100u l=100u

* word clock
vck ck_src 0 pulse(0 {vdd_cmos} {first-cedge/2} {cedge} {cedge} {tck/2-cedge} {tck})
rck ck_src clk 50
xcwck clk 0 cparasitic c=150f

* data through 50 ohm, 80 ps edges; the f sources are the inverse of the r ones
.param t_ref={first+2*tck+tau_ref}
.param t_set={first+2*tck+tau_setup}
.param t_pre={first+1.5*tck}
.param t_hld={first+2*tck+tau_hold}
vdr dr_src 0 pwl(0 0 {t_ref-ramp/2} 0 {t_ref+ramp/2} {vdd_cmos})
vdf df_src 0 pwl(0 {vdd_cmos} {t_ref-ramp/2} {vdd_cmos} {t_ref+ramp/2} 0)
vdsr dsr_src 0 pwl(0 0 {t_set-ramp/2} 0 {t_set+ramp/2} {vdd_cmos})
vdsf dsf_src 0 pwl(0 {vdd_cmos} {t_set-ramp/2} {vdd_cmos} {t_set+ramp/2} 0)
vdhf dhf_src 0 pwl(0 0 {t_pre-ramp/2} 0 {t_pre+ramp/2} {vdd_cmos} {t_hld-ramp/2} {vdd_cmos} {t_hld+ramp/2} 0)
vdhr dhr_src 0 pwl(0 {vdd_cmos} {t_pre-ramp/2} {vdd_cmos} {t_pre+ramp/2} 0 {t_hld-ramp/2} 0 {t_hld+ramp/2} {vdd_cmos})
rdr dr_src dr 50
rdf df_src df 50
rdsr dsr_src dsr 50
rdsf dsf_src dsf 50
rdhf dhf_src dhf 50
rdhr dhr_src dhr 50
xcwdr dr 0 cparasitic c=20f
xcwdf df 0 cparasitic c=20f
xcwdsr dsr 0 cparasitic c=20f
xcwdsf dsf 0 cparasitic c=20f
xcwdhf dhf 0 cparasitic c=20f
xcwdhr dhr 0 cparasitic c=20f

* blocks with the word register idle
xrr dr clk 0 r0 r1 r2 r3 r4 r5 r6 r7 vdd 0 demux_1to8
xrf df clk 0 f0 f1 f2 f3 f4 f5 f6 f7 vdd 0 demux_1to8
xsr dsr clk 0 a0 a1 a2 a3 a4 a5 a6 a7 vdd 0 demux_1to8
xsf dsf clk 0 b0 b1 b2 b3 b4 b5 b6 b7 vdd 0 demux_1to8
xhf dhf clk 0 c0 c1 c2 c3 c4 c5 c6 c7 vdd 0 demux_1to8
xhr dhr clk 0 e0 e1 e2 e3 e4 e5 e6 e7 vdd 0 demux_1to8

.control
let tck = 803.755e-12
let first = 0.4e-9
let pushout = 10e-12
let early = -250e-12
let late = 150e-12
let setup_pass = early
let setup_fail = late
let hold_pass = late
let hold_fail = early
let setup_pin = 0
let hold_pin = 0
let tcq = 0
let tcqf = 0
let bracket_ok = 1
let valid = 1
let te = first + 2*tck
let t0 = te - tck/2
let t1 = te + tck/2
let t2 = te - 0.45*tck
let t3 = te + 0.45*tck
let before = te - 0.05*tck
let after = te + 0.95*tck
let beyond = te + 1.5*tck
let tstop = te + 1.6*tck
let half = vdd_cmos/2
let ts = 0
let th = 0
let run = 0
let wrong = 0
let point = 0
let move = 0
let pass_s = 0
let pass_h = 0

* runs 0 and 1 check the bracket, then seven halvings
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
  tran 1p $&tstop 0 5p

  let tcr = -1
  let tqr = -1
  let tqf = -1
  meas tran tcr when v(clk)=$&half rise=1 from=$&t0 to=$&t1 > /dev/null
  meas tran tqr when v(xrr.s0)=$&half rise=1 from=$&te to=$&t1 > /dev/null
  meas tran tqf when v(xrf.s0)=$&half fall=1 from=$&te to=$&t1 > /dev/null
  if (tcr < 0) | (tqr < 0) | (tqf < 0)
    let valid = 0
  end
  let tcq = tqr - tcr
  let tcqf = tqf - tcr
  let rise_dead = tqr + pushout
  let fall_dead = tqf + pushout
  let tnext = tcr + 0.95*tck
  meas tran sr_dead find v(xsr.s0) at=$&rise_dead > /dev/null
  meas tran sr_next find v(xsr.s0) at=$&tnext > /dev/null
  meas tran sf_dead find v(xsf.s0) at=$&fall_dead > /dev/null
  meas tran sf_next find v(xsf.s0) at=$&tnext > /dev/null
  meas tran hf_dead find v(xhf.s0) at=$&rise_dead > /dev/null
  meas tran hf_next find v(xhf.s0) at=$&tnext > /dev/null
  meas tran hr_dead find v(xhr.s0) at=$&fall_dead > /dev/null
  meas tran hr_next find v(xhr.s0) at=$&tnext > /dev/null
  let pass_s = 0
  if (sr_dead > half) & (sr_next > half) & (sf_dead < half) & (sf_next < half)
    let pass_s = 1
  end
  let pass_h = 0
  if (hf_dead > half) & (hf_next > half) & (hr_dead < half) & (hr_next < half)
    let pass_h = 1
  end

  * data crossings at the pins
  let tds = -1
  let tdh = -1
  meas tran tds when v(dsr)=$&half rise=1 from=$&t2 to=$&t3 > /dev/null
  meas tran tdh when v(dhf)=$&half fall=1 from=$&t2 to=$&t3 > /dev/null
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

* data edges within 150 ps of the falling edges either side of the test edge
while point < 5
  let move = (point - 2)*75e-12
  let ts = -tck/2 + move
  let th = tck/2 + move
  alterparam tau_setup = $&ts
  alterparam tau_hold = $&th
  reset
  tran 1p $&tstop 0 5p
  meas tran sr_before find v(xsr.s0) at=$&before > /dev/null
  meas tran sr_after find v(xsr.s0) at=$&after > /dev/null
  meas tran sf_before find v(xsf.s0) at=$&before > /dev/null
  meas tran sf_after find v(xsf.s0) at=$&after > /dev/null
  meas tran hf_after find v(xhf.s0) at=$&after > /dev/null
  meas tran hf_beyond find v(xhf.s0) at=$&beyond > /dev/null
  meas tran hr_after find v(xhr.s0) at=$&after > /dev/null
  meas tran hr_beyond find v(xhr.s0) at=$&beyond > /dev/null
  if (sr_before > half) | (sr_after < half) | (sf_before < half) | (sf_after > half)
    let wrong = wrong + 1
  end
  if (hf_after < half) | (hf_beyond > half) | (hr_after > half) | (hr_beyond < half)
    let wrong = wrong + 1
  end
  let point = point + 1
end

if (bracket_ok = 1) & (valid = 1)
  let setup_ps = -setup_pin*1e12
  let hold_ps = hold_pin*1e12
  let window_ps = setup_ps + hold_ps
  let setup_margin_ps = (tck/2 - 150e-12)*1e12 - setup_ps
  let hold_margin_ps = (tck/2 - 150e-12)*1e12 - hold_ps
  let clk_to_s0_rise_ps = tcq*1e12
  let clk_to_s0_fall_ps = tcqf*1e12
  let fall_window_errors = wrong
  echo
  print setup_ps hold_ps window_ps setup_margin_ps hold_margin_ps clk_to_s0_rise_ps clk_to_s0_fall_ps fall_window_errors
else
  echo "ERROR: a crossing was not found, or the bracket from early to late does not hold a pass and a fail, no window"
end
.endc
.end
