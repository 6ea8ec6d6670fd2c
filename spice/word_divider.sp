* word_divider: divide-by-eight of the word clock, load enable and word strobe
.subckt word_divider clk ld wclk vdd gnd

* C2MOS master-slave flip-flop as in demux_1to8, with both outputs
.subckt divider_flop d q qn ck ckb vdd gnd

* master, follows d while ck is low
xmp1 ma d vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1     $ two-high stack, as strong as the nmos one
xmp2 m ck ma vdd sg13_lv_pmos w=0.6u l=0.13u ng=1      $ clock pair of equal width, their kicks cancel on m
xmn2 m ckb mb gnd sg13_lv_nmos w=0.6u l=0.13u ng=1
xmn1 mb d gnd gnd sg13_lv_nmos w=0.45u l=0.13u ng=1
xmip mn m vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1     $ drives the feedback only
xmin mn m gnd gnd sg13_lv_nmos w=0.15u l=0.13u ng=1
xmfp mk mn vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1    $ feedback as in demux_1to8, holds m while ck is high
xmfn mk mn gnd gnd sg13_lv_nmos w=0.15u l=0.13u ng=1
xmgn mk ck m gnd sg13_lv_nmos w=0.15u l=0.13u ng=1      $ equal pair, the kicks cancel on m
xmgp mk ckb m vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
xcw_m m gnd cparasitic c=0.5f                          $ 2.5 um
xcw_mn mn gnd cparasitic c=0.3f
xcw_mk mk gnd cparasitic c=0.5f                        $ 2.5 um back to m

* slave, follows the master while ck is high
xsp1 sa m vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1     $ two-high stack, as strong as the nmos one
xsp2 q ckb sa vdd sg13_lv_pmos w=0.6u l=0.13u ng=1     $ clock pair of equal width, their kicks cancel on q
xsn2 q ck sb gnd sg13_lv_nmos w=0.6u l=0.13u ng=1
xsn1 sb m gnd gnd sg13_lv_nmos w=0.45u l=0.13u ng=1
xsip qn q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1       $ feedback, count logic and strobe buffer
xsin qn q gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1
xsfp sk qn vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1    $ feedback, holds q while ck is low
xsfn sk qn gnd gnd sg13_lv_nmos w=0.15u l=0.13u ng=1
xsgn sk ckb q gnd sg13_lv_nmos w=0.15u l=0.13u ng=1     $ equal pair, the kicks cancel on q
xsgp sk ck q vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
xcw_q q gnd cparasitic c=1f                            $ 5 um to the next stage and logic
xcw_qn qn gnd cparasitic c=1f
xcw_sk sk gnd cparasitic c=0.5f                        $ 2.5 um back to q

.ends divider_flop

* Clock splitter as in demux_1to8, so that ck and ckb switch together. With
* five flops on it ck runs a little ahead of the blocks' own, which helps ld
* and costs no hold margin, because ld leaves a whole clock-to-output delay
* after the edge. The first inverter is half the size of the blocks' own,
* because a drives less here and the clock edge coupled through a wider one
* took node a 70 mV past the rail at ff_cold.
xc1p a clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1     $ light against its load, so the clk edge kicks a less
xc1n a clk gnd gnd sg13_lv_nmos w=0.15u l=0.13u ng=1
xc1tn clk vdd b gnd sg13_lv_nmos w=0.15u l=0.13u ng=1   $ as slow as the a inverter
xc1tp clk gnd b vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xc2ap a2 b vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xc2an a2 b gnd gnd sg13_lv_nmos w=0.4u l=0.13u ng=1
xc2bp b2 a vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xc2bn b2 a gnd gnd sg13_lv_nmos w=0.4u l=0.13u ng=1
xc3ap ck a2 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1      $ five flops, about 20 fF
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
xcw_ck ck gnd cparasitic c=5f                           $ 25 um along five flops
xcw_ckb ckb gnd cparasitic c=5f

* Four-stage Johnson counter, q3 q2 q1 q0 runs 0000 0001 0011 0111 1111 1110
* 1100 1000. Stage 2 takes q1 and (q0 or q2) instead of q1 alone, which leaves
* this cycle as it is and brings each of the eight other states into it within
* four clocks, so the counter needs no reset.
xf0 q3n q0 q0n ck ckb vdd gnd divider_flop
xf1 q0 q1 q1n ck ckb vdd gnd divider_flop
xf2 d2 q2 q2n ck ckb vdd gnd divider_flop
xf3 q2 q3 q3n ck ckb vdd gnd divider_flop

* The correction and the decode are pass gates only. A series stack in a static
* gate lets its middle node float and couple past a rail, which puts more than
* 1.32 V across the upper device.
xoan q2 q0n o gnd sg13_lv_nmos w=0.3u l=0.13u ng=1      $ passes q2 while q0 is low
xoap q2 q0 o vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xoup o q0n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1     $ o high while q0 is high
xdan o q1 d2 gnd sg13_lv_nmos w=0.3u l=0.13u ng=1       $ passes o while q1 is high
xdap o q1n d2 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xdzn d2 q1n gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1    $ d2 low while q1 is low
xcw_o o gnd cparasitic c=0.5f
xcw_d2 d2 gnd cparasitic c=0.5f

* load enable, high in state 1000. State 1100 (q2 high, q1 low) is decoded and
* registered, so that ld leaves on a clock edge and has the whole period to
* reach the enable latch in every demux_1to8.
xuan q1n q2 u gnd sg13_lv_nmos w=0.3u l=0.13u ng=1      $ passes q1n while q2 is high
xuap q1n q2n u vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xuzn u q2n gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1     $ u low while q2 is low
xunp un u vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xunn un u gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1
xcw_u u gnd cparasitic c=0.5f
xcw_un un gnd cparasitic c=0.5f
xf4 un ldrn ldr ck ckb vdd gnd divider_flop
xlap lda ldrn vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1  $ three stages of fanout four from the storage node
xlan lda ldrn gnd gnd sg13_lv_nmos w=0.6u l=0.13u ng=1
xlbp ldb lda vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xlbn ldb lda gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1
xldp ld ldb vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4     $ 16 enable inputs and 0.6 mm, about 170 fF
xldn ld ldb gnd gnd sg13_lv_nmos w=6u l=0.13u ng=2
xcw_lda lda gnd cparasitic c=1f
xcw_ldb ldb gnd cparasitic c=1f
xcw_ld ld gnd cparasitic c=1f                           $ 5 um to the pin

* word strobe, high while q3 is low, rising on the edge that loads the words
xwap wb q3n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xwan wb q3n gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1
xwbp wclk wb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1     $ logic clock input and wire, about 150 fF
xwbn wclk wb gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1
xcw_wb wb gnd cparasitic c=0.5f
xcw_wclk wclk gnd cparasitic c=1f                       $ 5 um to the pin

.ends word_divider
