interpolator bench: one phase_interpolator over the 128 codes, under the data clock's loads
* The drawn block alone, with the two samplers and the divider that the data
* interpolator clocks in the lane. The interpolator steps through codes 1 to 127
* and back to 0, one cell line a step. Code k starts at step(k), and quadrant
* crossings dwell longer. The waveforms go to interpolator.raw in the current
* folder for bench/post.py.

.param fck=4.9765e9
.param first=9.0n
.param dwell=0.46n
.param crossing=0.84n
.param edge=50p

.func step(k) {first + (k - 1)*dwell + crossing*floor((k - 1)/32)}
.param stop={step(129)}

* Rails through the package, on-die decoupling. Both rise as a raised cosine over
* 4 ns, as in the lane, and the sweep's first step waits until the bias and the
* clock phase have settled.
.func ramp(t) {t >= 4n ? 1 : 0.5 - 0.5*cos(pi*t/4n)}
bvcc vcc_pad 0 v = {vdd}*ramp(time)
rvcc vcc_pad vcc_pkg 0.5
lvcc vcc_pkg vcc 1n
xcdvcc vcc 0 cap_cmim w=100u l=100u m=10
bvdd vdd_pad 0 v = {vdd_cmos}*ramp(time)
rvdd vdd_pad vdd_pkg 0.5
lvdd vdd_pkg vdd 1n
xcdvdd vdd 0 cap_cmim w=100u l=100u m=4

* tail bias from the 100 uA reference
iref 0 iref 100u
xbias iref vbn vcc vdd 0 bias

* Quadrature clocks, 400 mVppd EMF through 50 ohm a side. ck_i rises through
* zero at t = 0 and ck_q lags by 90 degrees. The Q sources hold their mean for
* the first quarter period, so no source starts off its common mode.
vck_i_p ck_i_p_src 0 sin({vdd-0.2} 0.1 {fck} 0 0 0)
vck_i_n ck_i_n_src 0 sin({vdd-0.2} -0.1 {fck} 0 0 0)
vck_q_p ck_q_p_src 0 sin({vdd-0.2} 0.1 {fck} {0.25/fck} 0 0)
vck_q_n ck_q_n_src 0 sin({vdd-0.2} -0.1 {fck} {0.25/fck} 0 0)
rck_i_p ck_i_p_src ck_i_p 50
rck_i_n ck_i_n_src ck_i_n 50
rck_q_p ck_q_p_src ck_q_p 50
rck_q_n ck_q_n_src ck_q_n 50

