* demux_1to8: static CMOS 1:8 for one 1.244 Gb/s line, shift register and word register

* line input, inverted so that the word latches can read the masters' own
* inverters and still put out true bits
.subckt demux_input d dn vdd gnd
xdip dn d vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1      $ small, a sharp dn edge traps channel charge in the first stage
xdin dn d gnd gnd sg13_lv_nmos w=0.25u l=0.13u ng=1
xcw_d d gnd cparasitic c=1f                             $ 5 um from the pin
xcw_dn dn gnd cparasitic c=0.5f
.ends demux_input

.subckt demux_1to8 d clk ld q0 q1 q2 q3 q4 q5 q6 q7 vdd gnd

* C2MOS master-slave flip-flop, takes d on the rising edge of ck. Clocked
* inverters in the forward path cannot race through while ck and ckb overlap,
* which matters because the line input changes near the falling edge. Each
* latch is held by a feedback inverter through a pass gate that is off while
* the latch is open. An always-on weak keeper is overdriven on every write, and
* its channel couples the storage node's swing onto its gate, which took the
* keeper inverter's output 80 mV past the rail at ff_cold. A clocked inverter
* as keeper floats its middle node past the rail instead.
.subckt demux_flop d q mn ck ckb vdd gnd

* master, follows d while ck is low
xmp1 ma d vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1     $ two-high stack, as strong as the nmos one
xmp2 m ck ma vdd sg13_lv_pmos w=0.6u l=0.13u ng=1      $ clock pair of equal width, their kicks cancel on m
xmn2 m ckb mb gnd sg13_lv_nmos w=0.6u l=0.13u ng=1
xmn1 mb d gnd gnd sg13_lv_nmos w=0.45u l=0.13u ng=1
xmip mn m vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1     $ feedback and one word latch, which must follow within 150 ps at ss_cold
xmin mn m gnd gnd sg13_lv_nmos w=0.4u l=0.13u ng=1
xmfp mk mn vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1    $ feedback, holds m while ck is high
xmfn mk mn gnd gnd sg13_lv_nmos w=0.15u l=0.13u ng=1
xmgn mk ck m gnd sg13_lv_nmos w=0.15u l=0.13u ng=1      $ equal pair, the kicks cancel on m
xmgp mk ckb m vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
xcw_m m gnd cparasitic c=0.5f                          $ 2.5 um
xcw_mn mn gnd cparasitic c=1f                          $ 5 um to the word latch
xcw_mk mk gnd cparasitic c=0.5f                        $ 2.5 um back to m

* slave, follows the master while ck is high
xsp1 sa m vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1     $ two-high stack, as strong as the nmos one
xsp2 q ckb sa vdd sg13_lv_pmos w=0.6u l=0.13u ng=1     $ clock pair of equal width, their kicks cancel on q
xsn2 q ck sb gnd sg13_lv_nmos w=0.6u l=0.13u ng=1
xsn1 sb m gnd gnd sg13_lv_nmos w=0.45u l=0.13u ng=1
xsip qn q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1     $ drives the feedback only
xsin qn q gnd gnd sg13_lv_nmos w=0.15u l=0.13u ng=1
xsfp sk qn vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1    $ feedback, holds q while ck is low
xsfn sk qn gnd gnd sg13_lv_nmos w=0.15u l=0.13u ng=1
xsgn sk ckb q gnd sg13_lv_nmos w=0.15u l=0.13u ng=1     $ equal pair, the kicks cancel on q
xsgp sk ck q vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
xcw_q q gnd cparasitic c=0.8f                          $ 4 um to the next stage
xcw_qn qn gnd cparasitic c=0.3f
xcw_sk sk gnd cparasitic c=0.5f                        $ 2.5 um back to q

.ends demux_flop

