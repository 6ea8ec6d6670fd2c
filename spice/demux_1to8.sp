* demux_1to8: static CMOS 1:8 for one 1.244 Gb/s line, shift register and word register
.subckt demux_1to8 d clk ld q0 q1 q2 q3 q4 q5 q6 q7 vdd gnd

* C2MOS master-slave flip-flop, takes d on the rising edge of ck. Clocked
* inverters in the forward path cannot race through while ck and ckb overlap,
* which matters because the line input changes near the falling edge.
.subckt demux_flop d q m ck ckb vdd gnd

* master, follows d while ck is low
xmp1 ma d vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1     $ two-high stack, as strong as the nmos one
xmp2 m ck ma vdd sg13_lv_pmos w=0.6u l=0.13u ng=1      $ clock pair of equal width, their kicks cancel on m
xmn2 m ckb mb gnd sg13_lv_nmos w=0.6u l=0.13u ng=1
xmn1 mb d gnd gnd sg13_lv_nmos w=0.45u l=0.13u ng=1
xmip mn m vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1     $ drives the keeper only, stiff against its gate kick
xmin mn m gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1
xmkp m mn vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1     $ weak keeper, a fifth of the stack current
xmkn m mn gnd gnd sg13_lv_nmos w=0.15u l=1u ng=1
xcw_m m gnd cparasitic c=1f                            $ 5 um, to the word latch
xcw_mn mn gnd cparasitic c=0.3f

* slave, follows the master while ck is high
xsp1 sa m vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1     $ two-high stack, as strong as the nmos one
xsp2 q ckb sa vdd sg13_lv_pmos w=0.6u l=0.13u ng=1     $ clock pair of equal width, their kicks cancel on q
xsn2 q ck sb gnd sg13_lv_nmos w=0.6u l=0.13u ng=1
xsn1 sb m gnd gnd sg13_lv_nmos w=0.45u l=0.13u ng=1
xsip qn q vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1     $ drives the keeper only
xsin qn q gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1
xskp q qn vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1     $ weak keeper
xskn q qn gnd gnd sg13_lv_nmos w=0.15u l=1u ng=1
xcw_q q gnd cparasitic c=0.8f                          $ 4 um to the next stage
xcw_qn qn gnd cparasitic c=0.3f

.ends demux_flop

* word latch, q follows the inverse of d while en is high. d is a master node
* of the shift register, which is open and driven whenever en is high, so a
* pass gate will do.
.subckt demux_latch d q en enb vdd gnd
xtn d en x gnd sg13_lv_nmos w=0.3u l=0.13u ng=1         $ pass gate, overdrives the keeper
xtp d enb x vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xop q x vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1       $ output pin, 20 fF of wire and logic input
xon q x gnd gnd sg13_lv_nmos w=0.6u l=0.13u ng=1
xkp x q vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1      $ weak keeper
xkn x q gnd gnd sg13_lv_nmos w=0.15u l=1u ng=1
xcw_x x gnd cparasitic c=0.5f
xcw_q q gnd cparasitic c=1f                            $ 5 um to the pin
.ends demux_latch

* clock buffer
xckap n1 clk vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1   $ small, keeps the clk pin light
xckan n1 clk gnd gnd sg13_lv_nmos w=0.6u l=0.13u ng=1
xckbp ck n1 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1      $ eight flops, the enable latches, the ckb driver and wire, about 35 fF
xckbn ck n1 gnd gnd sg13_lv_nmos w=1.5u l=0.13u ng=1
xckcp ckb ck vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1   $ eight flops, the enable latches and select, about 30 fF
xckcn ckb ck gnd gnd sg13_lv_nmos w=1.2u l=0.13u ng=1
xcw_clk clk gnd cparasitic c=1f                         $ 5 um from the pin
xcw_n1 n1 gnd cparasitic c=1f
xcw_ck ck gnd cparasitic c=8f                           $ 40 um along the shift register
xcw_ckb ckb gnd cparasitic c=8f

