* divider transient at 4.977 and 2.488 GHz with the heaviest lane load on every output
* Run from a folder holding the kit .spiceinit and a corner header copied to header.spice:
*   PDK=ihp-sg13g2 PDK_ROOT=/opt/pdk ngspice -b $ROOT/bench/blocks/divider_tran.sp

.include header.spice
.include ../../spice/divider.sp

.param fin=4.97664g
.param amplitude=0.1
.csparam fin=fin

* supplies and bias
vvcc vcc 0 {vdd}
vvccdut vccdut 0 {vdd}
vvccfree vccfree 0 {vdd}
iref vcc vbn 100u
xmref vbn vbn 0 0 sg13_lv_nmos w=10u l=1u ng=1

* Lower-level clock, 200 mVpp per side through 50 ohm. The common mode comes
* from a follower whose base sits 0.2 V under vcc, so it tracks the corner
* like the interpolator's output.
vupper vcc upper 0.2
xqcm vcc upper clock_cm 0 npn13G2 Nx=1
xrcm clock_cm 0 0 rppd w=2u l=11u
ccm clock_cm 0 100p
vsp source_p clock_cm dc 0 sin(0 {amplitude} {fin} 0 0 0)
vsn source_n clock_cm dc 0 sin(0 {amplitude} {fin} 0 0 180)
rsp source_p ck_p 50
rsn source_n ck_n 50
vfp free_source_p clock_cm dc 0 sin(0 {amplitude} {fin} 0 0 0)
vfn free_source_n clock_cm dc 0 sin(0 {amplitude} {fin} 0 0 180)
rfp free_source_p free_ck_p 50
rfn free_source_n free_ck_n 50

* device under test
xdut ck_p ck_n i_p i_n q_p q_n vccdut 0 vbn divider

* i drives the next divider, q a divider input as well (dummy)
xnext i_p i_n next_i_p next_i_n next_q_p next_q_n vcc 0 vbn divider
xonq q_p q_n onq_i_p onq_i_n onq_q_p onq_q_n vcc 0 vbn divider

* Every output of both dividers carries eight demux_1to2 clock inputs at
* 43 fF per side (their largest, at ss_hot) and 300 um of wire. In the lane
* only the second divider's i carries that many.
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

* unloaded divider, for the clock input capacitance with nothing on the outputs
xfree free_ck_p free_ck_n free_i_p free_i_n free_q_p free_q_n vccfree 0 vbn divider

* The symmetric operating point is metastable. One latch starts off balance
* so that every run begins in the same state.
.ic v(xdut.master_p)=2.5 v(xnext.master_p)=2.5 v(xonq.master_p)=2.5 v(xfree.master_p)=2.5

