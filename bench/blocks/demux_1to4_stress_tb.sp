* demux_1to4 headroom and stress testbench: smallest and largest input swings

* Run in a folder holding a corner header as header.spice and the kit
* .spiceinit, with ngspice -b on this deck. Then, in the same folder, run
* demux_stress.py (beside this deck) on this deck, xdut and both raw files,
* and demux_check.py 1to4 on each demux_stress_wave_*.txt.

.include header.spice
.include ../../spice/demux_1to2.sp
.include ../../spice/demux_1to4.sp

.param tb=200.94p tck2='2*tb' tck4='4*tb'
.param t0=200p tck0='t0 + tb/2'
.param ck4_delay_ps=220 ck4_delay='ck4_delay_ps*1p'
.param ck_edge=40p

* swing_scale 1 gives the smallest swings of 200 mV per side, 2 the largest
.param swing_scale=1
.param data_swing='0.2*swing_scale' ck_amp='0.1*swing_scale'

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

* divider-like clocks, 50 ohm per side, ck2 rises at bit centres and ck4
* ck4_delay later
vck2p ck2p_emf refe pulse({-ck_amp} {ck_amp} {tck0 - ck_edge/2} {ck_edge} {ck_edge} {tck2/2 - ck_edge} {tck2})
vck2n ck2n_emf refe pulse({ck_amp} {-ck_amp} {tck0 - ck_edge/2} {ck_edge} {ck_edge} {tck2/2 - ck_edge} {tck2})
rck2p ck2p_emf ck2_p 50
rck2n ck2n_emf ck2_n 50
vck4p ck4p_emf refe pulse({-ck_amp} {ck_amp} {tck0 + ck4_delay - ck_edge/2} {ck_edge} {ck_edge} {tck4/2 - ck_edge} {tck4})
vck4n ck4n_emf refe pulse({ck_amp} {-ck_amp} {tck0 + ck4_delay - ck_edge/2} {ck_edge} {ck_edge} {tck4/2 - ck_edge} {tck4})
rck4p ck4p_emf ck4_p 50
rck4n ck4n_emf ck4_n 50

* PRBS7 data as a sampler output, 375 ohm per side
vbits bits 0 pwl
+ 0.00p 0 1393.14p 0 1418.14p 1 1594.08p 1 1619.08p 0 2598.78p 0
+ 2623.78p 1 3000.66p 1 3025.66p 0 3804.42p 0 3829.42p 1 4005.36p 1
+ 4030.36p 0 4206.30p 0 4231.30p 1 4407.24p 1 4432.24p 0 5010.06p 0
+ 5035.06p 1 5813.82p 1 5838.82p 0 6215.70p 0 6240.70p 1 6416.64p 1
+ 6441.64p 0 7019.46p 0 7044.46p 1 7220.40p 1 7245.40p 0 7421.34p 0
+ 7446.34p 1 7823.22p 1 7848.22p 0 8225.10p 0 8250.10p 1 8827.92p 1
+ 8852.92p 0 9028.86p 0 9053.86p 1 9229.80p 1 9254.80p 0 9430.74p 0
+ 9455.74p 1 9631.68p 1 9656.68p 0 10033.56p 0 10058.56p 1 11038.26p 1
+ 11063.26p 0 11239.20p 0 11264.20p 1
bdp dp_emf 0 v='v(vcc) - data_swing*(1 - v(bits))'
bdn dn_emf 0 v='v(vcc) - data_swing*v(bits)'
rdp dp_emf d_p 375
rdn dn_emf d_n 375
cdp d_p 0 5f
cdn d_n 0 5f

* block under test
xdut d_p d_n ck2_p ck2_n ck4_p ck4_n q0_p q0_n q1_p q1_n q2_p q2_n q3_p q3_n vcc_dut 0 vbn demux_1to4

* lane loads, a cml_to_cmos input behind 50 um of wire on each output
xcw0p q0_p 0 cparasitic c=10f
xcw0n q0_n 0 cparasitic c=10f
xcw1p q1_p 0 cparasitic c=10f
xcw1n q1_n 0 cparasitic c=10f
xcw2p q2_p 0 cparasitic c=10f
xcw2n q2_n 0 cparasitic c=10f
xcw3p q3_p 0 cparasitic c=10f
xcw3n q3_n 0 cparasitic c=10f
cl0p q0_p 0 10f
cl0n q0_n 0 10f
cl1p q1_p 0 10f
cl1n q1_n 0 10f
cl2p q2_p 0 10f
cl2n q2_n 0 10f
cl3p q3_p 0 10f
cl3n q3_n 0 10f

.tran 1p 8n 0 2p

.control
set wr_singlescale
set wr_vecnames
set filetype=binary
foreach scale 1 2
  alterparam swing_scale = $scale
  reset
  run
  write demux_stress_{$scale}.raw
  let ck2_diff = v(ck2_p) - v(ck2_n)
  let ck4_diff = v(ck4_p) - v(ck4_n)
  let q0_diff = v(q0_p) - v(q0_n)
  let q1_diff = v(q1_p) - v(q1_n)
  let q2_diff = v(q2_p) - v(q2_n)
  let q3_diff = v(q3_p) - v(q3_n)
  wrdata demux_stress_wave_{$scale}.txt v(bits) ck2_diff ck4_diff q0_diff q1_diff q2_diff q3_diff v(q0_p) v(q0_n) v(q1_p) v(q1_n) v(q2_p) v(q2_n) v(q3_p) v(q3_n)
  destroy all
end
.endc
.end
