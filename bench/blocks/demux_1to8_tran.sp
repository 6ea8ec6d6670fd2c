* demux_1to8 and word_divider at 1.244 GHz: currents, pin capacitances and ld slack
* Run from a folder holding .spiceinit and header.spice (a copy of one corner header):
*   PDK=ihp-sg13g2 PDK_ROOT=/opt/pdk ngspice -b /work/main/bench/blocks/demux_1to8_tran.sp
*   python3 /work/main/bench/blocks/demux_1to8_stress.py demux_1to8_tran.raw
* One demux_1to8 with PRBS7 data and the word_divider run for four words from a
* CMOS clock through 50 ohm, with the word register loaded every eight periods.
* The ld line carries its wire and the enable inputs of the fifteen other
* blocks. Currents and pin charges are averaged over the last three words, and
* every node is written out for the stress script.

.include header.spice
.include ../../spice/demux_1to8.sp
.include ../../spice/word_divider.sp

.param tck=803.755p
.param first=1n
.param cedge=60p
.csparam vdd_cmos=vdd_cmos

* rails, each block on its own ammeter
vsup sup 0 {vdd_cmos}
rpkg sup pkg 0.5
lpkg pkg vdd 1n
xcd vdd 0 cap_cmim w=100u l=100u
vidut vdd vdd_dut 0
vidiv vdd vdd_div 0

* word clock, with the other fifteen blocks' clock pins as wire-like load
vck ck_src 0 pulse(0 {vdd_cmos} {first-cedge/2} {cedge} {cedge} {tck/2-cedge} {tck})
rck ck_src clk_net 50
xcwck clk_net 0 cparasitic c=200f
viclk clk_net clk 0
vicdiv clk_net clk_div 0

* PRBS7 line, bit n centred on clock rise n, 80 ps edges at the falling edges
vd d_src 0 pwl(0n 0 5.3807n 0 5.4607n {vdd_cmos} 6.1844n {vdd_cmos} 6.2644n 0 10.203n 0
+ 10.283n {vdd_cmos} 11.811n {vdd_cmos} 11.891n 0 15.026n 0 15.106n {vdd_cmos}
+ 15.829n {vdd_cmos} 15.909n 0 16.633n 0 16.713n {vdd_cmos} 17.437n {vdd_cmos} 17.517n 0
+ 19.848n 0 19.928n {vdd_cmos} 23.063n {vdd_cmos} 23.143n 0 24.671n 0 24.751n {vdd_cmos}
+ 25.475n {vdd_cmos} 25.555n 0 27.886n 0 27.966n {vdd_cmos} 28.69n {vdd_cmos} 28.77n 0 29.493n 0
+ 29.573n {vdd_cmos})
rd d_src d_net 50
xcwd d_net 0 cparasitic c=20f
vid d_net d 0

* blocks and loads
xdut d clk ld q0 q1 q2 q3 q4 q5 q6 q7 vdd_dut 0 demux_1to8
xdiv clk_div ld wclk vdd_div 0 word_divider
xcwld ld 0 cparasitic c=150f          $ 600 um of line and fifteen enable inputs
xcwwclk wclk 0 cparasitic c=150f
xcwq0 q0 0 cparasitic c=15f
xcwq1 q1 0 cparasitic c=15f
xcwq2 q2 0 cparasitic c=15f
xcwq3 q3 0 cparasitic c=15f
xcwq4 q4 0 cparasitic c=15f
xcwq5 q5 0 cparasitic c=15f
xcwq6 q6 0 cparasitic c=15f
xcwq7 q7 0 cparasitic c=15f

.control
let tck = 803.755e-12
let first = 1e-9
let tstop = first + 36*tck
tran 5p $&tstop 0 5p
set filetype=binary
write demux_1to8_tran.raw
let half = vdd_cmos/2
let tw0 = first + 11.5*tck
let tw1 = tw0 + 24*tck

* supply currents over three words
meas tran idut avg i(vidut) from=$&tw0 to=$&tw1 > /dev/null
meas tran idiv avg i(vidiv) from=$&tw0 to=$&tw1 > /dev/null
let i_demux_1to8_ma = idut*1e3
let i_word_divider_ma = idiv*1e3