* shift register, s7 holds the earliest bit
xs0 d s0 m0 ck ckb vdd gnd demux_flop
xs1 s0 s1 m1 ck ckb vdd gnd demux_flop
xs2 s1 s2 m2 ck ckb vdd gnd demux_flop
xs3 s2 s3 m3 ck ckb vdd gnd demux_flop
xs4 s3 s4 m4 ck ckb vdd gnd demux_flop
xs5 s4 s5 m5 ck ckb vdd gnd demux_flop
xs6 s5 s6 m6 ck ckb vdd gnd demux_flop
xs7 s6 s7 m7 ck ckb vdd gnd demux_flop
xcw_d d gnd cparasitic c=1f                             $ 5 um from the pin

* Word register enable. The word is read from the masters while they are open
* (clk low) and taken when they close on the rising edge. They then hold the
* bit of every stage for half a period, and they settled half a period before,
* so neither a hold race nor the shift register's clock-to-output delay enters.
* ld is passed by a latch open while clk is low and a second one open while clk
* is high, so ldl2 changes only while clk is high and en is a clean copy of the
* low phase that follows the load cycle.
xlp1 la ld vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1      $ two-high stack, as in the flops
xlp2 x ck la vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xln2 x ckb lb gnd sg13_lv_nmos w=0.6u l=0.13u ng=1
xln1 lb ld gnd gnd sg13_lv_nmos w=0.45u l=0.13u ng=1
xlip ldl x vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xlin ldl x gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1
xlkp x ldl vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1     $ weak keeper
xlkn x ldl gnd gnd sg13_lv_nmos w=0.15u l=1u ng=1
xhp1 ha ldl vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1     $ two-high stack, as in the flops
xhp2 y ckb ha vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xhn2 y ck hb gnd sg13_lv_nmos w=0.6u l=0.13u ng=1
xhn1 hb ldl gnd gnd sg13_lv_nmos w=0.45u l=0.13u ng=1
xhip ldl2 y vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1    $ holds ldl2 against the pass gate's kick from ckb
xhin ldl2 y gnd gnd sg13_lv_nmos w=0.6u l=0.13u ng=1
xhkp y ldl2 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1     $ weak keeper
xhkn y ldl2 gnd gnd sg13_lv_nmos w=0.15u l=1u ng=1
xhbp ldl2b ldl2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ static copy of y for the pass gate
xhbn ldl2b ldl2 gnd gnd sg13_lv_nmos w=0.6u l=0.13u ng=1

* en is selected by pass gates rather than a gate stack, whose middle node
* would couple below ground and put 1.4 V across the upper device
xgtn ckb ldl2 en gnd sg13_lv_nmos w=0.6u l=0.13u ng=1   $ passes ckb after the load cycle, 20 fF on en
xgtp ckb ldl2b en vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xgdn en ldl2b gnd gnd sg13_lv_nmos w=0.6u l=0.13u ng=1  $ holds en low otherwise
xgip enb en vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1    $ eight latches, about 20 fF
xgin enb en gnd gnd sg13_lv_nmos w=0.8u l=0.13u ng=1
xcw_ld ld gnd cparasitic c=1f                           $ 5 um from the pin
xcw_x x gnd cparasitic c=0.5f
xcw_ldl ldl gnd cparasitic c=0.5f
xcw_y y gnd cparasitic c=0.5f
xcw_ldl2 ldl2 gnd cparasitic c=1f
xcw_ldl2b ldl2b gnd cparasitic c=1f
xcw_en en gnd cparasitic c=8f                           $ 40 um along the word register
xcw_enb enb gnd cparasitic c=8f

* word register, q0 holds the earliest bit and q7 the bit the next edge takes
xw0 m7 q0 en enb vdd gnd demux_latch
xw1 m6 q1 en enb vdd gnd demux_latch
xw2 m5 q2 en enb vdd gnd demux_latch
xw3 m4 q3 en enb vdd gnd demux_latch
xw4 m3 q4 en enb vdd gnd demux_latch
xw5 m2 q5 en enb vdd gnd demux_latch
xw6 m1 q6 en enb vdd gnd demux_latch
xw7 m0 q7 en enb vdd gnd demux_latch

.ends demux_1to8
