* sampler input capacitance per side at 4.977 GHz, differential drive, lane load
* Run from a folder holding .spiceinit and header.spice (a copy of one corner header):
*   PDK=ihp-sg13g2 PDK_ROOT=/opt/pdk ngspice -b $ROOT/bench/blocks/sampler_cin.sp
*
* The clock is held static low, at its crossing and high, with the data static at
* either polarity, and the largest capacitance over these six states is printed.

.include header.spice
.include ../../spice/sampler.sp

.param ckdiff=0
.param ddiff=0.2
.param acd=1
.param acck=0
.options noinit

vsup vcc 0 {vdd}
iref 0 vbn 100u
xmref vbn vbn 0 0 sg13_lv_nmos w=10u l=1u ng=1

* static data and clock levels, each pin driven through a 0 V source carrying the AC test
vdp dsp 0 {vdd - 0.2 + ddiff/2}
vdn dsn 0 {vdd - 0.2 - ddiff/2}
vacdp dsp d_p dc 0 ac {acd} 0
vacdn dsn d_n dc 0 ac {acd} 180
vckref ckref 0 {vdd-0.2}
xqckref vcc ckref ckcm 0 npn13G2 Nx=2
rckref ckcm 0 950
bckp cksp 0 v = v(ckcm) + {ckdiff}/2
bckn cksn 0 v = v(ckcm) - {ckdiff}/2
vacckp cksp ck_p dc 0 ac {acck} 0
vacckn cksn ck_n dc 0 ac {acck} 180

xs d_p d_n ck_p ck_n q_p q_n vcc 0 vbn sampler

* Start the operating point from the master low (m_p under m_n). At ff_cold the balanced clock state does not
* converge from the balanced latches of the split master.
.nodeset v(xs.m_p)=2.2 v(xs.m_n)=2.4

* load: demux_1to2 data pair and 20 fF of wire per side
xcwp q_p 0 cparasitic c=20f
xcwn q_n 0 cparasitic c=20f
xqlp lcn q_p le 0 npn13G2 Nx=2
xqln lcp q_n le 0 npn13G2 Nx=2
rlp vcc lcp 100
rln vcc lcn 100
xmlt le vbn 0 0 sg13_lv_nmos w=10u l=1u ng=1 m=20

.control
let ckdiffs = vector(6)
let ddiffs = vector(6)
let ckdiffs[0] = -0.2
let ckdiffs[1] = 0
let ckdiffs[2] = 0.2
let ckdiffs[3] = -0.2
let ckdiffs[4] = 0
let ckdiffs[5] = 0.2
let ddiffs[0] = 0.2
let ddiffs[1] = 0.2
let ddiffs[2] = 0.2
let ddiffs[3] = -0.2
let ddiffs[4] = -0.2
let ddiffs[5] = -0.2
let omega = 2*pi*4.977e9
let cd_max = 0
let cck_max = 0
let n = 0
while n < 6
  let a = ckdiffs[n]
  let b = ddiffs[n]
  alterparam ckdiff = $&a
  alterparam ddiff = $&b

  * data pins driven, clock pins held; the n side is driven at 180 degrees
  alterparam acd = 1
  alterparam acck = 0
  reset
  ac lin 1 4.977e9 4.977e9
  let cp = -imag(i(vacdp))/omega
  let cn = imag(i(vacdn))/omega
  echo "clock $&a V, data $&b V: data pins $&cp $&cn F"
  if cp > cd_max
    let cd_max = cp
  end
  if cn > cd_max
    let cd_max = cn
  end

  * clock pins driven, data pins held
  alterparam acd = 0
  alterparam acck = 1
  reset
  ac lin 1 4.977e9 4.977e9
  let cp = -imag(i(vacckp))/omega
  let cn = imag(i(vacckn))/omega
  echo "clock $&a V, data $&b V: clock pins $&cp $&cn F"
  if cp > cck_max
    let cck_max = cp
  end
  if cn > cck_max
    let cck_max = cn
  end
  let n = n + 1
end
let cd_ff = cd_max*1e15
let cck_ff = cck_max*1e15
echo
echo "data_cin_ff = $&cd_ff"
echo "clock_cin_ff = $&cck_ff"
.endc
.end
