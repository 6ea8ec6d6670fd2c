* word_divider device voltages on the word clock driver, with one demux_1to8
* Run from a folder holding the kit .spiceinit and a corner header copied to header.spice:
*   PDK=ihp-sg13g2 PDK_ROOT=/opt/pdk ngspice -b /work/main/bench/blocks/word_divider_stress.sp
*   python3 /work/main/bench/blocks/word_divider_stress.py word_divider_stress.raw
* Rails, clock source and driver are those of bench/demux.sp. One demux_1to8
* takes line 0 of that bench, and the other fifteen are stood in for by their
* clock splitters (with their ck and ckb loads) and their ld inputs, so the
* clock spine, the ld line and the die rail carry about the bench's load.

.include header.spice
.include ../../spice/word_clock_driver.sp
.include ../../spice/demux_1to8.sp
.include ../../spice/word_divider.sp

.param period=803.755p
.param first_rise=1n
.param driver_delay=230p
.param swing=0.1
.param edge=60p
.csparam half={vdd_cmos/2}
.csparam ck_mid={vdd-1.05}
.option noopiter reltol=2e-3 vntol=1e-4 abstol=1e-10 trtol=10

* Clock splitter and ld input of one demux_1to8, count times over. Flops, enable
* latches and wire on ck and ckb are lumped, about 30 fF a block.
.subckt other_blocks clk ld vdd gnd count=15
xc1p a clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m={count}
xc1n a clk gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m={count}
xc1tn clk vdd b gnd sg13_lv_nmos w=0.15u l=0.13u ng=1 m={count}
xc1tp clk gnd b vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m={count}
xc2ap a2 b vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m={count}
xc2an a2 b gnd gnd sg13_lv_nmos w=0.4u l=0.13u ng=1 m={count}
xc2bp b2 a vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m={count}
xc2bn b2 a gnd gnd sg13_lv_nmos w=0.4u l=0.13u ng=1 m={count}
xc3ap ck a2 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 m={count}
xc3an ck a2 gnd gnd sg13_lv_nmos w=1.5u l=0.13u ng=1 m={count}
xc3bp ckb b2 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 m={count}
xc3bn ckb b2 gnd gnd sg13_lv_nmos w=1.5u l=0.13u ng=1 m={count}
xc2xp a2 b2 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m={count}
xc2xn a2 b2 gnd gnd sg13_lv_nmos w=0.2u l=0.13u ng=1 m={count}
xc2yp b2 a2 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m={count}
xc2yn b2 a2 gnd gnd sg13_lv_nmos w=0.2u l=0.13u ng=1 m={count}
xc3xp ck ckb vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m={count}
xc3xn ck ckb gnd gnd sg13_lv_nmos w=0.4u l=0.13u ng=1 m={count}
xc3yp ckb ck vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m={count}
xc3yn ckb ck gnd gnd sg13_lv_nmos w=0.4u l=0.13u ng=1 m={count}
xcw_clk clk gnd cparasitic c={count*1f}
xcw_a a gnd cparasitic c={count*0.5f}
xcw_b b gnd cparasitic c={count*0.5f}
xcw_a2 a2 gnd cparasitic c={count*1f}
xcw_b2 b2 gnd cparasitic c={count*1f}
xcw_ck ck gnd cparasitic c={count*30f}
xcw_ckb ckb gnd cparasitic c={count*30f}
xlp ld_gate ld vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m={count}
xln ld_gate ld gnd gnd sg13_lv_nmos w=0.45u l=0.13u ng=1 m={count}
.ends other_blocks

* rails through the package, on-die decoupling
vvdd vdd_pad 0 {vdd_cmos}
rvdd vdd_pad vdd_pkg 0.5
lvdd vdd_pkg vdd 1n
xcdvdd vdd 0 cap_cmim w=250u l=250u
vvcc vcc_pad 0 {vdd}
rvcc vcc_pad vcc_pkg 0.5
lvcc vcc_pkg vcc 1n
xcdvcc vcc 0 cap_cmim w=100u l=100u
videmux vdd vdd_ip 0

* tail bias
ibias vcc vbn 100u
xmbias vbn vbn 0 0 sg13_lv_nmos w=10u l=1u ng=1

* lower-level clock, placed as in bench/demux.sp
vckcm ck_cm 0 {vdd-1.05}
vckp ckp_src ck_cm pwl(0 0 {edge/2} {swing} {period/2-edge/2} {swing} {period/2+edge/2} {-swing}
+ {period-edge/2} {-swing} {period} 0) r=0 td={first_rise-driver_delay}
vckn ckn_src ck_cm pwl(0 0 {edge/2} {-swing} {period/2-edge/2} {-swing} {period/2+edge/2} {swing}
+ {period-edge/2} {swing} {period} 0) r=0 td={first_rise-driver_delay}
rckp ckp_src ck_p 50
rckn ckn_src ck_n 50
xdriver ck_p ck_n clk vcc vdd 0 vbn word_clock_driver
xcwclk clk 0 cparasitic c=150f

* line 0 of bench/demux.sp
vd0 d0_src 0 pwl(0n 0 5.2307n 0 5.3107n {vdd_cmos} 6.3344n {vdd_cmos} 6.4144n 0 10.053n 0
+ 10.133n {vdd_cmos} 11.661n {vdd_cmos} 11.741n 0 14.876n 0 14.956n {vdd_cmos}
+ 15.979n {vdd_cmos} 16.059n 0 16.483n 0 16.563n {vdd_cmos} 17.587n {vdd_cmos} 17.667n 0
+ 19.698n 0 19.778n {vdd_cmos})
rd0 d0_src d0 50
xcwd0 d0 0 cparasitic c=20f

* blocks and loads
xdivider clk ld wclk vdd_ip 0 word_divider
xcwld ld 0 cparasitic c=120f
xcwwclk wclk 0 cparasitic c=150f
xdemux0 d0 clk ld q0 q1 q2 q3 q4 q5 q6 q7 vdd_ip 0 demux_1to8
xcwq0 q0 0 cparasitic c=15f
xcwq1 q1 0 cparasitic c=15f
xcwq2 q2 0 cparasitic c=15f
xcwq3 q3 0 cparasitic c=15f
xcwq4 q4 0 cparasitic c=15f
xcwq5 q5 0 cparasitic c=15f
xcwq6 q6 0 cparasitic c=15f
xcwq7 q7 0 cparasitic c=15f
xothers clk ld vdd_ip 0 other_blocks count=15

.control
let tsrc = -1
let tclk = -1
tran 5p 3.6n 0 50p
meas tran tsrc when v(ckp_src)=$&ck_mid fall=3
meas tran tclk when v(clk)=$&half fall=1 from=$&tsrc
let delay = tclk - tsrc
if (tsrc < 0) | (tclk < 0) | (delay < 50e-12) | (delay > 700e-12)
  echo "ERROR: no word clock delay measured"
else
  let driver_fall_delay_ps = delay*1e12
  print driver_fall_delay_ps
  alterparam driver_delay = $&delay
  reset
  * The step is held to 5 ps. At the bench's 50 ps the trapezoidal rule rings
  * on the clock nodes after each edge, and they read tens of millivolts
  * further past the rails than they go.
  tran 5p 23.3n 0 5p
  set filetype=binary
  write word_divider_stress.raw
end
.endc

.end