.control
set failed = 0
foreach f 4.97664e9 2.48832e9
  alterparam fin = $f
  reset
  let period = 1/fin
  let window = 3n
  let tstop = window + 18*period
  tran 0.5p $&tstop 0 1p
  let ckd = v(ck_p) - v(ck_n)
  let id = v(i_p) - v(i_n)
  let qd = v(q_p) - v(q_n)
  let nid = v(next_i_p) - v(next_i_n)
  let tag = floor(fin/1e6 + 0.5)

  * output period over four cycles of i, and of the next divider
  let t_i1 = -1
  let t_i5 = -1
  let t_if = -1
  let t_n1 = -1
  let t_n2 = -1
  meas tran t_i1 when id=0 rise=1 td=$&window > /dev/null
  meas tran t_i5 when id=0 rise=5 td=$&window > /dev/null
  meas tran t_if when id=0 fall=1 td=$&t_i1 > /dev/null
  meas tran t_n1 when nid=0 rise=1 td=$&window > /dev/null
  meas tran t_n2 when nid=0 rise=2 td=$&window > /dev/null
  let fout = 4/(t_i5 - t_i1)
  let fout_ghz = fout/1e9
  let ratio = fin/fout
  let ratio_next = (t_n2 - t_n1)*fout
  let duty = 100*(t_if - t_i1)*fout

  * swing per side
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
  let cm = -1
  meas tran cm avg v(i_p) from=$&t_i1 to=$&t_i5 > /dev/null

  * delay from a rising clock crossing to the next crossing of i and of q, two edges averaged
  let t_c1 = -1
  let t_c2 = -1
  let t_ia = -1
  let t_ib = -1
  let t_qa = -1
  let t_qb = -1
  meas tran t_c1 when ckd=0 rise=1 td=$&window > /dev/null
  meas tran t_c2 when ckd=0 rise=2 td=$&window > /dev/null
  meas tran t_ia when id=0 cross=1 td=$&t_c1 > /dev/null
  meas tran t_ib when id=0 cross=1 td=$&t_c2 > /dev/null
  meas tran t_qa when qd=0 cross=1 td=$&t_c1 > /dev/null
  meas tran t_qb when qd=0 cross=1 td=$&t_c2 > /dev/null
  let delay_i = 1e12*(t_ia + t_ib - t_c1 - t_c2)/2
  let delay_q = 1e12*(t_qa + t_qb - t_c1 - t_c2)/2

  * the same for the next divider, whose clock is i
  let nqd = v(next_q_p) - v(next_q_n)
  let t_i2 = -1
  let t_nia = -1
  let t_nib = -1
  let t_nqa = -1
  let t_nqb = -1
  meas tran t_i2 when id=0 rise=2 td=$&window > /dev/null
  meas tran t_nia when nid=0 cross=1 td=$&t_i1 > /dev/null
  meas tran t_nib when nid=0 cross=1 td=$&t_i2 > /dev/null
  meas tran t_nqa when nqd=0 cross=1 td=$&t_i1 > /dev/null
  meas tran t_nqb when nqd=0 cross=1 td=$&t_i2 > /dev/null
  let next_delay_i = 1e12*(t_nia + t_nib - t_i1 - t_i2)/2
  let next_delay_q = 1e12*(t_nqa + t_nqb - t_i1 - t_i2)/2

  * 20 to 80 percent edges of i, differential. The clock pair starts to steer
  * before the clock crossing, so each edge is found back from i's own crossing.
  let idmax = -1
  let idmin = -1
  meas tran idmax max id from=$&window to=$&tstop > /dev/null
  meas tran idmin min id from=$&window to=$&tstop > /dev/null
  let low = idmin + 0.2*(idmax - idmin)
  let high = idmin + 0.8*(idmax - idmin)
  let t_from = t_i1 - 0.5*period
  let t_r20 = -1
  let t_r80 = -1
  meas tran t_r20 when id=$&low rise=last from=$&t_from to=$&t_i1 > /dev/null
  meas tran t_r80 when id=$&high rise=1 td=$&t_i1 > /dev/null
  let t_from = t_if - 0.5*period
  let t_f80 = -1
  let t_f20 = -1
  meas tran t_f80 when id=$&high fall=last from=$&t_from to=$&t_if > /dev/null
  meas tran t_f20 when id=$&low fall=1 td=$&t_if > /dev/null
  let rise_ps = 1e12*(t_r80 - t_r20)
  let fall_ps = 1e12*(t_f20 - t_f80)

  * smallest differential level of i and q, 0.3 to 0.75 of a half period after each crossing
  let absid = abs(id)
  let absqd = abs(qd)
  let plateau = 10
  foreach edge t_ia t_ib
    let t_from = $edge + 0.3*period
    let t_to = $edge + 0.75*period
    let level = -1
    meas tran level min absid from=$&t_from to=$&t_to > /dev/null
    if level = -1
      echo "error: plateau after $edge was not measured at $&tag MHz"
      set failed = 1
    end
    if level < plateau
      let plateau = level
    end
  end
  foreach edge t_qa t_qb
    let t_from = $edge + 0.3*period
    let t_to = $edge + 0.75*period
    let level = -1
    meas tran level min absqd from=$&t_from to=$&t_to > /dev/null
    if level = -1
      echo "error: plateau after $edge was not measured at $&tag MHz"
      set failed = 1
    end
    if level < plateau
      let plateau = level
    end
  end
  let plateau_mv = 1000*plateau

  * supply current of the loaded divider
  let idut = -1
  meas tran idut avg i(vvccdut) from=$&t_i1 to=$&t_i5 > /dev/null
  let idut_ma = -1000*idut

  * Clock input capacitance per side from the fundamentals of the pin voltage
  * and of the current through the 50 ohm, over eight whole input periods.
  let t_c9 = -1
  meas tran t_c9 when ckd=0 rise=9 td=$&window > /dev/null
  let w = 2*pi*fin
  let ip = (v(source_p) - v(ck_p))/50
  let ipf = (v(free_source_p) - v(free_ck_p))/50
  let vcos = v(ck_p)*cos(w*time)
  let vsin = v(ck_p)*sin(w*time)
  let icos = ip*cos(w*time)
  let isin = ip*sin(w*time)
  let fvcos = v(free_ck_p)*cos(w*time)
  let fvsin = v(free_ck_p)*sin(w*time)
  let ficos = ipf*cos(w*time)
  let fisin = ipf*sin(w*time)
  foreach part vcos vsin icos isin fvcos fvsin ficos fisin
    let int_$part = -1e9
    meas tran int_$part integ $part from=$&t_c1 to=$&t_c9 > /dev/null
  end
  let cin = (int_icos*int_vsin - int_vcos*int_isin)/(int_vcos^2 + int_vsin^2)/w
  let cin_free = (int_ficos*int_fvsin - int_fvcos*int_fisin)/(int_fvcos^2 + int_fvsin^2)/w
  let cin_ff = 1e15*cin
  let cin_free_ff = 1e15*cin_free

  foreach check t_i1 t_i5 t_if t_n1 t_n2 vmax vmin cm idmax idmin t_r20 t_r80 t_f80 t_f20 t_c1 t_c2 t_ia t_ib t_qa t_qb t_i2 t_nia t_nib t_nqa t_nqb idut t_c9
    if $check = -1
      echo "error: measurement $check did not run at $&tag MHz"
      set failed = 1
    end
  end
  foreach check int_vcos int_vsin int_icos int_isin int_fvcos int_fvsin int_ficos int_fisin
    if $check = -1e9
      echo "error: integral $check did not run at $&tag MHz"
      set failed = 1
    end
  end
  if $failed = 0
    echo "fout_ghz_at_$&tag = $&fout_ghz"
    echo "division_ratio_at_$&tag = $&ratio"
    echo "next_division_ratio_at_$&tag = $&ratio_next"
    echo "swing_min_mv_at_$&tag = $&swing_mv"
    echo "output_cm_v_at_$&tag = $&cm"
    echo "duty_pct_at_$&tag = $&duty"
    echo "rise_20_80_ps_at_$&tag = $&rise_ps"
    echo "fall_80_20_ps_at_$&tag = $&fall_ps"
    echo "plateau_min_mv_at_$&tag = $&plateau_mv"
    echo "delay_ck_to_i_ps_at_$&tag = $&delay_i"
    echo "delay_ck_to_q_ps_at_$&tag = $&delay_q"
    echo "next_delay_ck_to_i_ps_at_$&tag = $&next_delay_i"
    echo "next_delay_ck_to_q_ps_at_$&tag = $&next_delay_q"
    echo "supply_ma_at_$&tag = $&idut_ma"
    echo "cin_loaded_ff_at_$&tag = $&cin_ff"
    echo "cin_unloaded_ff_at_$&tag = $&cin_free_ff"
  end
end
if $failed = 1
  echo "error: divider_tran incomplete"
end
.endc
.end
