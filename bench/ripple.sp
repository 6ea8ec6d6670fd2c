ripple bench: sampling phase under a 100 MHz tone on either rail, codes 0 and 16
* Four copies of the data clock path, the interpolator with the two samplers and
* the divider it clocks in the lane: the tone on the 2.5 V rail at codes 0 and 16,
* then on the 1.2 V rail. The clock and sampler D0 are read. Each copy
* has its own package path, and the tone source sits between the decoupled die
* node and the pins of every block, so the pins see exactly 50 mVpp. D0 samples
* data that toggles every clock, placed 1 UI from its sampling edge, so its
* output marks every decision. The waveforms go to ripple.raw in the current
* folder for bench/post.py.

.param fck=4.9765e9
.param ui={0.5/fck}
.param tone=100meg
.param stop=15n

* Quadrature clocks, 400 mVppd EMF; each copy has its own 50 ohm a side.
* ck_i rises through zero at t = 0 and ck_q lags by 90 degrees.
vck_i_p ck_i_p_src 0 sin({vdd-0.2} 0.1 {fck} 0 0 0)
vck_i_n ck_i_n_src 0 sin({vdd-0.2} -0.1 {fck} 0 0 0)
vck_q_p ck_q_p_src 0 sin({vdd-0.2} 0.1 {fck} {0.25/fck} 0 0)
vck_q_n ck_q_n_src 0 sin({vdd-0.2} -0.1 {fck} {0.25/fck} 0 0)

* data input of a demux_1to2: its two Nx=1 data pairs with their loads
.subckt data_input d_p d_n vcc gnd vbn
xq_late_p late_n d_p late_tail gnd npn13G2 Nx=1
xq_late_n late_p d_n late_tail gnd npn13G2 Nx=1
xq_early_p early_n d_p early_tail gnd npn13G2 Nx=1
xq_early_n early_p d_n early_tail gnd npn13G2 Nx=1
xr_late_p vcc late_p gnd rppd w=2u l=3.6u
xr_late_n vcc late_n gnd rppd w=2u l=3.6u
xr_early_p vcc early_p gnd rppd w=2u l=3.6u
xr_early_n vcc early_n gnd rppd w=2u l=3.6u
xtail_late late_tail vbn gnd gnd sg13_lv_nmos w=10u l=1u ng=1 m=6
xtail_early early_tail vbn gnd gnd sg13_lv_nmos w=10u l=1u ng=1 m=6
.ends data_input

* One copy. p cells are on the Q side (code p in the first quadrant). The
* control lines are driven from the copy's own 1.2 V pin through 1 kohm.
.include spice/clock_pair.sp

.subckt ripple_copy ck_i_p_src ck_i_n_src ck_q_p_src ck_q_n_src q_p q_n
+ vcc vcc_die vdd vdd_die p=0 vcc_tone=0 vdd_tone=0
* rails through the package, on-die decoupling, tone in series at the pins
vvcc vcc_pad 0 {vdd}
rvcc vcc_pad vcc_pkg 0.5
lvcc vcc_pkg vcc_die 1n
xcdvcc vcc_die 0 cap_cmim w=100u l=100u m=10
vtone_vcc vcc vcc_die sin(0 {vcc_tone/2} {tone} 0 0 0)
vvdd vdd_pad 0 {vdd_cmos}
rvdd vdd_pad vdd_pkg 0.5
lvdd vdd_pkg vdd_die 1n
xcdvdd vdd_die 0 cap_cmim w=100u l=100u m=4
vtone_vdd vdd vdd_die sin(0 {vdd_tone/2} {tone} 0 0 0)

* tail bias from the 100 uA reference
iref 0 iref 100u
xbias iref vbn vcc vdd 0 bias

* clocks through 50 ohm a side
rck_i_p ck_i_p_src ck_i_p 50
rck_i_n ck_i_n_src ck_i_n 50
rck_q_p ck_q_p_src ck_q_p 50
rck_q_n ck_q_n_src ck_q_n 50

