* divider input frequency range, 0.5 to 8 GHz, with lane loads
* Run from a folder holding the kit .spiceinit and a corner header copied to header.spice:
*   PDK=ihp-sg13g2 PDK_ROOT=/opt/pdk ngspice -b $ROOT/bench/blocks/divider_range.sp

.include header.spice
.include ../../spice/divider.sp

.param fin=1g
.param amplitude=0.1
.csparam fin=fin

* supplies and bias
vvcc vcc 0 {vdd}
iref vcc vbn 100u
xmref vbn vbn 0 0 sg13_lv_nmos w=10u l=1u ng=1

* lower-level clock, 200 mVpp per side through 50 ohm, common mode from a follower
vupper vcc upper 0.2
xqcm vcc upper clock_cm 0 npn13G2 Nx=1
xrcm clock_cm 0 0 rppd w=2u l=11u
ccm clock_cm 0 100p
vsp source_p clock_cm dc 0 sin(0 {amplitude} {fin} 0 0 0)
vsn source_n clock_cm dc 0 sin(0 {amplitude} {fin} 0 0 180)
rsp source_p ck_p 50
rsn source_n ck_n 50

* device under test with the next divider on i and a divider input on q
xdut ck_p ck_n i_p i_n q_p q_n vcc 0 vbn divider
xnext i_p i_n next_i_p next_i_n next_q_p next_q_n vcc 0 vbn divider
xonq q_p q_n onq_i_p onq_i_n onq_q_p onq_q_n vcc 0 vbn divider

* Every output of both dividers carries eight demux_1to2 clock inputs at
* 43 fF per side (their largest, at ss_hot) and 300 um of wire.
cl_ip i_p 0 344f
cl_in i_n 0 344f
cl_qp q_p 0 344f
cl_qn q_n 0 344f
xcw_ip i_p 0 cparasitic c=60f
xcw_in i_n 0 cparasitic c=60f
xcw_qp q_p 0 cparasitic c=60f
xcw_qn q_n 0 cparasitic c=60f
cln_ip next_i_p 0 344f
cln_in next_i_n 0 344f
cln_qp next_q_p 0 344f
cln_qn next_q_n 0 344f
xcwn_ip next_i_p 0 cparasitic c=60f
xcwn_in next_i_n 0 cparasitic c=60f
xcwn_qp next_q_p 0 cparasitic c=60f
xcwn_qn next_q_n 0 cparasitic c=60f

* The symmetric operating point is metastable. One latch starts off balance
* so that every run begins in the same state.
.ic v(xdut.master_p)=2.5 v(xnext.master_p)=2.5 v(xonq.master_p)=2.5

.control
set failed = 0
foreach f 0.5e9 1e9 2e9 3e9 4e9 5e9 6e9 7e9 8e9
  alterparam fin = $f
  reset
  let period = 1/fin
  let window = 3n
  let tstop = window + 12*period
  tran 0.5p $&tstop 0 2p
  let id = v(i_p) - v(i_n)
  let qd = v(q_p) - v(q_n)
  let tag = floor(fin/1e6 + 0.5)

  * four output periods, and the clock edges they span
  let t_i1 = -1
  let t_i5 = -1
  let t_q1 = -1
  let t_q5 = -1
  meas tran t_i1 when id=0 rise=1 td=$&window > /dev/null
  meas tran t_i5 when id=0 rise=5 td=$&window > /dev/null
  meas tran t_q1 when qd=0 rise=1 td=$&window > /dev/null
  meas tran t_q5 when qd=0 rise=5 td=$&window > /dev/null
  let ratio_i = (t_i5 - t_i1)*fin/4
  let ratio_q = (t_q5 - t_q1)*fin/4

  let vmax = -1
  let vmin = -1
  let swing = 10
  foreach node i_p i_n q_p q_n
    meas tran vmax max v($node) from=$&window to=$&tstop > /dev/null
    meas tran vmin min v($node) from=$&window to=$&tstop > /dev/null
    if vmax - vmin < swing
      let swing = vmax - vmin
    end
  end
  let swing_mv = 1000*swing

  set missing = 0
  foreach check t_i1 t_i5 t_q1 t_q5 vmax vmin
    if $check = -1
      echo "error: measurement $check did not run at $&tag MHz"
      set missing = 1
      set failed = 1
    end
  end
  if $missing = 0
    echo "division_ratio_i_at_$&tag = $&ratio_i"
    echo "division_ratio_q_at_$&tag = $&ratio_q"
    echo "swing_min_mv_at_$&tag = $&swing_mv"
  end
end
if $failed = 1
  echo "error: divider_range incomplete"
end
.endc
.end
