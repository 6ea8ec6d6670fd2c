noise bench: random jitter at the samplers, each stage linearised at its own crossing
* A transient gives the slews and the states at the crossings. Each noise run
* then holds the interpolator's stages where they are when their outputs cross,
* and baltrack/noise.py divides the noise each stage adds at its output by the
* slew there. .noise must run on the default solver, because KLU breaks it.

.include bench/channel_ladder.sp
.include spice/clock_pair.sp

* The runner sets part to 0 or 1 to run code 0 or code 16 alone, and -1 runs both.
.param part=-1
.csparam part={part}
.csparam vdd_cmos={vdd_cmos}

.param tck=200.94p
.param fck={1/tck}
.csparam fck={fck}
.param ckswing=0.1
.param dswing=0.1
.param stop_data=2.4n
.param stop_clock=1.2n
.csparam stop_data={stop_data}
.csparam stop_clock={stop_clock}

* The balanced DC point of the latches needs gmin stepping from the start.
.option noopiter

* rails through the package path
vvcc vcc_pad 0 {vdd}
rvcc vcc_pad vcc_pkg 0.5
lvcc vcc_pkg vcc 1n
xcdvcc vcc 0 cap_cmim w=100u l=100u m=4
vvdd vdd_pad 0 {vdd_cmos}
rvdd vdd_pad vdd_pkg 0.5
lvdd vdd_pkg vdd 1n
xcdvdd vdd 0 cap_cmim w=100u l=100u

* bias
iref 0 iref dc 100u
xbias iref vbn vcc vdd 0 bias

* Data: PRBS7 from bit 32, 35 ps edges, 400 mVppd EMF, first edge at 0.1 ns.
* The pattern's DC value of 0 puts the limiter at its crossing for the noise runs.
vpat pat 0 dc 0 ac 1 pwl(0 -1 82.50p -1 117.50p 1 182.97p 1 217.97p -1 283.44p -1 318.44p 1
+ 484.39p 1 519.39p -1 685.33p -1 720.33p 1 986.75p 1 1021.75p -1 1087.22p -1 1122.22p 1
+ 1187.69p 1 1222.69p -1 1288.17p -1 1323.17p 1 1388.64p 1 1423.64p -1 1589.58p -1 1624.58p 1)
bdat_p dat_p_src 0 v = {vdd} - 0.1 + {dswing}*v(pat)
bdat_n dat_n_src 0 v = {vdd} - 0.1 - {dswing}*v(pat)
rdat_p dat_p_src ch_p 50 noisy=0
rdat_n dat_n_src ch_n 50 noisy=0
xchan ch_p ch_n rx_p rx_n 0 channel
xcpad_p rx_p 0 cparasitic c=100f
xcpad_n rx_n 0 cparasitic c=100f
xterm rx_p rx_n vcc 0 termination
xlim1 rx_p rx_n mid_p mid_n vcc 0 vbn limiter_stage
xlim2 mid_p mid_n din_p din_n vcc 0 vbn limiter_stage
xcwm_p mid_p 0 cparasitic c=10f
xcwm_n mid_n 0 cparasitic c=10f
xcwd_p din_p 0 cparasitic c=30f
xcwd_n din_n 0 cparasitic c=30f

* quadrature clocks through noiseless 50 ohm; ck_q lags by a quarter period
* and starts at its mean, so the coupling capacitors start settled
vck_i_p ck_i_p_src 0 dc {vdd-0.2} ac 0 sin({vdd-0.2} {ckswing} {fck} 0 0 0)
vck_i_n ck_i_n_src 0 dc {vdd-0.2} ac 0 sin({vdd-0.2} {-ckswing} {fck} 0 0 0)
vck_q_p ck_q_p_src 0 dc {vdd-0.2} ac 0 sin({vdd-0.2} {ckswing} {fck} {tck/4} 0 0)
vck_q_n ck_q_n_src 0 dc {vdd-0.2} ac 0 sin({vdd-0.2} {-ckswing} {fck} {tck/4} 0 0)
rck_i_p ck_i_p_src ck_i_p 50 noisy=0
rck_i_n ck_i_n_src ck_i_n 50 noisy=0
rck_q_p ck_q_p_src ck_q_p 50 noisy=0
rck_q_n ck_q_n_src ck_q_n 50 noisy=0

