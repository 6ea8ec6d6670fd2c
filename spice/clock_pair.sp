* clock_pair: data and edge interpolators with the samplers and dividers they clock
.subckt clock_pair ck_i_p ck_i_n ck_q_p ck_q_n phase_sign_i phase_sign_q
+ phase_cell0 phase_cell1 phase_cell2 phase_cell3 phase_cell4 phase_cell5 phase_cell6 phase_cell7 phase_cell8 phase_cell9 phase_cell10 phase_cell11 phase_cell12 phase_cell13 phase_cell14 phase_cell15 phase_cell16 phase_cell17 phase_cell18 phase_cell19 phase_cell20 phase_cell21 phase_cell22 phase_cell23 phase_cell24 phase_cell25 phase_cell26 phase_cell27 phase_cell28 phase_cell29 phase_cell30 phase_cell31
+ din_p din_n sd0_p sd0_n sd1_p sd1_n se0_p se0_n se1_p se1_n c2i_p c2i_n c2q_p c2q_n
+ vcc vdd gnd vbn

* interpolators, the edge one turned by 90 degrees
xpid ck_i_p ck_i_n ck_q_p ck_q_n phase_sign_i phase_sign_q
+ phase_cell0 phase_cell1 phase_cell2 phase_cell3 phase_cell4 phase_cell5 phase_cell6 phase_cell7 phase_cell8 phase_cell9 phase_cell10 phase_cell11 phase_cell12 phase_cell13 phase_cell14 phase_cell15 phase_cell16 phase_cell17 phase_cell18 phase_cell19 phase_cell20 phase_cell21 phase_cell22 phase_cell23 phase_cell24 phase_cell25 phase_cell26 phase_cell27 phase_cell28 phase_cell29 phase_cell30 phase_cell31
+ clkd_p clkd_n vcc vdd gnd vbn phase_interpolator
xpie ck_q_p ck_q_n ck_i_n ck_i_p phase_sign_i phase_sign_q
+ phase_cell0 phase_cell1 phase_cell2 phase_cell3 phase_cell4 phase_cell5 phase_cell6 phase_cell7 phase_cell8 phase_cell9 phase_cell10 phase_cell11 phase_cell12 phase_cell13 phase_cell14 phase_cell15 phase_cell16 phase_cell17 phase_cell18 phase_cell19 phase_cell20 phase_cell21 phase_cell22 phase_cell23 phase_cell24 phase_cell25 phase_cell26 phase_cell27 phase_cell28 phase_cell29 phase_cell30 phase_cell31
+ clke_p clke_n vcc vdd gnd vbn phase_interpolator

* samplers
xsd0 din_p din_n clkd_p clkd_n sd0_p sd0_n vcc gnd vbn sampler
xsd1 din_p din_n clkd_n clkd_p sd1_p sd1_n vcc gnd vbn sampler
xse0 din_p din_n clke_p clke_n se0_p se0_n vcc gnd vbn sampler
xse1 din_p din_n clke_n clke_p se1_p se1_n vcc gnd vbn sampler

* first divider on clk_d, and the dummy that gives clk_e the same load
xdiv1 clkd_p clkd_n c2i_p c2i_n c2q_p c2q_n vcc gnd vbn divider
xdivx clke_p clke_n dxi_p dxi_n dxq_p dxq_n vcc gnd vbn divider

* wire
xcw_clkd_p clkd_p gnd cparasitic c=40f       $ interpolator to samplers and divider, 200 um
xcw_clkd_n clkd_n gnd cparasitic c=40f
xcw_clke_p clke_p gnd cparasitic c=40f       $ same run as clk_d
xcw_clke_n clke_n gnd cparasitic c=40f
xcw_sd0_p sd0_p gnd cparasitic c=20f         $ sampler to demultiplexer, 100 um
xcw_sd0_n sd0_n gnd cparasitic c=20f
xcw_sd1_p sd1_p gnd cparasitic c=20f
xcw_sd1_n sd1_n gnd cparasitic c=20f
xcw_se0_p se0_p gnd cparasitic c=20f
xcw_se0_n se0_n gnd cparasitic c=20f
xcw_se1_p se1_p gnd cparasitic c=20f
xcw_se1_n se1_n gnd cparasitic c=20f
xcw_c2i_p c2i_p gnd cparasitic c=60f         $ divider to demultiplexer clocks, 300 um
xcw_c2i_n c2i_n gnd cparasitic c=60f
xcw_c2q_p c2q_p gnd cparasitic c=60f
xcw_c2q_n c2q_n gnd cparasitic c=60f
xcw_dxi_p dxi_p gnd cparasitic c=60f         $ dummy divider loaded as the real one
xcw_dxi_n dxi_n gnd cparasitic c=60f
xcw_dxq_p dxq_p gnd cparasitic c=60f
xcw_dxq_n dxq_n gnd cparasitic c=60f
.ends clock_pair