* code lines
rsign_i sign_i 0 1k
rsign_q sign_q 0 1k
rc0_high vdd c0 {0 < p ? 1e3 : 1e12}
rc0_low c0 0 {0 < p ? 1e12 : 1e3}
rc1_high vdd c1 {1 < p ? 1e3 : 1e12}
rc1_low c1 0 {1 < p ? 1e12 : 1e3}
rc2_high vdd c2 {2 < p ? 1e3 : 1e12}
rc2_low c2 0 {2 < p ? 1e12 : 1e3}
rc3_high vdd c3 {3 < p ? 1e3 : 1e12}
rc3_low c3 0 {3 < p ? 1e12 : 1e3}
rc4_high vdd c4 {4 < p ? 1e3 : 1e12}
rc4_low c4 0 {4 < p ? 1e12 : 1e3}
rc5_high vdd c5 {5 < p ? 1e3 : 1e12}
rc5_low c5 0 {5 < p ? 1e12 : 1e3}
rc6_high vdd c6 {6 < p ? 1e3 : 1e12}
rc6_low c6 0 {6 < p ? 1e12 : 1e3}
rc7_high vdd c7 {7 < p ? 1e3 : 1e12}
rc7_low c7 0 {7 < p ? 1e12 : 1e3}
rc8_high vdd c8 {8 < p ? 1e3 : 1e12}
rc8_low c8 0 {8 < p ? 1e12 : 1e3}
rc9_high vdd c9 {9 < p ? 1e3 : 1e12}
rc9_low c9 0 {9 < p ? 1e12 : 1e3}
rc10_high vdd c10 {10 < p ? 1e3 : 1e12}
rc10_low c10 0 {10 < p ? 1e12 : 1e3}
rc11_high vdd c11 {11 < p ? 1e3 : 1e12}
rc11_low c11 0 {11 < p ? 1e12 : 1e3}
rc12_high vdd c12 {12 < p ? 1e3 : 1e12}
rc12_low c12 0 {12 < p ? 1e12 : 1e3}
rc13_high vdd c13 {13 < p ? 1e3 : 1e12}
rc13_low c13 0 {13 < p ? 1e12 : 1e3}
rc14_high vdd c14 {14 < p ? 1e3 : 1e12}
rc14_low c14 0 {14 < p ? 1e12 : 1e3}
rc15_high vdd c15 {15 < p ? 1e3 : 1e12}
rc15_low c15 0 {15 < p ? 1e12 : 1e3}
rc16_high vdd c16 {16 < p ? 1e3 : 1e12}
rc16_low c16 0 {16 < p ? 1e12 : 1e3}
rc17_high vdd c17 {17 < p ? 1e3 : 1e12}
rc17_low c17 0 {17 < p ? 1e12 : 1e3}
rc18_high vdd c18 {18 < p ? 1e3 : 1e12}
rc18_low c18 0 {18 < p ? 1e12 : 1e3}
rc19_high vdd c19 {19 < p ? 1e3 : 1e12}
rc19_low c19 0 {19 < p ? 1e12 : 1e3}
rc20_high vdd c20 {20 < p ? 1e3 : 1e12}
rc20_low c20 0 {20 < p ? 1e12 : 1e3}
rc21_high vdd c21 {21 < p ? 1e3 : 1e12}
rc21_low c21 0 {21 < p ? 1e12 : 1e3}
rc22_high vdd c22 {22 < p ? 1e3 : 1e12}
rc22_low c22 0 {22 < p ? 1e12 : 1e3}
rc23_high vdd c23 {23 < p ? 1e3 : 1e12}
rc23_low c23 0 {23 < p ? 1e12 : 1e3}
rc24_high vdd c24 {24 < p ? 1e3 : 1e12}
rc24_low c24 0 {24 < p ? 1e12 : 1e3}
rc25_high vdd c25 {25 < p ? 1e3 : 1e12}
rc25_low c25 0 {25 < p ? 1e12 : 1e3}
rc26_high vdd c26 {26 < p ? 1e3 : 1e12}
rc26_low c26 0 {26 < p ? 1e12 : 1e3}
rc27_high vdd c27 {27 < p ? 1e3 : 1e12}
rc27_low c27 0 {27 < p ? 1e12 : 1e3}
rc28_high vdd c28 {28 < p ? 1e3 : 1e12}
rc28_low c28 0 {28 < p ? 1e12 : 1e3}
rc29_high vdd c29 {29 < p ? 1e3 : 1e12}
rc29_low c29 0 {29 < p ? 1e12 : 1e3}
rc30_high vdd c30 {30 < p ? 1e3 : 1e12}
rc30_low c30 0 {30 < p ? 1e12 : 1e3}
rc31_high vdd c31 {31 < p ? 1e3 : 1e12}
rc31_low c31 0 {31 < p ? 1e12 : 1e3}