* Code lines: code 0 has every cell on I, code 16 has cells 0 to 15 on Q. The
* control section sets vfirst for the code.
vlow low_src 0 0
rlow low_src low 1k noisy=0
vfirst first_src 0 0
rfirst first_src first 1k noisy=0

* both interpolators with their samplers and dividers, as in the lane
xclk ck_i_p ck_i_n ck_q_p ck_q_n low low
+ first first first first first first first first first first first first first first first first
+ low low low low low low low low low low low low low low low low
+ din_p din_n sd0_p sd0_n sd1_p sd1_n se0_p se0_n se1_p se1_n c2i_p c2i_n c2q_p c2q_n
+ vcc vdd 0 vbn clock_pair

* Holds of the data interpolator's differentials. The pair bases are held where
* the transient has them, each stage's input where it is when that stage's
* output crosses, and the follower input at zero, which puts the sampler pins at
* their crossing. Each holds at DC through 100 H, which is open from 100 kHz up,
* so no noise or gain figure sees it. They sit at 0 V in the transient.
vhold_i hold_i xclk.xd.xpi.base_i_n 0
lhold_i hold_i xclk.xd.xpi.base_i_p 100
vhold_q hold_q xclk.xd.xpi.base_q_n 0
lhold_q hold_q xclk.xd.xpi.base_q_p 100
vhold_in hold_in xclk.xd.xpi.stage1_in_n 0
lhold_in hold_in xclk.xd.xpi.stage1_in_p 100
vhold_1 hold_1 xclk.xd.xpi.stage1_n 0
lhold_1 hold_1 xclk.xd.xpi.stage1_p 100
vhold_2 hold_2 xclk.xd.xpi.stage2_n 0
lhold_2 hold_2 xclk.xd.xpi.stage2_p 100

* The limiter output is held at its crossing the same way in the noise runs.
* Unheld, it leans on the balanced states of the four samplers' latches, which
* the solver reached 1.44 mV off at tt when only the order of the netlist
* changed. Its hold is switched in by rhold_din, because the transient starts
* with the data low, where the hold's current would stay as an offset.
vhold_din hold_din din_n 0
lhold_din hold_din hold_din_series 100
rhold_din hold_din_series din_p 1e12

* A stage's own noise is taken with its input shorted by 1 uF, so the noise
* of the stages before it, which those count at their own crossings, stays out.
cshort_in xclk.xd.xpi.stage1_in_p xclk.xd.xpi.stage1_in_n 1e-18
cshort_1 xclk.xd.xpi.stage1_p xclk.xd.xpi.stage1_n 1e-18
cshort_2 xclk.xd.xpi.stage2_p xclk.xd.xpi.stage2_n 1e-18
cshort_mid mid_p mid_n 1e-18

.control
set wr_singlescale
set wr_vecnames
set codes = ( 0 16 )
if part = 0
  set codes = ( 0 )
end
if part = 1
  set codes = ( 16 )
end

