* divider headroom and device ratings at 4.977 GHz with lane loads
* Run from a folder holding the kit .spiceinit and a corner header copied to header.spice:
*   PDK=ihp-sg13g2 PDK_ROOT=/opt/pdk ngspice -b $ROOT/bench/blocks/divider_stress.sp
* The clock runs at the smallest (200 mVpp) and at twice that swing per side, and
* each figure is the worse of the two. The next divider covers 2.488 GHz.

.include header.spice
.include ../../spice/divider.sp

.param fin=4.97664g
.param amplitude=0.1
.csparam fin=fin

* Rails through the package path (0.5 ohm, 1 nH) with the lane's decoupling.
* A DC sink on the die side of each package resistor carries the rest of the
* lane's current (vcc 130, 150 and 168 mA at 2.375, 2.5 and 2.625 V),
* so the block sees the lane's own IR drop.
.param lane_vcc_ma = {vdd < 2.45 ? 130 : (vdd < 2.55 ? 150 : 168)}
vsupply supply 0 {vdd}
rpackage supply package 0.5
lpackage package vcc 1n
ilane package 0 {(lane_vcc_ma - 16)*1m}
xdecoupling vcc 0 cap_cmim w=100u l=100u m=10

* bias
iref vcc vbn 100u
xmref vbn vbn 0 0 sg13_lv_nmos w=10u l=1u ng=1

* lower-level clock through 50 ohm, common mode from a follower 0.2 V under vcc
vupper vcc upper 0.2
xqcm vcc upper clock_cm 0 npn13G2 Nx=1
xrcm clock_cm 0 0 rppd w=2u l=11u
ccm clock_cm 0 100p
vsp source_p clock_cm dc 0 sin(0 {amplitude} {fin} 0 0 0)
vsn source_n clock_cm dc 0 sin(0 {amplitude} {fin} 0 0 180)
rsp source_p ck_p 50
rsn source_n ck_n 50

* divider pair as in the lane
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
* data and hold pair transistors inside one divider, as collector, base, emitter
set collectors = ( master_n master_p master_n master_p slave_n slave_p slave_n slave_p )
set bases = ( slave_n slave_p master_p master_n master_p master_n slave_p slave_n )
set emitters = ( master_track master_track master_hold master_hold slave_track slave_track slave_hold slave_hold )

* each divider with its clock pins and its outputs
set instances = ( xdut xnext )
set clocks_p = ( ck_p i_p )
set clocks_n = ( ck_n i_n )
set outputs_ip = ( i_p next_i_p )
set outputs_in = ( i_n next_i_n )
set outputs_qp = ( q_p next_q_p )
set outputs_qn = ( q_n next_q_n )

let tail_min = 10
let vce_max = 0
let vbe_max = 0
let vgs_max = 0
let vgd_max = 0
let vds_max = 0
let ratio_worst = 0
let swing_min = 10
set failed = 0
foreach a 0.1 0.2
  alterparam amplitude = $a
  reset
  tran 0.5p 6n 0 1p
  * skip the start from the forced state
  let keep = time gt 2n
  let pad = 10*(1 - keep)

  let vgs = vecmax(keep*v(vbn))
  if vgs > vgs_max
    let vgs_max = vgs
  end

  let k = 1
  while k le 2
    set n = "$&k"
    set x = $instances[$n]

    * tails and clock pairs
    foreach latch master slave
      let tail = v({$x}.{$latch}_tail)
      let low = vecmin(tail + pad)
      if low < tail_min
        let tail_min = low
      end
      let vds = vecmax(keep*tail)
      if vds > vds_max
        let vds_max = vds
      end
      let vgd = vecmax(keep*abs(v(vbn) - tail))
      if vgd > vgd_max
        let vgd_max = vgd
      end
      let vce = vecmax(keep*(v({$x}.{$latch}_track) - tail))
      if vce > vce_max
        let vce_max = vce
      end
      let vce = vecmax(keep*(v({$x}.{$latch}_hold) - tail))
      if vce > vce_max
        let vce_max = vce
      end
      foreach pin $clocks_p[$n] $clocks_n[$n]
        let vbe = vecmax(keep*(v($pin) - tail))
        if vbe > vbe_max
          let vbe_max = vbe
        end
      end
    end

    * data and hold pairs
    let j = 1
    while j le 8
      set m = "$&j"
      let vce = vecmax(keep*(v({$x}.$collectors[$m]) - v({$x}.$emitters[$m])))
      if vce > vce_max
        let vce_max = vce
      end
      let vbe = vecmax(keep*(v({$x}.$bases[$m]) - v({$x}.$emitters[$m])))
      if vbe > vbe_max
        let vbe_max = vbe
      end
      let j = j + 1
    end

    * output followers
    set bases_out = ( master_p master_n slave_p slave_n )
    set pins_out = ( $outputs_ip[$n] $outputs_in[$n] $outputs_qp[$n] $outputs_qn[$n] )
    let j = 1
    while j le 4
      set m = "$&j"
      let vce = vecmax(keep*(v(vcc) - v($pins_out[$m])))
      if vce > vce_max
        let vce_max = vce
      end
      let vbe = vecmax(keep*(v({$x}.$bases_out[$m]) - v($pins_out[$m])))
      if vbe > vbe_max
        let vbe_max = vbe
      end
      let j = j + 1
    end
    let k = k + 1
  end

  * division and swing under stress
  let id = v(i_p) - v(i_n)
  let nid = v(next_i_p) - v(next_i_n)
  let t_i1 = -1
  let t_i3 = -1
  let t_n1 = -1
  let t_n2 = -1
  meas tran t_i1 when id=0 rise=1 td=2n > /dev/null
  meas tran t_i3 when id=0 rise=3 td=2n > /dev/null
  meas tran t_n1 when nid=0 rise=1 td=2n > /dev/null
  meas tran t_n2 when nid=0 rise=2 td=2n > /dev/null
  foreach check t_i1 t_i3 t_n1 t_n2
    if $check = -1
      echo "error: measurement $check did not run at amplitude $a"
      set failed = 1
    end
  end
  let ratio = abs((t_i3 - t_i1)*fin/2 - 2) + abs((t_n2 - t_n1)*fin/2 - 2)
  if ratio > ratio_worst
    let ratio_worst = ratio
  end
  foreach node i_p i_n q_p q_n next_i_p next_i_n next_q_p next_q_n
    let swing = vecmax(keep*v($node)) - vecmin(v($node) + pad)
    if swing < swing_min
      let swing_min = swing
    end
  end
end

let swing_mv = 1000*swing_min
if tail_min > 9
  echo "error: tail voltages were not read"
  set failed = 1
end
if vce_max = 0
  echo "error: collector-emitter voltages were not read"
  set failed = 1
end
if $failed = 0
  echo "tail_min_v = $&tail_min"
  echo "hbt_vce_max_v = $&vce_max"
  echo "lv_vgs_max_v = $&vgs_max"
  echo "lv_vgd_max_v = $&vgd_max"
  echo "lv_vds_max_v = $&vds_max"
  echo "hbt_vbe_max_v = $&vbe_max"
  echo "swing_min_mv = $&swing_mv"
  echo "division_ratio_error_max = $&ratio_worst"
else
  echo "error: divider_stress incomplete"
end
.endc
.end