* clocks, samplers and first divider
xclk ck_i_p ck_i_n ck_q_p ck_q_n sign_i sign_q
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23 c24 c25 c26 c27 c28 c29 c30 c31
+ din_p din_n clkd_p clkd_n q_p q_n sd1_p sd1_n c2i_p c2i_n c2q_p c2q_n
+ vcc vdd 0 vbn clock_path

* Data for D0 from the limiter's rail, 400 mVppd through 50 ohm with 35 ps
* edges, changing every 2 UI halfway between D0's sampling edges (about 40 ps
* plus p code steps after each rising source edge).
vdata_p din_p_src vcc pulse(-0.05 -0.25 {40p + p*ui/64 + ui - 17.5p} 35p 35p {2*ui - 35p} {4*ui})
vdata_n din_n_src vcc pulse(-0.25 -0.05 {40p + p*ui/64 + ui - 17.5p} 35p 35p {2*ui - 35p} {4*ui})
rdata_p din_p_src din_p 50
rdata_n din_n_src din_n 50
xcw_din_p din_p 0 cparasitic c=30f
xcw_din_n din_n 0 cparasitic c=30f

* sampler D0 into a demux_1to2 data input
xdm q_p q_n vcc 0 vbn data_input
.ends ripple_copy

* The four cases, 50 mVpp each. The runner sets part to 0 to 3 to run one
* case alone, because four small runs in parallel end sooner than one large one.
.param part=-1
.save ck_i_p_src ck_i_n_src
.if (part < 0 || part == 0)
xvcc0 ck_i_p_src ck_i_n_src ck_q_p_src ck_q_n_src vcc0_q_p vcc0_q_n
+ vcc0_vcc vcc0_vcc_die vcc0_vdd vcc0_vdd_die ripple_copy p=0 vcc_tone=50m
.save xvcc0.clkd_p xvcc0.clkd_n vcc0_q_p vcc0_q_n vcc0_vcc vcc0_vcc_die
.endif
.if (part < 0 || part == 1)
xvcc16 ck_i_p_src ck_i_n_src ck_q_p_src ck_q_n_src vcc16_q_p vcc16_q_n
+ vcc16_vcc vcc16_vcc_die vcc16_vdd vcc16_vdd_die ripple_copy p=16 vcc_tone=50m
.save xvcc16.clkd_p xvcc16.clkd_n vcc16_q_p vcc16_q_n vcc16_vcc vcc16_vcc_die
.endif
.if (part < 0 || part == 2)
xvdd0 ck_i_p_src ck_i_n_src ck_q_p_src ck_q_n_src vdd0_q_p vdd0_q_n
+ vdd0_vcc vdd0_vcc_die vdd0_vdd vdd0_vdd_die ripple_copy p=0 vdd_tone=50m
.save xvdd0.clkd_p xvdd0.clkd_n vdd0_q_p vdd0_q_n vdd0_vdd vdd0_vdd_die
.endif
.if (part < 0 || part == 3)
xvdd16 ck_i_p_src ck_i_n_src ck_q_p_src ck_q_n_src vdd16_q_p vdd16_q_n
+ vdd16_vcc vdd16_vcc_die vdd16_vdd vdd16_vdd_die ripple_copy p=16 vdd_tone=50m
.save xvdd16.clkd_p xvdd16.clkd_n vdd16_q_p vdd16_q_n vdd16_vdd vdd16_vdd_die
.endif

* A 3 ps step cap. With the clock pair and the kit's self-heating a 4 ps cap
* stopped at 1 ns in "timestep too small" at tt; a stopped part runs again at 2 ps.
* KLU: the default solver's figures to seven digits for 20% less CPU (tt); at ss_cold it
* finds no operating point, and bench/lane.py then runs the deck on the default solver
.option klu
.tran 3p {stop}
.control
run
set filetype=binary
write ripple.raw
.endc
.end
