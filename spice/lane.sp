* lane: the receive slice from pads to the sixteen CMOS lines
.subckt lane rx_p rx_n ck_i_p ck_i_n ck_q_p ck_q_n iref phase_sign_i phase_sign_q
+ phase_cell0 phase_cell1 phase_cell2 phase_cell3 phase_cell4 phase_cell5 phase_cell6 phase_cell7 phase_cell8 phase_cell9 phase_cell10 phase_cell11 phase_cell12 phase_cell13 phase_cell14 phase_cell15 phase_cell16 phase_cell17 phase_cell18 phase_cell19 phase_cell20 phase_cell21 phase_cell22 phase_cell23 phase_cell24 phase_cell25 phase_cell26 phase_cell27 phase_cell28 phase_cell29 phase_cell30 phase_cell31
+ data0 data1 data2 data3 data4 data5 data6 data7
+ edge0 edge1 edge2 edge3 edge4 edge5 edge6 edge7
+ word_clk vcc vdd gnd

* front end
xterm rx_p rx_n vcc gnd termination
xlim rx_p rx_n din_p din_n vcc gnd vbn limiter
xbias iref vbn vcc vdd gnd bias

* clocks, samplers and first divider
xclk ck_i_p ck_i_n ck_q_p ck_q_n phase_sign_i phase_sign_q
+ phase_cell0 phase_cell1 phase_cell2 phase_cell3 phase_cell4 phase_cell5 phase_cell6 phase_cell7 phase_cell8 phase_cell9 phase_cell10 phase_cell11 phase_cell12 phase_cell13 phase_cell14 phase_cell15 phase_cell16 phase_cell17 phase_cell18 phase_cell19 phase_cell20 phase_cell21 phase_cell22 phase_cell23 phase_cell24 phase_cell25 phase_cell26 phase_cell27 phase_cell28 phase_cell29 phase_cell30 phase_cell31
+ din_p din_n sd0_p sd0_n sd1_p sd1_n se0_p se0_n se1_p se1_n c2i_p c2i_n c2q_p c2q_n
+ vcc vdd gnd vbn clock_pair

* second divider
xdiv2 c2i_p c2i_n c4i_p c4i_n c4q_p c4q_n vcc gnd vbn divider

* demultiplexers
xdm_d0 sd0_p sd0_n c2q_p c2q_n c4q_p c4q_n d0q0_p d0q0_n d0q1_p d0q1_n d0q2_p d0q2_n d0q3_p d0q3_n vcc gnd vbn demux_1to4
xdm_d1 sd1_p sd1_n c2i_p c2i_n c4q_p c4q_n d1q0_p d1q0_n d1q1_p d1q1_n d1q2_p d1q2_n d1q3_p d1q3_n vcc gnd vbn demux_1to4
xdm_e0 se0_p se0_n c2q_p c2q_n c4q_p c4q_n e0q0_p e0q0_n e0q1_p e0q1_n e0q2_p e0q2_n e0q3_p e0q3_n vcc gnd vbn demux_1to4
xdm_e1 se1_p se1_n c2i_p c2i_n c4q_p c4q_n e1q0_p e1q0_n e1q1_p e1q1_n e1q2_p e1q2_n e1q3_p e1q3_n vcc gnd vbn demux_1to4