* word latch, q follows the inverse of d while en is high. A static inverter
* in the shift register drives d, so a pass gate will do. It is held through a
* pass gate that is off while en is high, as in the flops, and q is buffered
* from the light loop. With the keeper driven from q, whose 20 fF of load takes
* 200 ps at ss_cold, a late write was pulled back when the window closed and
* the latch sat at mid-rail.
.subckt demux_latch d q en enb vdd gnd
xtn d en x gnd sg13_lv_nmos w=0.8u l=0.13u ng=1         $ equal pair, the closing kicks cancel on x
xtp d enb x vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xnp xn x vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xnn xn x gnd gnd sg13_lv_nmos w=0.15u l=0.13u ng=1
xkp xk xn vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1      $ feedback and output stage
xkn xk xn gnd gnd sg13_lv_nmos w=0.15u l=0.13u ng=1
xgn xk enb x gnd sg13_lv_nmos w=0.15u l=0.13u ng=1      $ closes the loop while en is low
xgp xk en x vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
xop q xk vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1      $ output pin, 20 fF of wire and logic input
xon q xk gnd gnd sg13_lv_nmos w=0.6u l=0.13u ng=1
xcw_x x gnd cparasitic c=0.5f
xcw_xn xn gnd cparasitic c=0.3f
xcw_xk xk gnd cparasitic c=0.5f
xcw_q q gnd cparasitic c=1f                            $ 5 um to the pin
.ends demux_latch

* Clock splitter. ck and ckb, and en and enb below, come out of the third
* stage on two paths of equal depth, one starting with an always-on pass gate,
* so that they switch together. While ckb trailed ck, each latch had a moment
* with its clocked pair half on, and a storage node moved 100 mV past the rail.
xc1p a clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1     $ small, keeps the clk pin light
xc1n a clk gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1
xc1tn clk vdd b gnd sg13_lv_nmos w=0.15u l=0.13u ng=1   $ as slow as the a inverter
xc1tp clk gnd b vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xc2ap a2 b vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1     $ ck driver, slow edges keep the kicks small
xc2an a2 b gnd gnd sg13_lv_nmos w=0.4u l=0.13u ng=1
xc2bp b2 a vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1     $ ckb driver
xc2bn b2 a gnd gnd sg13_lv_nmos w=0.4u l=0.13u ng=1
xc3ap ck a2 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1      $ eight flops, two enable latches and wire, about 30 fF
xc3an ck a2 gnd gnd sg13_lv_nmos w=1.5u l=0.13u ng=1
xc3bp ckb b2 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1     $ as ck
xc3bn ckb b2 gnd gnd sg13_lv_nmos w=1.5u l=0.13u ng=1
xc2xp a2 b2 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1    $ weak cross pairs pull each edge pair together
xc2xn a2 b2 gnd gnd sg13_lv_nmos w=0.2u l=0.13u ng=1
xc2yp b2 a2 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
xc2yn b2 a2 gnd gnd sg13_lv_nmos w=0.2u l=0.13u ng=1
xc3xp ck ckb vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xc3xn ck ckb gnd gnd sg13_lv_nmos w=0.4u l=0.13u ng=1
xc3yp ckb ck vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xc3yn ckb ck gnd gnd sg13_lv_nmos w=0.4u l=0.13u ng=1
xcw_clk clk gnd cparasitic c=1f                         $ 5 um from the pin
xcw_a a gnd cparasitic c=0.5f
xcw_b b gnd cparasitic c=0.5f
xcw_a2 a2 gnd cparasitic c=1f
xcw_b2 b2 gnd cparasitic c=1f
xcw_ck ck gnd cparasitic c=8f                           $ 40 um along the shift register
xcw_ckb ckb gnd cparasitic c=8f

xin d dn vdd gnd demux_input

* shift register of inverted bits, stage 7 holds the earliest
xs0 dn s0 mn0 ck ckb vdd gnd demux_flop
xs1 s0 s1 mn1 ck ckb vdd gnd demux_flop
xs2 s1 s2 mn2 ck ckb vdd gnd demux_flop
xs3 s2 s3 mn3 ck ckb vdd gnd demux_flop
xs4 s3 s4 mn4 ck ckb vdd gnd demux_flop
xs5 s4 s5 mn5 ck ckb vdd gnd demux_flop
xs6 s5 s6 mn6 ck ckb vdd gnd demux_flop
xs7 s6 s7 mn7 ck ckb vdd gnd demux_flop