foreach code $codes
  set point = noise_point_{$code}.txt
  echo code $code > $point

  * The data path runs at code 0 only, so code 16 takes a shorter transient.
  reset
  if $code = 16
    alter vfirst dc = vdd_cmos
    let weight_q = 1
    let stop = stop_clock
  else
    let weight_q = 0
    let stop = stop_data
  end
  save din_p din_n mid_p mid_n rx_p rx_n xclk.clkd_p xclk.clkd_n
  save xclk.xd.xpi.stage1_in_p xclk.xd.xpi.stage1_in_n xclk.xd.xpi.stage1_p xclk.xd.xpi.stage1_n
  save xclk.xd.xpi.stage2_p xclk.xd.xpi.stage2_n
  save xclk.xd.xpi.base_i_p xclk.xd.xpi.base_i_n xclk.xd.xpi.base_q_p xclk.xd.xpi.base_q_n
  tran 1p $&stop 0 2p
  let din = v(din_p) - v(din_n)
  let mid = v(mid_p) - v(mid_n)
  let rx = v(rx_p) - v(rx_n)
  let clk = v(xclk.clkd_p) - v(xclk.clkd_n)
  let stage1_in = v(xclk.xd.xpi.stage1_in_p) - v(xclk.xd.xpi.stage1_in_n)
  let stage1 = v(xclk.xd.xpi.stage1_p) - v(xclk.xd.xpi.stage1_n)
  let stage2 = v(xclk.xd.xpi.stage2_p) - v(xclk.xd.xpi.stage2_n)
  let base_i = v(xclk.xd.xpi.base_i_p) - v(xclk.xd.xpi.base_i_n)
  let base_q = v(xclk.xd.xpi.base_q_p) - v(xclk.xd.xpi.base_q_n)
  wrdata noise_tran_{$code}.txt rx mid din clk stage1_in stage1 stage2 base_i base_q

  * One rising edge after 0.6 ns: where the pair currents cancel (base_i +
  * base_q at code 16, base_i at code 0), then each stage's output crossing
  let balance = base_i + weight_q*base_q
  meas tran cancel_t when balance=0 rise=1 td=0.6n
  meas tran input_t when stage1_in=0 rise=1 td=$&cancel_t
  meas tran stage1_t when stage1=0 rise=1 td=$&input_t
  meas tran stage2_t when stage2=0 rise=1 td=$&stage1_t
  meas tran clk_t when clk=0 rise=1 td=$&stage2_t
  let slope_i = deriv(base_i)
  let slope_q = deriv(base_q)
  meas tran cancel_i find base_i at=$&cancel_t
  meas tran cancel_q find base_q at=$&cancel_t
  meas tran cross_i find base_i at=$&input_t
  meas tran cross_q find base_q at=$&input_t
  meas tran cross_slope_i find slope_i at=$&input_t
  meas tran cross_slope_q find slope_q at=$&input_t
  meas tran hold_in find stage1_in at=$&stage1_t
  meas tran hold_1 find stage1 at=$&stage2_t
  echo cancel_t $&cancel_t >> $point
  echo input_t $&input_t >> $point
  echo stage1_t $&stage1_t >> $point
  echo stage2_t $&stage2_t >> $point
  echo clk_t $&clk_t >> $point
  echo hold_in $&hold_in >> $point
  echo hold_1 $&hold_1 >> $point

  * The noise runs start afresh: after the transient, the first .noise of
  * the same circuit stopped in "Too many iterations without convergence".
  set tranplot = $curplot
  reset
  if $code = 16
    alter vfirst dc = vdd_cmos
  end
  alter vhold_in dc = hold_in
  alter vhold_1 dc = hold_1
  alter rhold_din resistance = 1

  * The core integrates the pair current on its load, so its output crosses
  * about 25 ps after the pair currents cancel, and no one state stands for
  * it. Its pairs are held at both ends of that delay. At the first the core
  * sits at zero, and at the second a gain run, driven by the base slews
  * there, gives the stage gains.
  foreach side 0 1
    setplot $tranplot
    if $side = 0
      set state = cancel
      let held_i = cancel_i
      let held_q = cancel_q
    else
      set state = cross
      let held_i = cross_i
      let held_q = cross_q
      let drive_i = cross_slope_i
      let drive_q = cross_slope_q
    end
    alter vhold_i dc = held_i
    alter vhold_q dc = held_q
    echo {$state}_base_i $&held_i >> $point
    echo {$state}_base_q $&held_q >> $point
    if $side = 1
      alter vck_i_p acmag = drive_i/2
      alter vck_i_n acmag = -drive_i/2
      alter vck_q_p acmag = drive_q/2
      alter vck_q_n acmag = -drive_q/2
      echo drive_i $&drive_i >> $point
      echo drive_q $&drive_q >> $point
    end
    op
    let dc_core = v(xclk.xd.xpi.core_p) - v(xclk.xd.xpi.core_n)
    echo {$state}_dc_core $&dc_core >> $point
    if $side = 1
      let dc_base_i = v(xclk.xd.xpi.base_i_p) - v(xclk.xd.xpi.base_i_n)
      let dc_base_q = v(xclk.xd.xpi.base_q_p) - v(xclk.xd.xpi.base_q_n)
      let dc_stage1_in = v(xclk.xd.xpi.stage1_in_p) - v(xclk.xd.xpi.stage1_in_n)
      let dc_stage1 = v(xclk.xd.xpi.stage1_p) - v(xclk.xd.xpi.stage1_n)
      let dc_clk = v(xclk.clkd_p) - v(xclk.clkd_n)
      let dc_din = v(din_p) - v(din_n)
      echo dc_base_i $&dc_base_i >> $point
      echo dc_base_q $&dc_base_q >> $point
      echo dc_stage1_in $&dc_stage1_in >> $point
      echo dc_stage1 $&dc_stage1 >> $point
      echo dc_clk $&dc_clk >> $point
      echo dc_din $&dc_din >> $point
      alter vpat acmag = 0
      ac lin 1 $&fck $&fck
      let ac_base_i = mag(v(xclk.xd.xpi.base_i_p) - v(xclk.xd.xpi.base_i_n))
      let ac_base_q = mag(v(xclk.xd.xpi.base_q_p) - v(xclk.xd.xpi.base_q_n))
      let ac_stage1_in = mag(v(xclk.xd.xpi.stage1_in_p) - v(xclk.xd.xpi.stage1_in_n))
      let ac_stage1 = mag(v(xclk.xd.xpi.stage1_p) - v(xclk.xd.xpi.stage1_n))
      let ac_stage2 = mag(v(xclk.xd.xpi.stage2_p) - v(xclk.xd.xpi.stage2_n))
      let ac_clk = mag(v(xclk.clkd_p) - v(xclk.clkd_n))
      echo ac_base_i $&ac_base_i >> $point
      echo ac_base_q $&ac_base_q >> $point
      echo ac_stage1_in $&ac_stage1_in >> $point
      echo ac_stage1 $&ac_stage1 >> $point
      echo ac_stage2 $&ac_stage2 >> $point
      echo ac_clk $&ac_clk >> $point
      alter vck_i_p acmag = 0
      alter vck_i_n acmag = 0
      alter vck_q_p acmag = 0
      alter vck_q_n acmag = 0
      alter vpat acmag = 1
    end
    noise v(xclk.xd.xpi.stage1_in_p,xclk.xd.xpi.stage1_in_n) vpat dec 10 100k 100g
    setplot previous
    wrdata noise_core_{$state}_{$code}.txt onoise_spectrum
  end

  * each buffer stage, the followers with the clock loads, and the data path
  alter cshort_in c = 1u
  noise v(xclk.xd.xpi.stage1_p,xclk.xd.xpi.stage1_n) vpat dec 10 100k 100g
  setplot previous
  wrdata noise_stage1_{$code}.txt onoise_spectrum
  alter cshort_in c = 1e-18
  alter cshort_1 c = 1u
  noise v(xclk.xd.xpi.stage2_p,xclk.xd.xpi.stage2_n) vpat dec 10 100k 100g
  setplot previous
  wrdata noise_stage2_{$code}.txt onoise_spectrum
  alter cshort_1 c = 1e-18
  alter cshort_2 c = 1u
  noise v(xclk.clkd_p,xclk.clkd_n) vpat dec 10 100k 100g
  setplot previous
  wrdata noise_output_{$code}.txt onoise_spectrum
  alter cshort_2 c = 1e-18
  if $code = 0
    ac lin 1 $&fck $&fck
    let ac_rx = mag(v(rx_p) - v(rx_n))
    let ac_mid = mag(v(mid_p) - v(mid_n))
    let ac_din = mag(v(din_p) - v(din_n))
    echo data_ac_rx $&ac_rx >> $point
    echo data_ac_mid $&ac_mid >> $point
    echo data_ac_din $&ac_din >> $point
    noise v(mid_p,mid_n) vpat dec 10 100k 100g
    setplot previous
    wrdata noise_limiter1_{$code}.txt onoise_spectrum
    alter cshort_mid c = 1u
    noise v(din_p,din_n) vpat dec 10 100k 100g
    setplot previous
    wrdata noise_limiter2_{$code}.txt onoise_spectrum
    alter cshort_mid c = 1e-18
  end
  echo done >> $point
end
echo "noise_bench done"
.endc
.end
