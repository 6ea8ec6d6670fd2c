* phase_interpolator: output phase against the I clock over all 128 codes
* Run from a folder holding .spiceinit and header.spice (a copy of one corner header):
*   PDK=ihp-sg13g2 PDK_ROOT=/opt/pdk ngspice -b $ROOT/bench/blocks/pi_code_sweep.sp
*   python3 $ROOT/bench/blocks/pi_phase.py pi_code_sweep.txt
* Code k is applied at 3 ns + k x 2 ns (code 0 from the start), through 1 kohm with 50 ps edges.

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

* code lines, the phase_code decoding of codes 0 to 127
vsign_i sign_i_drive 0 pwl(0p 0 67000p 0 67050p {vdd_cmos} 195000p {vdd_cmos} 195050p 0)
rsign_i sign_i_drive sign_i 1k
vsign_q sign_q_drive 0 pwl(0p 0 131000p 0 131050p {vdd_cmos})
rsign_q sign_q_drive sign_q 1k
vc0 c0_drive 0 pwl(0p 0 5000p 0 5050p {vdd_cmos} 69000p {vdd_cmos} 69050p 0 133000p 0 133050p
+ {vdd_cmos} 197000p {vdd_cmos} 197050p 0)
rc0 c0_drive c0 1k
vc1 c1_drive 0 pwl(0p 0 7000p 0 7050p {vdd_cmos} 71000p {vdd_cmos} 71050p 0 135000p 0 135050p
+ {vdd_cmos} 199000p {vdd_cmos} 199050p 0)
rc1 c1_drive c1 1k
vc2 c2_drive 0 pwl(0p 0 9000p 0 9050p {vdd_cmos} 73000p {vdd_cmos} 73050p 0 137000p 0 137050p
+ {vdd_cmos} 201000p {vdd_cmos} 201050p 0)
rc2 c2_drive c2 1k
vc3 c3_drive 0 pwl(0p 0 11000p 0 11050p {vdd_cmos} 75000p {vdd_cmos} 75050p 0 139000p 0 139050p
+ {vdd_cmos} 203000p {vdd_cmos} 203050p 0)
rc3 c3_drive c3 1k
vc4 c4_drive 0 pwl(0p 0 13000p 0 13050p {vdd_cmos} 77000p {vdd_cmos} 77050p 0 141000p 0 141050p
+ {vdd_cmos} 205000p {vdd_cmos} 205050p 0)
rc4 c4_drive c4 1k
vc5 c5_drive 0 pwl(0p 0 15000p 0 15050p {vdd_cmos} 79000p {vdd_cmos} 79050p 0 143000p 0 143050p
+ {vdd_cmos} 207000p {vdd_cmos} 207050p 0)
rc5 c5_drive c5 1k
vc6 c6_drive 0 pwl(0p 0 17000p 0 17050p {vdd_cmos} 81000p {vdd_cmos} 81050p 0 145000p 0 145050p
+ {vdd_cmos} 209000p {vdd_cmos} 209050p 0)
rc6 c6_drive c6 1k
vc7 c7_drive 0 pwl(0p 0 19000p 0 19050p {vdd_cmos} 83000p {vdd_cmos} 83050p 0 147000p 0 147050p
+ {vdd_cmos} 211000p {vdd_cmos} 211050p 0)
rc7 c7_drive c7 1k
vc8 c8_drive 0 pwl(0p 0 21000p 0 21050p {vdd_cmos} 85000p {vdd_cmos} 85050p 0 149000p 0 149050p
+ {vdd_cmos} 213000p {vdd_cmos} 213050p 0)
rc8 c8_drive c8 1k
vc9 c9_drive 0 pwl(0p 0 23000p 0 23050p {vdd_cmos} 87000p {vdd_cmos} 87050p 0 151000p 0 151050p
+ {vdd_cmos} 215000p {vdd_cmos} 215050p 0)
rc9 c9_drive c9 1k
vc10 c10_drive 0 pwl(0p 0 25000p 0 25050p {vdd_cmos} 89000p {vdd_cmos} 89050p 0 153000p 0
+ 153050p {vdd_cmos} 217000p {vdd_cmos} 217050p 0)
rc10 c10_drive c10 1k
vc11 c11_drive 0 pwl(0p 0 27000p 0 27050p {vdd_cmos} 91000p {vdd_cmos} 91050p 0 155000p 0
+ 155050p {vdd_cmos} 219000p {vdd_cmos} 219050p 0)
rc11 c11_drive c11 1k
vc12 c12_drive 0 pwl(0p 0 29000p 0 29050p {vdd_cmos} 93000p {vdd_cmos} 93050p 0 157000p 0
+ 157050p {vdd_cmos} 221000p {vdd_cmos} 221050p 0)
rc12 c12_drive c12 1k
vc13 c13_drive 0 pwl(0p 0 31000p 0 31050p {vdd_cmos} 95000p {vdd_cmos} 95050p 0 159000p 0
+ 159050p {vdd_cmos} 223000p {vdd_cmos} 223050p 0)
rc13 c13_drive c13 1k
vc14 c14_drive 0 pwl(0p 0 33000p 0 33050p {vdd_cmos} 97000p {vdd_cmos} 97050p 0 161000p 0
+ 161050p {vdd_cmos} 225000p {vdd_cmos} 225050p 0)
rc14 c14_drive c14 1k
vc15 c15_drive 0 pwl(0p 0 35000p 0 35050p {vdd_cmos} 99000p {vdd_cmos} 99050p 0 163000p 0
+ 163050p {vdd_cmos} 227000p {vdd_cmos} 227050p 0)
rc15 c15_drive c15 1k
vc16 c16_drive 0 pwl(0p 0 37000p 0 37050p {vdd_cmos} 101000p {vdd_cmos} 101050p 0 165000p 0
+ 165050p {vdd_cmos} 229000p {vdd_cmos} 229050p 0)
rc16 c16_drive c16 1k
vc17 c17_drive 0 pwl(0p 0 39000p 0 39050p {vdd_cmos} 103000p {vdd_cmos} 103050p 0 167000p 0
+ 167050p {vdd_cmos} 231000p {vdd_cmos} 231050p 0)
rc17 c17_drive c17 1k
vc18 c18_drive 0 pwl(0p 0 41000p 0 41050p {vdd_cmos} 105000p {vdd_cmos} 105050p 0 169000p 0
+ 169050p {vdd_cmos} 233000p {vdd_cmos} 233050p 0)
rc18 c18_drive c18 1k
vc19 c19_drive 0 pwl(0p 0 43000p 0 43050p {vdd_cmos} 107000p {vdd_cmos} 107050p 0 171000p 0
+ 171050p {vdd_cmos} 235000p {vdd_cmos} 235050p 0)
rc19 c19_drive c19 1k
vc20 c20_drive 0 pwl(0p 0 45000p 0 45050p {vdd_cmos} 109000p {vdd_cmos} 109050p 0 173000p 0
+ 173050p {vdd_cmos} 237000p {vdd_cmos} 237050p 0)
rc20 c20_drive c20 1k
vc21 c21_drive 0 pwl(0p 0 47000p 0 47050p {vdd_cmos} 111000p {vdd_cmos} 111050p 0 175000p 0
+ 175050p {vdd_cmos} 239000p {vdd_cmos} 239050p 0)
rc21 c21_drive c21 1k
vc22 c22_drive 0 pwl(0p 0 49000p 0 49050p {vdd_cmos} 113000p {vdd_cmos} 113050p 0 177000p 0
+ 177050p {vdd_cmos} 241000p {vdd_cmos} 241050p 0)
rc22 c22_drive c22 1k
vc23 c23_drive 0 pwl(0p 0 51000p 0 51050p {vdd_cmos} 115000p {vdd_cmos} 115050p 0 179000p 0
+ 179050p {vdd_cmos} 243000p {vdd_cmos} 243050p 0)
rc23 c23_drive c23 1k
vc24 c24_drive 0 pwl(0p 0 53000p 0 53050p {vdd_cmos} 117000p {vdd_cmos} 117050p 0 181000p 0
+ 181050p {vdd_cmos} 245000p {vdd_cmos} 245050p 0)
rc24 c24_drive c24 1k
vc25 c25_drive 0 pwl(0p 0 55000p 0 55050p {vdd_cmos} 119000p {vdd_cmos} 119050p 0 183000p 0
+ 183050p {vdd_cmos} 247000p {vdd_cmos} 247050p 0)
rc25 c25_drive c25 1k
vc26 c26_drive 0 pwl(0p 0 57000p 0 57050p {vdd_cmos} 121000p {vdd_cmos} 121050p 0 185000p 0
+ 185050p {vdd_cmos} 249000p {vdd_cmos} 249050p 0)
rc26 c26_drive c26 1k
vc27 c27_drive 0 pwl(0p 0 59000p 0 59050p {vdd_cmos} 123000p {vdd_cmos} 123050p 0 187000p 0
+ 187050p {vdd_cmos} 251000p {vdd_cmos} 251050p 0)
rc27 c27_drive c27 1k
vc28 c28_drive 0 pwl(0p 0 61000p 0 61050p {vdd_cmos} 125000p {vdd_cmos} 125050p 0 189000p 0
+ 189050p {vdd_cmos} 253000p {vdd_cmos} 253050p 0)
rc28 c28_drive c28 1k
vc29 c29_drive 0 pwl(0p 0 63000p 0 63050p {vdd_cmos} 127000p {vdd_cmos} 127050p 0 191000p 0
+ 191050p {vdd_cmos} 255000p {vdd_cmos} 255050p 0)
rc29 c29_drive c29 1k
vc30 c30_drive 0 pwl(0p 0 65000p 0 65050p {vdd_cmos} 129000p {vdd_cmos} 129050p 0 193000p 0
+ 193050p {vdd_cmos} 257000p {vdd_cmos} 257050p 0)
rc30 c30_drive c30 1k
vc31 c31_drive 0 pwl(0p 0 67000p 0 67050p {vdd_cmos} 131000p {vdd_cmos} 131050p 0 195000p 0
+ 195050p {vdd_cmos})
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

.tran 5p 259n
.control
run
rusage totaltime
wrdata pi_code_sweep.txt v(ck_i_p)-v(ck_i_n) v(out_p)-v(out_n) v(out_p) v(out_n)
.endc
.end
