* demux_1to2 testbench: PRBS7 at 4.977 Gb/s, 2.488 GHz clock, lane loads

* Run in a folder holding a corner header as header.spice and the kit
* .spiceinit, with ngspice -b on this deck. Then, in the same folder, run
* demux_check.py 1to2 demux_1to2_wave.txt (the script sits beside this deck).

.include header.spice
.include ../../spice/demux_1to2.sp

.param tb=200.94p tck='2*tb' tck_load='4*tb'
.param t0=200p tck0='t0 + tb/2'
.param data_swing=0.2 ck_amp=0.1

* supplies through the package path
vsupply supply 0 dc {vdd}
rpkg supply pkg 0.5
lpkg pkg vcc 1n
cdecap vcc 0 200p
vdut vcc vcc_dut 0
vcmos vdd 0 dc {vdd_cmos}

* bias, one tail unit fed with 100 uA
iref vdd vbn 100u
xmbias vbn vbn 0 0 sg13_lv_nmos w=10u l=1u ng=1

* lower clock level, one base-emitter drop below the upper level
vrefb vcc refb 0.15
xqref vcc refb refe 0 npn13G2 Nx=1
iref_e refe 0 1m

* sine clocks at the smallest swing, 50 ohm per side, ck rises at bit centres
bckp ckp_emf 0 v='v(refe) + ck_amp*sin(2*pi*(time - tck0)/tck)'
bckn ckn_emf 0 v='v(refe) - ck_amp*sin(2*pi*(time - tck0)/tck)'
rckp ckp_emf ck_p 50
rckn ckn_emf ck_n 50
bcklp cklp_emf 0 v='v(refe) + ck_amp*sin(2*pi*(time - tck0 - tb)/tck_load)'
bckln ckln_emf 0 v='v(refe) - ck_amp*sin(2*pi*(time - tck0 - tb)/tck_load)'
rcklp cklp_emf ck_load_p 50
rckln ckln_emf ck_load_n 50

* PRBS7 as a sampler output, 375 ohm per side
vbits bits 0 pwl
+ 0.00p 0 1393.14p 0 1418.14p 1 1594.08p 1 1619.08p 0 2598.78p 0
+ 2623.78p 1 3000.66p 1 3025.66p 0 3804.42p 0 3829.42p 1 4005.36p 1
+ 4030.36p 0 4206.30p 0 4231.30p 1 4407.24p 1 4432.24p 0 5010.06p 0
+ 5035.06p 1 5813.82p 1 5838.82p 0 6215.70p 0 6240.70p 1 6416.64p 1
+ 6441.64p 0 7019.46p 0 7044.46p 1 7220.40p 1 7245.40p 0 7421.34p 0
+ 7446.34p 1 7823.22p 1 7848.22p 0 8225.10p 0 8250.10p 1 8827.92p 1
+ 8852.92p 0 9028.86p 0 9053.86p 1 9229.80p 1 9254.80p 0 9430.74p 0
+ 9455.74p 1 9631.68p 1 9656.68p 0 10033.56p 0 10058.56p 1 11038.26p 1
+ 11063.26p 0 11239.20p 0 11264.20p 1 11440.14p 1 11465.14p 0 12243.90p 0
+ 12268.90p 1 12846.72p 1 12871.72p 0 13449.54p 0 13474.54p 1 13650.48p 1
+ 13675.48p 0 14052.36p 0 14077.36p 1 14253.30p 1 14278.30p 0
bdp dp_emf 0 v='v(vcc) - data_swing*(1 - v(bits))'
bdn dn_emf 0 v='v(vcc) - data_swing*v(bits)'
rdp dp_emf d_p 375
rdn dn_emf d_n 375
cdp d_p 0 5f
cdn d_n 0 5f

* block under test
xdut d_p d_n ck_p ck_n qa_p qa_n qb_p qb_n vcc_dut 0 vbn demux_1to2

* lane loads, a second-stage demux_1to2 behind 50 um of wire on each output
xcwap qa_p 0 cparasitic c=10f
xcwan qa_n 0 cparasitic c=10f
xcwbp qb_p 0 cparasitic c=10f
xcwbn qb_n 0 cparasitic c=10f
xloada qa_p qa_n ck_load_p ck_load_n la0_p la0_n la1_p la1_n vcc 0 vbn demux_1to2
xloadb qb_p qb_n ck_load_p ck_load_n lb0_p lb0_n lb1_p lb1_n vcc 0 vbn demux_1to2
cla0p la0_p 0 20f
cla0n la0_n 0 20f
cla1p la1_p 0 20f
cla1n la1_n 0 20f
clb0p lb0_p 0 20f
clb0n lb0_n 0 20f
clb1p lb1_p 0 20f
clb1n lb1_n 0 20f

.tran 1p 14.6n 0 2p

.control
run
meas tran icc_a avg i(vdut) from=2n to=14.5n
let ck_diff = v(ck_p) - v(ck_n)
let qa_diff = v(qa_p) - v(qa_n)
let qb_diff = v(qb_p) - v(qb_n)
let d_diff = v(d_p) - v(d_n)
set wr_singlescale
set wr_vecnames
wrdata demux_1to2_wave.txt v(bits) d_diff ck_diff qa_diff qb_diff v(qa_p) v(qa_n) v(qb_p) v(qb_n) v(vcc_dut)
.endc
.end
