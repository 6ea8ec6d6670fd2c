* word_clock_driver transient at 1.244 GHz into the sixteen-demultiplexer clock load
* Run from a folder holding the kit .spiceinit and a corner header copied to header.spice:
*   PDK=ihp-sg13g2 PDK_ROOT=/opt/pdk ngspice -b $ROOT/bench/blocks/word_clock_driver_tran.sp
* The clock is a trapezoid with 80 ps edges, then a sine, both 200 mVpp per side
* with the source follower's base 0.2 V under vcc, and last a trapezoid of
* 300 mVpp per side with the base 0.15 V under vcc (the divider's full range).

.include header.spice
.include ../../spice/word_clock_driver.sp
.include ../loads.sp

.param fin=1.24416g
.param amplitude=0.1
.param shape=0
.param below=0.2
.csparam fin=fin
.csparam vdd_cmos=vdd_cmos

* supplies and bias
vvcc vcc 0 {vdd}
vvccdut vccdut 0 {vdd}
vvdd vdd 0 {vdd_cmos}
vvdddut vdddut 0 {vdd_cmos}
iref vcc vbn 100u
xmref vbn vbn 0 0 sg13_lv_nmos w=10u l=1u ng=1

* Lower-level clock through 50 ohm. The common mode comes from a follower
* whose base sits 0.2 V under vcc, as at the divider's outputs. Both shapes
* start at their mean, so the coupling capacitors start settled.
vupper vcc upper {below}
xqcm vcc upper clock_cm 0 npn13G2 Nx=1
xrcm clock_cm 0 0 rppd w=2u l=11u
ccm clock_cm 0 100p
.param period={1/fin}
.param edge=80p
.param flat={period/2 - edge}
vtp trap_p clock_cm dc 0 pwl(0 0 {edge/2} {amplitude} {edge/2 + flat} {amplitude} {1.5*edge + flat} {-amplitude} {period - edge/2} {-amplitude} {period} 0) r=0
vtn trap_n clock_cm dc 0 pwl(0 0 {edge/2} {-amplitude} {edge/2 + flat} {-amplitude} {1.5*edge + flat} {amplitude} {period - edge/2} {amplitude} {period} 0) r=0
vsp sine_p clock_cm dc 0 sin(0 {amplitude} {fin} 0 0 0)
vsn sine_n clock_cm dc 0 sin(0 {amplitude} {fin} 0 0 180)
bsp source_p 0 v = shape > 0.5 ? v(sine_p) : v(trap_p)
bsn source_n 0 v = shape > 0.5 ? v(sine_n) : v(trap_n)
rsp source_p ck_p 50
rsn source_n ck_n 50

* device under test and the lane's word clock load on its own rail
xdut ck_p ck_n word_clk vccdut vdddut 0 vbn word_clock_driver
xload word_clk vdd 0 word_clock_load

.control
set failed = 0
foreach s 0 1 2
  if $s = 2
    alterparam shape = 0
    alterparam amplitude = 0.15
    alterparam below = 0.15
  else
    alterparam shape = $s
  end
  reset
  let period = 1/fin
  let window = 3n
  let tstop = window + 6*period
  tran 0.5p $&tstop 0 1p
  let ckd = v(ck_p) - v(ck_n)
  let half = vdd_cmos/2
  let low = 0.1*vdd_cmos
  let high = 0.9*vdd_cmos
  if $s = 0
    set tag = trapezoid
  end
  if $s = 1
    set tag = sine
  end
  if $s = 2
    set tag = full_range
  end

  * output crossings over four periods
  let t_r1 = -1
  let t_r5 = -1
  let t_f1 = -1
  let t_f2 = -1
  let t_f3 = -1
  let t_f4 = -1
  let t_r2 = -1
  let t_r3 = -1
  let t_r4 = -1
  meas tran t_r1 when v(word_clk)=$&half rise=1 td=$&window > /dev/null
  meas tran t_r2 when v(word_clk)=$&half rise=2 td=$&window > /dev/null
  meas tran t_r3 when v(word_clk)=$&half rise=3 td=$&window > /dev/null
  meas tran t_r4 when v(word_clk)=$&half rise=4 td=$&window > /dev/null
  meas tran t_r5 when v(word_clk)=$&half rise=5 td=$&window > /dev/null
  meas tran t_f1 when v(word_clk)=$&half fall=1 td=$&t_r1 > /dev/null
  meas tran t_f2 when v(word_clk)=$&half fall=1 td=$&t_r2 > /dev/null
  meas tran t_f3 when v(word_clk)=$&half fall=1 td=$&t_r3 > /dev/null
  meas tran t_f4 when v(word_clk)=$&half fall=1 td=$&t_r4 > /dev/null
  let fout_ghz = 4e-9/(t_r5 - t_r1)
  let duty = 100*(t_f1 + t_f2 + t_f3 + t_f4 - t_r1 - t_r2 - t_r3 - t_r4)/(t_r5 - t_r1)

  * delay from the rising input crossing at the pins, two edges averaged
  let t_c1 = -1
  let t_c2 = -1
  let t_c5 = -1
  let t_oa = -1
  let t_ob = -1
  meas tran t_c1 when ckd=0 rise=1 td=$&window > /dev/null
  meas tran t_c2 when ckd=0 rise=2 td=$&window > /dev/null
  meas tran t_c5 when ckd=0 rise=5 td=$&window > /dev/null
  meas tran t_oa when v(word_clk)=$&half rise=1 td=$&t_c1 > /dev/null
  meas tran t_ob when v(word_clk)=$&half rise=1 td=$&t_c2 > /dev/null
  let delay = 1e12*(t_oa + t_ob - t_c1 - t_c2)/2

  * 10 to 90 percent edges at the load
  let t_r10 = -1
  let t_r90 = -1
  let t_f90 = -1
  let t_f10 = -1
  let t_from = t_r1 - 0.25*period
  meas tran t_r10 when v(word_clk)=$&low rise=1 td=$&t_from > /dev/null
  meas tran t_r90 when v(word_clk)=$&high rise=1 td=$&t_from > /dev/null
  let t_from = t_f1 - 0.25*period
  meas tran t_f90 when v(word_clk)=$&high fall=1 td=$&t_from > /dev/null
  meas tran t_f10 when v(word_clk)=$&low fall=1 td=$&t_from > /dev/null
  let rise_ps = 1e12*(t_r90 - t_r10)
  let fall_ps = 1e12*(t_f10 - t_f90)

  * swing at the load
  let vmax = -1
  let vmin = -1
  meas tran vmax max v(word_clk) from=$&t_r1 to=$&t_r5 > /dev/null
  meas tran vmin min v(word_clk) from=$&t_r1 to=$&t_r5 > /dev/null

  * supply currents of the block alone
  let ivcc = -1
  let ivdd = -1
  meas tran ivcc avg i(vvccdut) from=$&t_c1 to=$&t_c5 > /dev/null
  meas tran ivdd avg i(vvdddut) from=$&t_c1 to=$&t_c5 > /dev/null
  let ivcc_ma = -1000*ivcc
  let ivdd_ma = -1000*ivdd

  * Clock input capacitance per side from the fundamentals of the pin voltage
  * and of the current through the 50 ohm, over four whole input periods.
  let w = 2*pi*fin
  let ip = (v(source_p) - v(ck_p))/50
  let vcos = v(ck_p)*cos(w*time)
  let vsin = v(ck_p)*sin(w*time)
  let icos = ip*cos(w*time)
  let isin = ip*sin(w*time)
  let t_to = t_c1 + 4*period
  foreach part vcos vsin icos isin
    let int_$part = -1e9
    meas tran int_$part integ $part from=$&t_c1 to=$&t_to > /dev/null
  end
  let cin_ff = 1e15*(int_icos*int_vsin - int_vcos*int_isin)/(int_vcos^2 + int_vsin^2)/w

  foreach check t_r1 t_r2 t_r3 t_r4 t_r5 t_f1 t_f2 t_f3 t_f4 t_c1 t_c2 t_c5 t_oa t_ob t_r10 t_r90 t_f90 t_f10 vmax vmin ivcc ivdd
    if $check = -1
      echo "error: measurement $check did not run for the $tag clock"
      set failed = 1
    end
  end
  foreach check int_vcos int_vsin int_icos int_isin
    if $check = -1e9
      echo "error: integral $check did not run for the $tag clock"
      set failed = 1
    end
  end
  if $failed = 0
    echo "fout_ghz_$tag = $&fout_ghz"
    echo "delay_ps_$tag = $&delay"
    echo "rise_10_90_ps_$tag = $&rise_ps"
    echo "fall_90_10_ps_$tag = $&fall_ps"
    echo "duty_pct_$tag = $&duty"
    echo "out_max_v_$tag = $&vmax"
    echo "out_min_v_$tag = $&vmin"
    echo "ivcc_ma_$tag = $&ivcc_ma"
    echo "ivdd_ma_$tag = $&ivdd_ma"
    echo "cin_ff_$tag = $&cin_ff"
  end
end
if $failed = 1
  echo "error: word_clock_driver_tran incomplete"
end
.endc
.end