* converters
xcv_d0q0 d0q0_p d0q0_n data0 vcc vdd gnd vbn cml_to_cmos
xcv_d0q1 d0q1_p d0q1_n data1 vcc vdd gnd vbn cml_to_cmos
xcv_d0q2 d0q2_p d0q2_n data2 vcc vdd gnd vbn cml_to_cmos
xcv_d0q3 d0q3_p d0q3_n data3 vcc vdd gnd vbn cml_to_cmos
xcv_d1q0 d1q0_p d1q0_n data4 vcc vdd gnd vbn cml_to_cmos
xcv_d1q1 d1q1_p d1q1_n data5 vcc vdd gnd vbn cml_to_cmos
xcv_d1q2 d1q2_p d1q2_n data6 vcc vdd gnd vbn cml_to_cmos
xcv_d1q3 d1q3_p d1q3_n data7 vcc vdd gnd vbn cml_to_cmos
xcv_e0q0 e0q0_p e0q0_n edge0 vcc vdd gnd vbn cml_to_cmos
xcv_e0q1 e0q1_p e0q1_n edge1 vcc vdd gnd vbn cml_to_cmos
xcv_e0q2 e0q2_p e0q2_n edge2 vcc vdd gnd vbn cml_to_cmos
xcv_e0q3 e0q3_p e0q3_n edge3 vcc vdd gnd vbn cml_to_cmos
xcv_e1q0 e1q0_p e1q0_n edge4 vcc vdd gnd vbn cml_to_cmos
xcv_e1q1 e1q1_p e1q1_n edge5 vcc vdd gnd vbn cml_to_cmos
xcv_e1q2 e1q2_p e1q2_n edge6 vcc vdd gnd vbn cml_to_cmos
xcv_e1q3 e1q3_p e1q3_n edge7 vcc vdd gnd vbn cml_to_cmos
xwcd c4q_n c4q_p word_clk vcc vdd gnd vbn word_clock_driver

* wire between blocks
xcw_din_p din_p gnd cparasitic c=30f   $ limiter to four samplers, 150 um
xcw_din_n din_n gnd cparasitic c=30f
xcw_c4i_p c4i_p gnd cparasitic c=60f   $ divider to demultiplexer clocks, 300 um
xcw_c4i_n c4i_n gnd cparasitic c=60f
xcw_c4q_p c4q_p gnd cparasitic c=60f
xcw_c4q_n c4q_n gnd cparasitic c=60f
xcw_data0 data0 gnd cparasitic c=20f   $ converter to demultiplexer, 100 um
xcw_data1 data1 gnd cparasitic c=20f
xcw_data2 data2 gnd cparasitic c=20f
xcw_data3 data3 gnd cparasitic c=20f
xcw_data4 data4 gnd cparasitic c=20f
xcw_data5 data5 gnd cparasitic c=20f
xcw_data6 data6 gnd cparasitic c=20f
xcw_data7 data7 gnd cparasitic c=20f
xcw_edge0 edge0 gnd cparasitic c=20f
xcw_edge1 edge1 gnd cparasitic c=20f
xcw_edge2 edge2 gnd cparasitic c=20f
xcw_edge3 edge3 gnd cparasitic c=20f
xcw_edge4 edge4 gnd cparasitic c=20f
xcw_edge5 edge5 gnd cparasitic c=20f
xcw_edge6 edge6 gnd cparasitic c=20f
xcw_edge7 edge7 gnd cparasitic c=20f

* on-die decoupling
xdc_vcc vcc gnd cap_cmim w=100u l=100u m=10   $ 150 pF on the 2.5 V rail
xdc_vdd vdd gnd cap_cmim w=100u l=100u m=4    $ 60 pF on the 1.2 V rail

* 1.2 V rail damper
* The package's 1 nH against the 60 pF alone rings at 650 MHz with a Q near 8. Behind
* sqrt(1 nH / 60 pF) = 4 ohm, thirteen times that capacitance turns the ring into a
* resistor and lets the 4 ns power-up ramp end without overshoot. The MOS capacitors
* sit under the MIM plates. They charge through the 4 ohm with a time constant of
* about 3 ns, so the rail sits up to 20 mV low for a few ns after the ramp.
xrd_vdd vdd vdd_damp gnd rppd w=50u l=0.5u                        $ 3.8 to 4.3 ohm over the corners
xcd_vdd gnd vdd_damp gnd gnd sg13_lv_nmos w=10u l=5u ng=1 m=1200  $ 800 pF in 60000 um2, gate at most vdd

.ends lane
