* phase_interpolator: device ratings and tail headroom over code steps
* Run from a folder holding .spiceinit and header.spice (a copy of one corner header):
*   PDK=ihp-sg13g2 PDK_ROOT=/opt/pdk ngspice -b $ROOT/bench/blocks/pi_stress.sp
*   python3 $ROOT/bench/blocks/pi_stress.py pi_stress.raw
* Codes 0 16 29-34 48 61-66 80 93-98 112 125-127 0, one every 0.8 ns from 2.8 ns:
* every sign state, every quadrant crossing and jumps of up to 16 codes inside a quadrant.

.include header.spice
.include ../../spice/phase_interpolator.sp
.options noinit

* clock input of one latch, a clock pair under a stand-in upper pair
.subckt latch_clock_load ck_p ck_n vcc gnd vbn nx=4 tail=40
xq_track track ck_p tail gnd npn13G2 Nx={nx}
xq_hold hold ck_n tail gnd npn13G2 Nx={nx}
xtail tail vbn gnd gnd sg13_lv_nmos w=10u l=1u ng=1 m={tail}
xq_upper_track vcc upper track gnd npn13G2 Nx={nx}
xq_upper_hold vcc upper hold gnd npn13G2 Nx={nx}
vupper vcc upper 0.2
.ends latch_clock_load

* rails through the package path
vsup sup 0 {vdd}
rpkg sup pkg 0.5
lpkg pkg vcc 1n
cdec vcc 0 200p
vsupd supd 0 {vdd_cmos}
rpkgd supd pkgd 0.5
lpkgd pkgd vdd 1n
cdecd vdd 0 100p

* bias: 100 uA into one diode-connected tail unit
iref 0 vbn 100u
xref vbn vbn 0 0 sg13_lv_nmos w=10u l=1u ng=1

* Quadrature clocks, 400 mVppd EMF through 50 ohm a side. Q starts a quarter
* period late, so every source sits at its common mode at the operating point.
.param fck=4.977e9
vip src_i_p 0 dc {vdd-0.2} sin({vdd-0.2} 0.1 {fck} 0 0 0)
vin src_i_n 0 dc {vdd-0.2} sin({vdd-0.2} -0.1 {fck} 0 0 0)
vqp src_q_p 0 dc {vdd-0.2} sin({vdd-0.2} 0.1 {fck} {0.25/fck} 0 0)
vqn src_q_n 0 dc {vdd-0.2} sin({vdd-0.2} -0.1 {fck} {0.25/fck} 0 0)
rip src_i_p ck_i_p 50
rin src_i_n ck_i_n 50
rqp src_q_p ck_q_p 50
rqn src_q_n ck_q_n 50

