* loads that stand for the demultiplexers outside the lane

* One demux_1to8 data input: its own line input stage from spice/demux_1to8.sp,
* with the first flop's data gates and wire on dn. Both sit on the rail the
* pin is given, so the lane's stress figures see them on the lane's own vdd.
.subckt demux_input_load d vdd gnd
xin d dn vdd gnd demux_input
xmp_flop vdd dn vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1    $ first flop, master pmos stack
xmn_flop gnd dn gnd gnd sg13_lv_nmos w=0.45u l=0.13u ng=1   $ first flop, master nmos stack
.ends demux_input_load

* The word clock pins of sixteen demux_1to8 and the word_divider: seventeen
* clock buffer input stages (1.2u/0.6u each, 31 um of gate in all), the
* stages they drive, the pins' own wire and 750 um of clock spine.
.subckt word_clock_load clk vdd gnd
xmp first clk vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=17
xmn first clk gnd gnd sg13_lv_nmos w=0.6u l=0.13u ng=1 m=17
xmp_next second first vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=17
xmn_next second first gnd gnd sg13_lv_nmos w=1.5u l=0.13u ng=1 m=17
xcw_pins clk gnd cparasitic c=17f                            $ 5 um inside each block
xcw_first first gnd cparasitic c=17f
xcw_second second gnd cparasitic c=136f                      $ 40 um of ck in each block
xcw clk gnd cparasitic c=150f                                $ 750 um clock spine
.ends word_clock_load
