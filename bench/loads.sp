* loads that stand for the demultiplexers outside the lane
.subckt demux_input_load d vdd gnd
xmn q d gnd gnd sg13_lv_nmos w=1u l=0.13u     $ first flip-flop input stage
xmp q d vdd vdd sg13_lv_pmos w=2u l=0.13u
xcw d gnd cparasitic c=2f
.ends demux_input_load

.subckt word_clock_load clk vdd gnd
xmn q clk gnd gnd sg13_lv_nmos w=60u l=0.13u ng=30     $ sixteen demux_1to8 and the word_divider, clock pins
xmp q clk vdd vdd sg13_lv_pmos w=120u l=0.13u ng=30
xcw clk gnd cparasitic c=150f                          $ 750 um clock spine
.ends word_clock_load