* code lines
vsign_i sign_i_drive 0 pwl(0p 0 6000p 0 6050p {vdd_cmos} 17200p {vdd_cmos} 17250p 0)
rsign_i sign_i_drive sign_i 1k
vsign_q sign_q_drive 0 pwl(0p 0 11600p 0 11650p {vdd_cmos} 22800p {vdd_cmos} 22850p 0)
rsign_q sign_q_drive sign_q 1k
vc0 c0_drive 0 pwl(0p 0 2800p 0 2850p {vdd_cmos} 6800p {vdd_cmos} 6850p 0 12400p 0 12450p
+ {vdd_cmos} 18000p {vdd_cmos} 18050p 0)
rc0 c0_drive c0 1k
vc1 c1_drive 0 pwl(0p 0 2800p 0 2850p {vdd_cmos} 7600p {vdd_cmos} 7650p 0 13200p 0 13250p
+ {vdd_cmos} 18800p {vdd_cmos} 18850p 0)
rc1 c1_drive c1 1k
vc2 c2_drive 0 pwl(0p 0 2800p 0 2850p {vdd_cmos} 8400p {vdd_cmos} 8450p 0 14000p 0 14050p
+ {vdd_cmos} 19600p {vdd_cmos} 19650p 0)
rc2 c2_drive c2 1k
vc3 c3_drive 0 pwl(0p 0 2800p 0 2850p {vdd_cmos} 8400p {vdd_cmos} 8450p 0 14000p 0 14050p
+ {vdd_cmos} 19600p {vdd_cmos} 19650p 0)
rc3 c3_drive c3 1k
vc4 c4_drive 0 pwl(0p 0 2800p 0 2850p {vdd_cmos} 8400p {vdd_cmos} 8450p 0 14000p 0 14050p
+ {vdd_cmos} 19600p {vdd_cmos} 19650p 0)
rc4 c4_drive c4 1k
vc5 c5_drive 0 pwl(0p 0 2800p 0 2850p {vdd_cmos} 8400p {vdd_cmos} 8450p 0 14000p 0 14050p
+ {vdd_cmos} 19600p {vdd_cmos} 19650p 0)
rc5 c5_drive c5 1k
vc6 c6_drive 0 pwl(0p 0 2800p 0 2850p {vdd_cmos} 8400p {vdd_cmos} 8450p 0 14000p 0 14050p
+ {vdd_cmos} 19600p {vdd_cmos} 19650p 0)
rc6 c6_drive c6 1k
vc7 c7_drive 0 pwl(0p 0 2800p 0 2850p {vdd_cmos} 8400p {vdd_cmos} 8450p 0 14000p 0 14050p
+ {vdd_cmos} 19600p {vdd_cmos} 19650p 0)
rc7 c7_drive c7 1k
vc8 c8_drive 0 pwl(0p 0 2800p 0 2850p {vdd_cmos} 8400p {vdd_cmos} 8450p 0 14000p 0 14050p
+ {vdd_cmos} 19600p {vdd_cmos} 19650p 0)
rc8 c8_drive c8 1k
vc9 c9_drive 0 pwl(0p 0 2800p 0 2850p {vdd_cmos} 8400p {vdd_cmos} 8450p 0 14000p 0 14050p
+ {vdd_cmos} 19600p {vdd_cmos} 19650p 0)
rc9 c9_drive c9 1k
vc10 c10_drive 0 pwl(0p 0 2800p 0 2850p {vdd_cmos} 8400p {vdd_cmos} 8450p 0 14000p 0 14050p
+ {vdd_cmos} 19600p {vdd_cmos} 19650p 0)
rc10 c10_drive c10 1k
vc11 c11_drive 0 pwl(0p 0 2800p 0 2850p {vdd_cmos} 8400p {vdd_cmos} 8450p 0 14000p 0 14050p
+ {vdd_cmos} 19600p {vdd_cmos} 19650p 0)
rc11 c11_drive c11 1k
vc12 c12_drive 0 pwl(0p 0 2800p 0 2850p {vdd_cmos} 8400p {vdd_cmos} 8450p 0 14000p 0 14050p
+ {vdd_cmos} 19600p {vdd_cmos} 19650p 0)
rc12 c12_drive c12 1k
vc13 c13_drive 0 pwl(0p 0 2800p 0 2850p {vdd_cmos} 8400p {vdd_cmos} 8450p 0 14000p 0 14050p
+ {vdd_cmos} 19600p {vdd_cmos} 19650p 0)
rc13 c13_drive c13 1k
vc14 c14_drive 0 pwl(0p 0 2800p 0 2850p {vdd_cmos} 8400p {vdd_cmos} 8450p 0 14000p 0 14050p
+ {vdd_cmos} 19600p {vdd_cmos} 19650p 0)
rc14 c14_drive c14 1k
vc15 c15_drive 0 pwl(0p 0 2800p 0 2850p {vdd_cmos} 8400p {vdd_cmos} 8450p 0 14000p 0 14050p
+ {vdd_cmos} 19600p {vdd_cmos} 19650p 0)
rc15 c15_drive c15 1k
vc16 c16_drive 0 pwl(0p 0 3600p 0 3650p {vdd_cmos} 9200p {vdd_cmos} 9250p 0 14800p 0 14850p
+ {vdd_cmos} 20400p {vdd_cmos} 20450p 0)
rc16 c16_drive c16 1k
vc17 c17_drive 0 pwl(0p 0 3600p 0 3650p {vdd_cmos} 9200p {vdd_cmos} 9250p 0 14800p 0 14850p
+ {vdd_cmos} 20400p {vdd_cmos} 20450p 0)
rc17 c17_drive c17 1k
vc18 c18_drive 0 pwl(0p 0 3600p 0 3650p {vdd_cmos} 9200p {vdd_cmos} 9250p 0 14800p 0 14850p
+ {vdd_cmos} 20400p {vdd_cmos} 20450p 0)
rc18 c18_drive c18 1k
vc19 c19_drive 0 pwl(0p 0 3600p 0 3650p {vdd_cmos} 9200p {vdd_cmos} 9250p 0 14800p 0 14850p
+ {vdd_cmos} 20400p {vdd_cmos} 20450p 0)
rc19 c19_drive c19 1k
vc20 c20_drive 0 pwl(0p 0 3600p 0 3650p {vdd_cmos} 9200p {vdd_cmos} 9250p 0 14800p 0 14850p
+ {vdd_cmos} 20400p {vdd_cmos} 20450p 0)
rc20 c20_drive c20 1k
vc21 c21_drive 0 pwl(0p 0 3600p 0 3650p {vdd_cmos} 9200p {vdd_cmos} 9250p 0 14800p 0 14850p
+ {vdd_cmos} 20400p {vdd_cmos} 20450p 0)
rc21 c21_drive c21 1k
vc22 c22_drive 0 pwl(0p 0 3600p 0 3650p {vdd_cmos} 9200p {vdd_cmos} 9250p 0 14800p 0 14850p
+ {vdd_cmos} 20400p {vdd_cmos} 20450p 0)
rc22 c22_drive c22 1k
vc23 c23_drive 0 pwl(0p 0 3600p 0 3650p {vdd_cmos} 9200p {vdd_cmos} 9250p 0 14800p 0 14850p
+ {vdd_cmos} 20400p {vdd_cmos} 20450p 0)
rc23 c23_drive c23 1k
vc24 c24_drive 0 pwl(0p 0 3600p 0 3650p {vdd_cmos} 9200p {vdd_cmos} 9250p 0 14800p 0 14850p
+ {vdd_cmos} 20400p {vdd_cmos} 20450p 0)
rc24 c24_drive c24 1k
vc25 c25_drive 0 pwl(0p 0 3600p 0 3650p {vdd_cmos} 9200p {vdd_cmos} 9250p 0 14800p 0 14850p
+ {vdd_cmos} 20400p {vdd_cmos} 20450p 0)
rc25 c25_drive c25 1k
vc26 c26_drive 0 pwl(0p 0 3600p 0 3650p {vdd_cmos} 9200p {vdd_cmos} 9250p 0 14800p 0 14850p
+ {vdd_cmos} 20400p {vdd_cmos} 20450p 0)
rc26 c26_drive c26 1k
vc27 c27_drive 0 pwl(0p 0 3600p 0 3650p {vdd_cmos} 9200p {vdd_cmos} 9250p 0 14800p 0 14850p
+ {vdd_cmos} 20400p {vdd_cmos} 20450p 0)
rc27 c27_drive c27 1k
vc28 c28_drive 0 pwl(0p 0 3600p 0 3650p {vdd_cmos} 9200p {vdd_cmos} 9250p 0 14800p 0 14850p
+ {vdd_cmos} 20400p {vdd_cmos} 20450p 0)
rc28 c28_drive c28 1k
vc29 c29_drive 0 pwl(0p 0 4400p 0 4450p {vdd_cmos} 10000p {vdd_cmos} 10050p 0 15600p 0 15650p
+ {vdd_cmos} 21200p {vdd_cmos} 21250p 0)
rc29 c29_drive c29 1k
vc30 c30_drive 0 pwl(0p 0 5200p 0 5250p {vdd_cmos} 10800p {vdd_cmos} 10850p 0 16400p 0 16450p
+ {vdd_cmos} 22000p {vdd_cmos} 22050p 0)
rc30 c30_drive c30 1k
vc31 c31_drive 0 pwl(0p 0 6000p 0 6050p {vdd_cmos} 11600p {vdd_cmos} 11650p 0 17200p 0 17250p
+ {vdd_cmos} 22800p {vdd_cmos} 22850p 0)
rc31 c31_drive c31 1k

xpi ck_i_p ck_i_n ck_q_p ck_q_n sign_i sign_q
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15
+ c16 c17 c18 c19 c20 c21 c22 c23 c24 c25 c26 c27 c28 c29 c30 c31
+ out_p out_n vcc vdd 0 vbn phase_interpolator

* lane load: two samplers (master and slave clock pairs), the divider, 200 um of wire
vload vload 0 {vdd}
xs0_master out_p out_n vload 0 vbn latch_clock_load
xs0_slave out_n out_p vload 0 vbn latch_clock_load
xs1_master out_n out_p vload 0 vbn latch_clock_load
xs1_slave out_p out_n vload 0 vbn latch_clock_load
xdiv_master out_p out_n vload 0 vbn latch_clock_load nx=1 tail=6
xdiv_slave out_n out_p vload 0 vbn latch_clock_load nx=1 tail=6
xw_out_p out_p 0 cparasitic c=40f
xw_out_n out_n 0 cparasitic c=40f

.tran 4p 23.6n
.control
run
rusage totaltime
set filetype=ascii
write pi_stress.raw
.endc
.end
