* clock_pair: data and edge interpolators with the samplers and dividers they clock

* One clock path: an interpolator with the two samplers and the divider it clocks
.subckt clock_path ck_i_p ck_i_n ck_q_p ck_q_n phase_sign_i phase_sign_q
+ phase_cell0 phase_cell1 phase_cell2 phase_cell3 phase_cell4 phase_cell5 phase_cell6 phase_cell7 phase_cell8 phase_cell9 phase_cell10 phase_cell11 phase_cell12 phase_cell13 phase_cell14 phase_cell15 phase_cell16 phase_cell17 phase_cell18 phase_cell19 phase_cell20 phase_cell21 phase_cell22 phase_cell23 phase_cell24 phase_cell25 phase_cell26 phase_cell27 phase_cell28 phase_cell29 phase_cell30 phase_cell31
+ din_p din_n clk_p clk_n s0_p s0_n s1_p s1_n c2i_p c2i_n c2q_p c2q_n
+ vcc vdd gnd vbn
xpi ck_i_p ck_i_n ck_q_p ck_q_n phase_sign_i phase_sign_q
+ phase_cell0 phase_cell1 phase_cell2 phase_cell3 phase_cell4 phase_cell5 phase_cell6 phase_cell7 phase_cell8 phase_cell9 phase_cell10 phase_cell11 phase_cell12 phase_cell13 phase_cell14 phase_cell15 phase_cell16 phase_cell17 phase_cell18 phase_cell19 phase_cell20 phase_cell21 phase_cell22 phase_cell23 phase_cell24 phase_cell25 phase_cell26 phase_cell27 phase_cell28 phase_cell29 phase_cell30 phase_cell31
+ clk_p clk_n vcc vdd gnd vbn phase_interpolator
xs0 din_p din_n clk_p clk_n s0_p s0_n vcc gnd vbn sampler
xs1 din_p din_n clk_n clk_p s1_p s1_n vcc gnd vbn sampler
xdiv clk_p clk_n c2i_p c2i_n c2q_p c2q_n vcc gnd vbn divider

* wire
xcw_clk_p clk_p gnd cparasitic c=40f         $ interpolator to samplers and divider, 200 um
xcw_clk_n clk_n gnd cparasitic c=40f
xcw_s0_p s0_p gnd cparasitic c=20f           $ sampler to demultiplexer, 100 um
xcw_s0_n s0_n gnd cparasitic c=20f
xcw_s1_p s1_p gnd cparasitic c=20f
xcw_s1_n s1_n gnd cparasitic c=20f
xcw_c2i_p c2i_p gnd cparasitic c=60f         $ divider to demultiplexer clocks, 300 um
xcw_c2i_n c2i_n gnd cparasitic c=60f
xcw_c2q_p c2q_p gnd cparasitic c=60f
xcw_c2q_n c2q_n gnd cparasitic c=60f
.ends clock_path

.subckt clock_pair ck_i_p ck_i_n ck_q_p ck_q_n phase_sign_i phase_sign_q
+ phase_cell0 phase_cell1 phase_cell2 phase_cell3 phase_cell4 phase_cell5 phase_cell6 phase_cell7 phase_cell8 phase_cell9 phase_cell10 phase_cell11 phase_cell12 phase_cell13 phase_cell14 phase_cell15 phase_cell16 phase_cell17 phase_cell18 phase_cell19 phase_cell20 phase_cell21 phase_cell22 phase_cell23 phase_cell24 phase_cell25 phase_cell26 phase_cell27 phase_cell28 phase_cell29 phase_cell30 phase_cell31
+ din_p din_n sd0_p sd0_n sd1_p sd1_n se0_p se0_n se1_p se1_n c2i_p c2i_n c2q_p c2q_n
+ vcc vdd gnd vbn

* The edge path is turned by 90 degrees. Its divider is a dummy that gives
* clk_e the same load as clk_d.
xd ck_i_p ck_i_n ck_q_p ck_q_n phase_sign_i phase_sign_q
+ phase_cell0 phase_cell1 phase_cell2 phase_cell3 phase_cell4 phase_cell5 phase_cell6 phase_cell7 phase_cell8 phase_cell9 phase_cell10 phase_cell11 phase_cell12 phase_cell13 phase_cell14 phase_cell15 phase_cell16 phase_cell17 phase_cell18 phase_cell19 phase_cell20 phase_cell21 phase_cell22 phase_cell23 phase_cell24 phase_cell25 phase_cell26 phase_cell27 phase_cell28 phase_cell29 phase_cell30 phase_cell31
+ din_p din_n clkd_p clkd_n sd0_p sd0_n sd1_p sd1_n c2i_p c2i_n c2q_p c2q_n
+ vcc vdd gnd vbn clock_path
xe ck_q_p ck_q_n ck_i_n ck_i_p phase_sign_i phase_sign_q
+ phase_cell0 phase_cell1 phase_cell2 phase_cell3 phase_cell4 phase_cell5 phase_cell6 phase_cell7 phase_cell8 phase_cell9 phase_cell10 phase_cell11 phase_cell12 phase_cell13 phase_cell14 phase_cell15 phase_cell16 phase_cell17 phase_cell18 phase_cell19 phase_cell20 phase_cell21 phase_cell22 phase_cell23 phase_cell24 phase_cell25 phase_cell26 phase_cell27 phase_cell28 phase_cell29 phase_cell30 phase_cell31
+ din_p din_n clke_p clke_n se0_p se0_n se1_p se1_n dxi_p dxi_n dxq_p dxq_n
+ vcc vdd gnd vbn clock_path
.ends clock_pair