* Word register enable. The word is read from the masters' inverters in the low
* phase of clk that follows the load cycle, and the latches close on the rising
* edge that closes the masters. The inverters hold from there to one master
* delay after the next falling edge, so there is no hold race and no
* half-period path through the shift register's clock-to-output delay. ld is
* passed by a latch open while ck is low and a second one open while clk is
* high. The second one runs on a and b, the first stage of the splitter, so
* that ldl2 settles while a and b hold still before they gate en and enb. On ck
* it changed as late as a's next edge at ss_cold, and the gate's middle node
* floated to 1.33 V.
xlp1 la ld vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1      $ two-high stack, as in the flops
xlp2 x ck la vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xln2 x ckb lb gnd sg13_lv_nmos w=0.6u l=0.13u ng=1
xln1 lb ld gnd gnd sg13_lv_nmos w=0.45u l=0.13u ng=1
xlip ldl x vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xlin ldl x gnd gnd sg13_lv_nmos w=0.6u l=0.13u ng=1
xlkp x ldl vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1     $ weak keeper
xlkn x ldl gnd gnd sg13_lv_nmos w=0.15u l=1u ng=1
xhp1 ha ldl vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1     $ two-high stack, as in the flops
xhp2 y a ha vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xhn2 y b hb gnd sg13_lv_nmos w=0.6u l=0.13u ng=1
xhn1 hb ldl gnd gnd sg13_lv_nmos w=0.45u l=0.13u ng=1
xhip ldl2 y vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xhin ldl2 y gnd gnd sg13_lv_nmos w=0.6u l=0.13u ng=1
xhkp y ldl2 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1     $ weak keeper
xhkn y ldl2 gnd gnd sg13_lv_nmos w=0.15u l=1u ng=1
xhbp ldl2b ldl2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xhbn ldl2b ldl2 gnd gnd sg13_lv_nmos w=0.6u l=0.13u ng=1

* en and enb are inverters beside ck and ckb, driven by a NAND of a and ldl2
* and a NOR of b and ldl2b beside a2 and b2, so that all four switch together.
* ldl2 and ldl2b hold still while the clocks move. Each drives the outer device
* of its gate's stack, which holds the middle node while the gate is enabled,
* and a tie holds it while the gate is disabled.
* Gated directly at the third stage, a stack's middle node floated past the
* rail, or the output's full swing coupled back onto ldl2.
xgxp1 enx a vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1     $ slow enough for en to close with ck
xgxp2 enx ldl2 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xgxn2 enx a gxm gnd sg13_lv_nmos w=0.2u l=0.13u ng=1     $ as slow as the NOR's pmos stack, so en opens with enb
xgxn1 gxm ldl2 gnd gnd sg13_lv_nmos w=0.2u l=0.13u ng=1
xgxt gxm ldl2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1    $ ties the middle node while disabled
xgyp1 gym ldl2b vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
xgyp2 eny b gym vdd sg13_lv_pmos w=0.4u l=0.13u ng=1     $ narrow, the tie's step on gym kicks b
xgyn1 eny b gnd gnd sg13_lv_nmos w=0.2u l=0.13u ng=1     $ slow enough for enb to close with ckb
xgyn2 eny ldl2b gnd gnd sg13_lv_nmos w=0.4u l=0.13u ng=1
xgyt gym ldl2b gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1   $ ties the middle node while disabled
xenp en enx vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1     $ eight latches and wire, about 15 fF
xenn en enx gnd gnd sg13_lv_nmos w=0.8u l=0.13u ng=1
xebp enb eny vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1
xebn enb eny gnd gnd sg13_lv_nmos w=0.8u l=0.13u ng=1
xcw_enx enx gnd cparasitic c=0.5f
xcw_eny eny gnd cparasitic c=0.5f
xcw_gxm gxm gnd cparasitic c=0.3f
xcw_gym gym gnd cparasitic c=0.3f
xcw_ld ld gnd cparasitic c=1f                           $ 5 um from the pin
xcw_x x gnd cparasitic c=0.5f
xcw_ldl ldl gnd cparasitic c=0.5f
xcw_y y gnd cparasitic c=0.5f
xcw_ldl2 ldl2 gnd cparasitic c=1f
xcw_ldl2b ldl2b gnd cparasitic c=1f
xcw_en en gnd cparasitic c=8f                           $ 40 um along the word register
xcw_enb enb gnd cparasitic c=8f

* word register, q0 holds the earliest bit and q7 the bit the closing edge takes
xw0 mn7 q0 en enb vdd gnd demux_latch
xw1 mn6 q1 en enb vdd gnd demux_latch
xw2 mn5 q2 en enb vdd gnd demux_latch
xw3 mn4 q3 en enb vdd gnd demux_latch
xw4 mn3 q4 en enb vdd gnd demux_latch
xw5 mn2 q5 en enb vdd gnd demux_latch
xw6 mn1 q6 en enb vdd gnd demux_latch
xw7 mn0 q7 en enb vdd gnd demux_latch

.ends demux_1to8
