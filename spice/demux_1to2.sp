* demux_1to2: CML 1:2 demultiplexer, both outputs retimed to the rising clock edge

.subckt demux_1to2 d_p d_n ck_p ck_n qa_p qa_n qb_p qb_n vcc gnd vbn

* late master, transparent while ck is low
xrl1p vcc late1_p gnd rppd w=1u l=1.68u     $ 500 ohm, 300 mV swing at 0.6 mA
xrl1n vcc late1_n gnd rppd w=1u l=1.68u     $ 500 ohm, 300 mV swing at 0.6 mA
xql1dp late1_n d_p track1 gnd npn13G2 Nx=1      $ Nx=1, 90% of peak fT at 0.6 mA
xql1dn late1_p d_n track1 gnd npn13G2 Nx=1      $ Nx=1, 90% of peak fT at 0.6 mA
xql1hp late1_n late1_p hold1 gnd npn13G2 Nx=1   $ Nx=1, 90% of peak fT at 0.6 mA
xql1hn late1_p late1_n hold1 gnd npn13G2 Nx=1   $ Nx=1, 90% of peak fT at 0.6 mA
xql1ct track1 ck_n tail1 gnd npn13G2 Nx=1       $ Nx=1, switches the full tail
xql1ch hold1 ck_p tail1 gnd npn13G2 Nx=1        $ Nx=1, switches the full tail
xml1 tail1 vbn gnd gnd sg13_lv_nmos w=10u l=1u ng=1 m=6   $ tail unit x6, 0.6 mA

* late slave, transparent while ck is high, drives qb
xrl2p vcc qb_p gnd rppd w=1u l=1.68u        $ 500 ohm, 300 mV swing at 0.6 mA
xrl2n vcc qb_n gnd rppd w=1u l=1.68u        $ 500 ohm, 300 mV swing at 0.6 mA
xql2dp qb_n late1_p track2 gnd npn13G2 Nx=1     $ Nx=1, 90% of peak fT at 0.6 mA
xql2dn qb_p late1_n track2 gnd npn13G2 Nx=1     $ Nx=1, 90% of peak fT at 0.6 mA
xql2hp qb_n qb_p hold2 gnd npn13G2 Nx=1         $ Nx=1, 90% of peak fT at 0.6 mA
xql2hn qb_p qb_n hold2 gnd npn13G2 Nx=1         $ Nx=1, 90% of peak fT at 0.6 mA
xql2ct track2 ck_p tail2 gnd npn13G2 Nx=1       $ Nx=1, switches the full tail
xql2ch hold2 ck_n tail2 gnd npn13G2 Nx=1        $ Nx=1, switches the full tail
xml2 tail2 vbn gnd gnd sg13_lv_nmos w=10u l=1u ng=1 m=6   $ tail unit x6, 0.6 mA

* early capture, transparent while ck is high, holds the bit under the falling edge
xre1p vcc early1_p gnd rppd w=1u l=1.68u    $ 500 ohm, 300 mV swing at 0.6 mA
xre1n vcc early1_n gnd rppd w=1u l=1.68u    $ 500 ohm, 300 mV swing at 0.6 mA
xqe1dp early1_n d_p track3 gnd npn13G2 Nx=1     $ Nx=1, 90% of peak fT at 0.6 mA
xqe1dn early1_p d_n track3 gnd npn13G2 Nx=1     $ Nx=1, 90% of peak fT at 0.6 mA
xqe1hp early1_n early1_p hold3 gnd npn13G2 Nx=1 $ Nx=1, 90% of peak fT at 0.6 mA
xqe1hn early1_p early1_n hold3 gnd npn13G2 Nx=1 $ Nx=1, 90% of peak fT at 0.6 mA
xqe1ct track3 ck_p tail3 gnd npn13G2 Nx=1       $ Nx=1, switches the full tail
xqe1ch hold3 ck_n tail3 gnd npn13G2 Nx=1        $ Nx=1, switches the full tail
xme1 tail3 vbn gnd gnd sg13_lv_nmos w=10u l=1u ng=1 m=6   $ tail unit x6, 0.6 mA

