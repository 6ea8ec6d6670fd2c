spacing bench: data-to-edge clock spacing of both interpolators, lane loads, mismatch
* Code 0 from the operating point, then 16, 32 and 48, each held for dwell.
* The last two clock periods of each are measured. Code 0 is held for 4 ns
* because the clock phase settles from the operating point with about 1.2 ns.
* The waveforms go to spacing.raw in the current folder for bench/post.py.

.param fck=4.9765e9
.param first=4.0n
.param dwell=1.5n
.param edge=50p
.param stop={first + 3*dwell}

* rails through the package, on-die decoupling
vvcc vcc_pad 0 {vdd}
rvcc vcc_pad vcc_pkg 0.5
lvcc vcc_pkg vcc 1n
xcdvcc vcc 0 cap_cmim w=100u l=100u m=10
vvdd vdd_pad 0 {vdd_cmos}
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
.param t16={first}
.param t32={first + dwell}
.param t48={first + 2*dwell}
vsign_i sign_i_src 0 pwl(0 0 {t32} 0 {t32+edge} {vdd_cmos})
vsign_q sign_q_src 0 0
vlow low_src 0 pwl(0 0 {t16} 0 {t16+edge} {vdd_cmos} {t48} {vdd_cmos} {t48+edge} 0)
vhigh high_src 0 pwl(0 0 {t32} 0 {t32+edge} {vdd_cmos})
rsign_i sign_i_src sign_i 1k
rsign_q sign_q_src sign_q 1k
rc0 low_src c0 1k
rc1 low_src c1 1k
rc2 low_src c2 1k
rc3 low_src c3 1k
rc4 low_src c4 1k
rc5 low_src c5 1k
rc6 low_src c6 1k
rc7 low_src c7 1k
rc8 low_src c8 1k
rc9 low_src c9 1k
rc10 low_src c10 1k
rc11 low_src c11 1k
rc12 low_src c12 1k
rc13 low_src c13 1k
rc14 low_src c14 1k
rc15 low_src c15 1k
rc16 high_src c16 1k
rc17 high_src c17 1k
rc18 high_src c18 1k
rc19 high_src c19 1k
rc20 high_src c20 1k
rc21 high_src c21 1k
rc22 high_src c22 1k
rc23 high_src c23 1k
rc24 high_src c24 1k
rc25 high_src c25 1k
rc26 high_src c26 1k
rc27 high_src c27 1k
rc28 high_src c28 1k
rc29 high_src c29 1k
rc30 high_src c30 1k
rc31 high_src c31 1k

* Both interpolators with the samplers and dividers they clock in the lane. The
* samplers see steady data, and their outputs and the divider's carry wire only.
.include spice/clock_pair.sp
vdin_p din_p_src 0 {vdd - 0.1}
vdin_n din_n_src 0 {vdd - 0.3}
rdin_p din_p_src din_p 50
rdin_n din_n_src din_n 50
xclk ck_i_p ck_i_n ck_q_p ck_q_n sign_i sign_q
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23 c24 c25 c26 c27 c28 c29 c30 c31
+ din_p din_n sd0_p sd0_n sd1_p sd1_n se0_p se0_n se1_p se1_n c2i_p c2i_n c2q_p c2q_n
+ vcc vdd 0 vbn clock_pair

* A 3 ps step cap. At 5 ps one mismatch sample of the AC-coupled interpolator
* stopped in "timestep too small" in the bias replica, and with the clock pair's
* real loads the code sweep and ripple decks stopped at 4 ps.
.tran 3p {stop}
.control
save xclk.clkd_p xclk.clkd_n xclk.clke_p xclk.clke_n ck_i_p_src ck_i_n_src sign_i sign_q
save c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15
save c16 c17 c18 c19 c20 c21 c22 c23 c24 c25 c26 c27 c28 c29 c30 c31
run
set filetype=binary
write spacing.raw
.endc
.end
