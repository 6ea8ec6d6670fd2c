* demux_1to4: CML 1:4 demultiplexer from three demux_1to2

.subckt demux_1to4 d_p d_n ck2_p ck2_n ck4_p ck4_n q0_p q0_n q1_p q1_n q2_p q2_n q3_p q3_n vcc gnd vbn

* first stage at 4.977 Gb/s
xfirst d_p d_n ck2_p ck2_n early_p early_n late_p late_n vcc gnd vbn demux_1to2

* second stage at 2.488 Gb/s
xearly early_p early_n ck4_p ck4_n q0_p q0_n q2_p q2_n vcc gnd vbn demux_1to2
xlate late_p late_n ck4_p ck4_n q1_p q1_n q3_p q3_n vcc gnd vbn demux_1to2

* wire loads
xcwap early_p gnd cparasitic c=10f          $ 50 um to the second stage
xcwan early_n gnd cparasitic c=10f          $ 50 um to the second stage
xcwbp late_p gnd cparasitic c=10f           $ 50 um to the second stage
xcwbn late_n gnd cparasitic c=10f           $ 50 um to the second stage
xcwcp ck4_p gnd cparasitic c=8f             $ 40 um between the second stages
xcwcn ck4_n gnd cparasitic c=8f             $ 40 um between the second stages

.ends demux_1to4
