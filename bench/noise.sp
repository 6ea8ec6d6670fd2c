noise bench: random jitter at the samplers from device noise of the data and clock paths
* The bench's own source and control resistors are noiseless. The transient
* gives the slews, .noise about the DC point gives the noise, and
* baltrack/noise.py reads the files written here. .noise must run on the
* default solver, because KLU breaks it.

.include bench/channel_ladder.sp

.param tck=200.94p
.param fck={1/tck}
.param ckswing=0.1
.param dswing=0.1
.param dataon=1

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

* Data: PRBS7 from bit 0 at 0.3 ns, 35 ps edges, 400 mVppd EMF. The DC point
* of the noise runs takes dataon=0, which puts the limiter at its crossing.
vpat pat 0 ac 1 pwl(0 -1 885.33p -1 920.33p 1 985.81p 1 1020.81p -1 1488.17p -1 1523.17p 1
+ 1689.11p 1 1724.11p -1 2091.00p -1 2126.00p 1 2191.47p 1 2226.47p -1 2291.94p -1
+ 2326.94p 1 2392.42p 1 2427.42p -1 2693.83p -1 2728.83p 1 3095.72p 1 3130.72p -1
+ 3296.67p -1 3331.67p 1 3397.14p 1 3432.14p -1 3698.56p -1 3733.56p 1 3799.03p 1
+ 3834.03p -1 3899.50p -1 3934.50p 1 4100.44p 1 4135.44p -1)
bdat_p dat_p_src 0 v = {vdd} - 0.1 + {dataon*dswing}*v(pat)
bdat_n dat_n_src 0 v = {vdd} - 0.1 - {dataon*dswing}*v(pat)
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
vck_i_p ck_i_p_src 0 sin({vdd-0.2} {ckswing} {fck} 0 0 0)
vck_i_n ck_i_n_src 0 sin({vdd-0.2} {-ckswing} {fck} 0 0 0)
vck_q_p ck_q_p_src 0 sin({vdd-0.2} {ckswing} {fck} {tck/4} 0 0)
vck_q_n ck_q_n_src 0 sin({vdd-0.2} {-ckswing} {fck} {tck/4} 0 0)
rck_i_p ck_i_p_src ck_i_p 50 noisy=0
rck_i_n ck_i_n_src ck_i_n 50 noisy=0
rck_q_p ck_q_p_src ck_q_p 50 noisy=0
rck_q_n ck_q_n_src ck_q_n 50 noisy=0

* control lines: code 0 has every cell on I, code 16 has cells 0 to 15 on Q
vctl_low low_src 0 0
rctl_low low_src low 1k noisy=0
vctl_high high_src 0 {vdd_cmos}
rctl_high high_src high 1k noisy=0

* interpolator at code 0 with its lane load
xpi0 ck_i_p ck_i_n ck_q_p ck_q_n low low
+ low low low low low low low low low low low low low low low low
+ low low low low low low low low low low low low low low low low
+ clk0_p clk0_n vcc vdd 0 vbn phase_interpolator
xs0 din_p din_n clk0_p clk0_n q0_p q0_n vcc 0 vbn sampler
xs1 din_p din_n clk0_n clk0_p q1_p q1_n vcc 0 vbn sampler
xdiv0 clk0_p clk0_n d0i_p d0i_n d0q_p d0q_n vcc 0 vbn divider
xcwk0_p clk0_p 0 cparasitic c=40f
xcwk0_n clk0_n 0 cparasitic c=40f

* interpolator at code 16 with its lane load
xpi16 ck_i_p ck_i_n ck_q_p ck_q_n low low
+ high high high high high high high high high high high high high high high high
+ low low low low low low low low low low low low low low low low
+ clk16_p clk16_n vcc vdd 0 vbn phase_interpolator
xs2 din_p din_n clk16_p clk16_n q2_p q2_n vcc 0 vbn sampler
xs3 din_p din_n clk16_n clk16_p q3_p q3_n vcc 0 vbn sampler
xdiv16 clk16_p clk16_n d16i_p d16i_n d16q_p d16q_n vcc 0 vbn divider
xcwk16_p clk16_p 0 cparasitic c=40f
xcwk16_n clk16_n 0 cparasitic c=40f

* sampler and divider outputs: wire only
xcwq0_p q0_p 0 cparasitic c=20f
xcwq0_n q0_n 0 cparasitic c=20f
xcwq1_p q1_p 0 cparasitic c=20f
xcwq1_n q1_n 0 cparasitic c=20f
xcwq2_p q2_p 0 cparasitic c=20f
xcwq2_n q2_n 0 cparasitic c=20f
xcwq3_p q3_p 0 cparasitic c=20f
xcwq3_n q3_n 0 cparasitic c=20f
xcwd0i_p d0i_p 0 cparasitic c=60f
xcwd0i_n d0i_n 0 cparasitic c=60f
xcwd0q_p d0q_p 0 cparasitic c=60f
xcwd0q_n d0q_n 0 cparasitic c=60f
xcwd16i_p d16i_p 0 cparasitic c=60f
xcwd16i_n d16i_n 0 cparasitic c=60f
xcwd16q_p d16q_p 0 cparasitic c=60f
xcwd16q_n d16q_n 0 cparasitic c=60f

.control
set wr_singlescale
set wr_vecnames

* slews at the crossings
tran 1p 4.3n 0 2p
let din = v(din_p) - v(din_n)
let clk0 = v(clk0_p) - v(clk0_n)
let clk16 = v(clk16_p) - v(clk16_n)
wrdata noise_tran.txt din clk0 clk16

* noise at the DC point, data and clocks at their crossing levels
alterparam dataon = 0
reset
noise v(din_p,din_n) vpat dec 20 100k 100g
setplot noise1
wrdata noise_data.txt onoise_spectrum
noise v(clk0_p,clk0_n) vpat dec 20 100k 100g
setplot noise3
wrdata noise_clock0.txt onoise_spectrum
noise v(clk16_p,clk16_n) vpat dec 20 100k 100g
setplot noise5
wrdata noise_clock16.txt onoise_spectrum
echo "noise_bench done"
.endc
.end