* code lines through 1 kohm with 50 ps edges
vsign_i sign_i_src 0 pwl({step(0) - 1n} 0 {step(32)} 0 {step(32)+edge} {vdd_cmos} {step(96)} {vdd_cmos} {step(96)+edge} 0)
vsign_q sign_q_src 0 pwl({step(0) - 1n} 0 {step(64)} 0 {step(64)+edge} {vdd_cmos} {step(128)} {vdd_cmos} {step(128)+edge} 0)
rsign_i sign_i_src sign_i 1k
rsign_q sign_q_src sign_q 1k
.subckt code_line out vdd_cmos=1.2 j=0 edge=50p
vline src 0 pwl({step(0) - 1n} 0 {step(j+1)} 0 {step(j+1)+edge} {vdd_cmos} {step(j+33)} {vdd_cmos}
+ {step(j+33)+edge} 0 {step(j+65)} 0 {step(j+65)+edge} {vdd_cmos} {step(j+97)} {vdd_cmos}
+ {step(j+97)+edge} 0)
rline src out 1k
.ends code_line
xline0 c0 code_line vdd_cmos={vdd_cmos} j=0
xline1 c1 code_line vdd_cmos={vdd_cmos} j=1
xline2 c2 code_line vdd_cmos={vdd_cmos} j=2
xline3 c3 code_line vdd_cmos={vdd_cmos} j=3
xline4 c4 code_line vdd_cmos={vdd_cmos} j=4
xline5 c5 code_line vdd_cmos={vdd_cmos} j=5
xline6 c6 code_line vdd_cmos={vdd_cmos} j=6
xline7 c7 code_line vdd_cmos={vdd_cmos} j=7
xline8 c8 code_line vdd_cmos={vdd_cmos} j=8
xline9 c9 code_line vdd_cmos={vdd_cmos} j=9
xline10 c10 code_line vdd_cmos={vdd_cmos} j=10
xline11 c11 code_line vdd_cmos={vdd_cmos} j=11
xline12 c12 code_line vdd_cmos={vdd_cmos} j=12
xline13 c13 code_line vdd_cmos={vdd_cmos} j=13
xline14 c14 code_line vdd_cmos={vdd_cmos} j=14
xline15 c15 code_line vdd_cmos={vdd_cmos} j=15
xline16 c16 code_line vdd_cmos={vdd_cmos} j=16
xline17 c17 code_line vdd_cmos={vdd_cmos} j=17
xline18 c18 code_line vdd_cmos={vdd_cmos} j=18
xline19 c19 code_line vdd_cmos={vdd_cmos} j=19
xline20 c20 code_line vdd_cmos={vdd_cmos} j=20
xline21 c21 code_line vdd_cmos={vdd_cmos} j=21
xline22 c22 code_line vdd_cmos={vdd_cmos} j=22
xline23 c23 code_line vdd_cmos={vdd_cmos} j=23
xline24 c24 code_line vdd_cmos={vdd_cmos} j=24
xline25 c25 code_line vdd_cmos={vdd_cmos} j=25
xline26 c26 code_line vdd_cmos={vdd_cmos} j=26
xline27 c27 code_line vdd_cmos={vdd_cmos} j=27
xline28 c28 code_line vdd_cmos={vdd_cmos} j=28
xline29 c29 code_line vdd_cmos={vdd_cmos} j=29
xline30 c30 code_line vdd_cmos={vdd_cmos} j=30
xline31 c31 code_line vdd_cmos={vdd_cmos} j=31

* the interpolator with its loads in the lane
.include spice/bias.sp
.include spice/sampler.sp
.include spice/divider.sp
bdin_p din_p_src 0 v = ({vdd} - 0.1)*ramp(time)
bdin_n din_n_src 0 v = ({vdd} - 0.3)*ramp(time)
rdin_p din_p_src din_p 50
rdin_n din_n_src din_n 50
xpi ck_i_p ck_i_n ck_q_p ck_q_n sign_i sign_q
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23 c24 c25 c26 c27 c28 c29 c30 c31
+ clk_p clk_n vcc vdd 0 vbn phase_interpolator
xs0 din_p din_n clk_p clk_n s0_p s0_n vcc 0 vbn sampler
xs1 din_p din_n clk_n clk_p s1_p s1_n vcc 0 vbn sampler
xdiv clk_p clk_n c2i_p c2i_n c2q_p c2q_n vcc 0 vbn divider

* wire, as in the lane
xcw_clk_p clk_p 0 cparasitic c=40f       $ interpolator to samplers and divider, 200 um
xcw_clk_n clk_n 0 cparasitic c=40f
xcw_s0_p s0_p 0 cparasitic c=20f         $ sampler to demultiplexer, 100 um
xcw_s0_n s0_n 0 cparasitic c=20f
xcw_s1_p s1_p 0 cparasitic c=20f
xcw_s1_n s1_n 0 cparasitic c=20f
xcw_c2i_p c2i_p 0 cparasitic c=60f       $ divider to demultiplexer clocks, 300 um
xcw_c2i_n c2i_n 0 cparasitic c=60f
xcw_c2q_p c2q_p 0 cparasitic c=60f
xcw_c2q_n c2q_n 0 cparasitic c=60f

* A 3 ps step cap, as in the lane's code sweep.
.option klu
.tran 3p {stop} uic
.control
save clk_p clk_n ck_i_p_src ck_i_n_src sign_i sign_q
save c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15
save c16 c17 c18 c19 c20 c21 c22 c23 c24 c25 c26 c27 c28 c29 c30 c31
run
set filetype=binary
write interpolator.raw
.endc
.end