* pin capacitance: charge drawn while the pin rises, per rising edge
let iclk_in = i(viclk)*(i(viclk) gt 0)
let idiv_in = i(vicdiv)*(i(vicdiv) gt 0)
let id_in = i(vid)*(i(vid) gt 0)
let qclk = integ(iclk_in)
let qdiv = integ(idiv_in)
let qd = integ(id_in)
meas tran qc0 find qclk at=$&tw0 > /dev/null
meas tran qc1 find qclk at=$&tw1 > /dev/null
meas tran qv0 find qdiv at=$&tw0 > /dev/null
meas tran qv1 find qdiv at=$&tw1 > /dev/null
meas tran qd0 find qd at=$&tw0 > /dev/null
meas tran qd1 find qd at=$&tw1 > /dev/null
* the window holds 24 clock edges and, from the PRBS7 pattern, 6 rising data edges
let nclk = 24
let nd = 6
let c_clk_ff = (qc1 - qc0)/nclk/vdd_cmos*1e15
let c_clk_divider_ff = (qv1 - qv0)/nclk/vdd_cmos*1e15
let c_d_ff = (qd1 - qd0)/nd/vdd_cmos*1e15

* ld slack. The edge that launches an ld change in the word_divider is followed
* one period later by the demux_1to8 ck rise that closes the enable latch, and
* the latch node x must have switched by then. Both edges of ld are timed.
let tr = -1
let tf = -1
let xr = -1
let xf = -1
let ckr = -1
let ckf = -1
meas tran tr when v(xdiv.ldr)=$&half rise=2 > /dev/null
meas tran tf when v(xdiv.ldr)=$&half fall=2 > /dev/null
meas tran lr when v(xdiv.ck)=$&half rise=last to=$&tr > /dev/null
meas tran lf when v(xdiv.ck)=$&half rise=last to=$&tf > /dev/null
let cr = lr + tck/2
let cf = lf + tck/2
meas tran xr when v(xdut.x)=$&half fall=1 from=$&lr > /dev/null
meas tran xf when v(xdut.x)=$&half rise=1 from=$&lf > /dev/null
meas tran ckr when v(xdut.ck)=$&half rise=1 from=$&cr > /dev/null
meas tran ckf when v(xdut.ck)=$&half rise=1 from=$&cf > /dev/null
meas tran ldgo when v(ld)=$&half rise=1 from=$&lr > /dev/null
meas tran clkgo when v(clk)=$&half rise=last to=$&lr > /dev/null
let ld_delay_ps = (ldgo - clkgo)*1e12
let ld_rise_slack_ps = (ckr - xr)*1e12
let ld_fall_slack_ps = (ckf - xf)*1e12
if (tr < 0) | (tf < 0) | (xr < 0) | (xf < 0) | (ckr < 0) | (ckf < 0)
  echo "ERROR: an ld crossing was not found"
  let ld_rise_slack_ps = -1e6
  let ld_fall_slack_ps = -1e6
end
* The word latches read the masters' inverters, which change again one master
* delay after the falling edge that follows the load window. en must have closed
* by then, and the margin is taken to that falling edge of ck.
let enf = -1
let ckf2 = -1
meas tran enf when v(xdut.en)=$&half fall=1 from=$&tw0 > /dev/null
meas tran ckf2 when v(xdut.ck)=$&half fall=1 from=$&enf > /dev/null
let en_close_margin_ps = (ckf2 - enf)*1e12
if (enf < 0) | (ckf2 < 0)
  echo "ERROR: an en crossing was not found"
  let en_close_margin_ps = -1e6
end

* ck against ckb, and en against ckb, at the closing edge of the word latches
let ckr2 = -1
let ckbf2 = -1
let enf0 = enf - 200e-12
meas tran ckr2 when v(xdut.ck)=$&half rise=1 from=$&enf0 > /dev/null
meas tran ckbf2 when v(xdut.ckb)=$&half fall=1 from=$&enf0 > /dev/null
let ck_skew_ps = (ckbf2 - ckr2)*1e12
let en_skew_ps = (enf - ckbf2)*1e12
if (ckr2 < 0) | (ckbf2 < 0)
  echo "ERROR: a ck crossing was not found"
  let ck_skew_ps = -1e6
end

echo
print i_demux_1to8_ma i_word_divider_ma c_clk_ff c_clk_divider_ff c_d_ff ld_delay_ps ld_rise_slack_ps ld_fall_slack_ps en_close_margin_ps ck_skew_ps en_skew_ps
.endc
.end