* early master, transparent while ck is low
xre2p vcc early2_p gnd rppd w=1u l=1.68u    $ 500 ohm, 300 mV swing at 0.6 mA
xre2n vcc early2_n gnd rppd w=1u l=1.68u    $ 500 ohm, 300 mV swing at 0.6 mA
xqe2dp early2_n early1_p track4 gnd npn13G2 Nx=1    $ Nx=1, 90% of peak fT at 0.6 mA
xqe2dn early2_p early1_n track4 gnd npn13G2 Nx=1    $ Nx=1, 90% of peak fT at 0.6 mA
xqe2hp early2_n early2_p hold4 gnd npn13G2 Nx=1     $ Nx=1, 90% of peak fT at 0.6 mA
xqe2hn early2_p early2_n hold4 gnd npn13G2 Nx=1     $ Nx=1, 90% of peak fT at 0.6 mA
xqe2ct track4 ck_n tail4 gnd npn13G2 Nx=1       $ Nx=1, switches the full tail
xqe2ch hold4 ck_p tail4 gnd npn13G2 Nx=1        $ Nx=1, switches the full tail
xme2 tail4 vbn gnd gnd sg13_lv_nmos w=10u l=1u ng=1 m=6   $ tail unit x6, 0.6 mA

* early slave, transparent while ck is high, drives qa
xre3p vcc qa_p gnd rppd w=1u l=1.68u        $ 500 ohm, 300 mV swing at 0.6 mA
xre3n vcc qa_n gnd rppd w=1u l=1.68u        $ 500 ohm, 300 mV swing at 0.6 mA
xqe3dp qa_n early2_p track5 gnd npn13G2 Nx=1    $ Nx=1, 90% of peak fT at 0.6 mA
xqe3dn qa_p early2_n track5 gnd npn13G2 Nx=1    $ Nx=1, 90% of peak fT at 0.6 mA
xqe3hp qa_n qa_p hold5 gnd npn13G2 Nx=1         $ Nx=1, 90% of peak fT at 0.6 mA
xqe3hn qa_p qa_n hold5 gnd npn13G2 Nx=1         $ Nx=1, 90% of peak fT at 0.6 mA
xqe3ct track5 ck_p tail5 gnd npn13G2 Nx=1       $ Nx=1, switches the full tail
xqe3ch hold5 ck_n tail5 gnd npn13G2 Nx=1        $ Nx=1, switches the full tail
xme3 tail5 vbn gnd gnd sg13_lv_nmos w=10u l=1u ng=1 m=6   $ tail unit x6, 0.6 mA

* wire loads
xcwdp d_p gnd cparasitic c=4f               $ 20 um to two data pairs
xcwdn d_n gnd cparasitic c=4f               $ 20 um to two data pairs
xcwcp ck_p gnd cparasitic c=12f             $ 60 um clock spine past five latches
xcwcn ck_n gnd cparasitic c=12f             $ 60 um clock spine past five latches
xcwl1p late1_p gnd cparasitic c=4f          $ 20 um latch to latch
xcwl1n late1_n gnd cparasitic c=4f          $ 20 um latch to latch
xcwe1p early1_p gnd cparasitic c=4f         $ 20 um latch to latch
xcwe1n early1_n gnd cparasitic c=4f         $ 20 um latch to latch
xcwe2p early2_p gnd cparasitic c=4f         $ 20 um latch to latch
xcwe2n early2_n gnd cparasitic c=4f         $ 20 um latch to latch
xcwqap qa_p gnd cparasitic c=2f             $ 10 um to the cell edge
xcwqan qa_n gnd cparasitic c=2f             $ 10 um to the cell edge
xcwqbp qb_p gnd cparasitic c=2f             $ 10 um to the cell edge
xcwqbn qb_n gnd cparasitic c=2f             $ 10 um to the cell edge
xcwt1 track1 gnd cparasitic c=1f            $ 5 um within a latch
xcwh1 hold1 gnd cparasitic c=1f             $ 5 um within a latch
xcwk1 tail1 gnd cparasitic c=1f             $ 5 um within a latch
xcwt2 track2 gnd cparasitic c=1f            $ 5 um within a latch
xcwh2 hold2 gnd cparasitic c=1f             $ 5 um within a latch
xcwk2 tail2 gnd cparasitic c=1f             $ 5 um within a latch
xcwt3 track3 gnd cparasitic c=1f            $ 5 um within a latch
xcwh3 hold3 gnd cparasitic c=1f             $ 5 um within a latch
xcwk3 tail3 gnd cparasitic c=1f             $ 5 um within a latch
xcwt4 track4 gnd cparasitic c=1f            $ 5 um within a latch
xcwh4 hold4 gnd cparasitic c=1f             $ 5 um within a latch
xcwk4 tail4 gnd cparasitic c=1f             $ 5 um within a latch
xcwt5 track5 gnd cparasitic c=1f            $ 5 um within a latch
xcwh5 hold5 gnd cparasitic c=1f             $ 5 um within a latch
xcwk5 tail5 gnd cparasitic c=1f             $ 5 um within a latch
xcwb vbn gnd cparasitic c=10f               $ 50 um bias line to five tails

.ends demux_1to2
