demux bench: sixteen demux_1to8 and the word_divider on the word clock driver
* The run supplies the corner (models, temperature, vdd, vdd_cmos) and the cells
* demux_1to8, word_divider and word_clock_driver. The waveforms go to demux_out.txt
* in the current folder, for demux_check.py.

.param period=803.755p
.param first_rise=1n
.param driver_delay=230p
.param swing=0.1
.param edge=60p
.option reltol=2e-3 vntol=1e-4 abstol=1e-10 trtol=10

* rails through the package, on-die decoupling
vvdd vdd_pad 0 {vdd_cmos}
rvdd vdd_pad vdd_pkg 0.5
lvdd vdd_pkg vdd 1n
xcdvdd vdd 0 cap_cmim w=250u l=250u
vvcc vcc_pad 0 {vdd}
rvcc vcc_pad vcc_pkg 0.5
lvcc vcc_pkg vcc 1n
xcdvcc vcc 0 cap_cmim w=100u l=100u

* tail bias, one diode-connected tail unit at 100 uA
ibias vcc vbn 100u
xmbias vbn vbn 0 0 sg13_lv_nmos w=10u l=1u ng=1

* 1.244 GHz lower-level clock, 200 mVpp a side through 50 ohm. It starts at
* its mean, as the driver's coupling capacitors need, and it leads by the
* driver's delay so that clk rises at the demux_1to8 pins at first_rise.
vckcm ck_cm 0 {vdd-1.05}
vckp ckp_src ck_cm pwl(0 0 {edge/2} {swing} {period/2-edge/2} {swing} {period/2+edge/2} {-swing}
+ {period-edge/2} {-swing} {period} 0) r=0 td={first_rise-driver_delay}
vckn ckn_src ck_cm pwl(0 0 {edge/2} {-swing} {period/2-edge/2} {-swing} {period/2+edge/2} {swing}
+ {period-edge/2} {swing} {period} 0) r=0 td={first_rise-driver_delay}
rckp ckp_src ck_p 50
rckn ckn_src ck_n 50
xdriver ck_p ck_n clk vcc vdd 0 vbn word_clock_driver
xcwclk clk 0 cparasitic c=150f                         $ 750 um clock spine

* Sixteen lines, PRBS7 from bit 8k on line k, clk rising in the middle of each
* bit. Edges come 150 ps after the clock fall into odd bits and 150 ps before it
* into even bits, so every odd bit is 300 ps short on both sides.
vd0 d0_src 0 pwl(0n 0 5.2307n 0 5.3107n {vdd_cmos} 6.3344n {vdd_cmos} 6.4144n 0 10.053n 0
+ 10.133n {vdd_cmos} 11.661n {vdd_cmos} 11.741n 0 14.876n 0 14.956n {vdd_cmos}
+ 15.979n {vdd_cmos} 16.059n 0 16.483n 0 16.563n {vdd_cmos} 17.587n {vdd_cmos} 17.667n 0
+ 19.698n 0 19.778n {vdd_cmos})
rd0 d0_src d0 50
xcwd0 d0 0 cparasitic c=20f                          $ 100 um from the converter
vd1 d1_src 0 pwl(0n 0 3.6231n 0 3.7031n {vdd_cmos} 5.2307n {vdd_cmos} 5.3107n 0 8.4457n 0
+ 8.5257n {vdd_cmos} 9.5494n {vdd_cmos} 9.6294n 0 10.053n 0 10.133n {vdd_cmos}
+ 11.157n {vdd_cmos} 11.237n 0 13.268n 0 13.348n {vdd_cmos} 16.483n {vdd_cmos} 16.563n 0
+ 18.091n 0 18.171n {vdd_cmos} 19.194n {vdd_cmos} 19.274n 0 21.306n 0 21.386n {vdd_cmos}
+ 22.41n {vdd_cmos} 22.49n 0)
rd1 d1_src d1 50
xcwd1 d1 0 cparasitic c=20f                          $ 100 um from the converter
vd2 d2_src 0 pwl(0n 0 2.0156n 0 2.0956n {vdd_cmos} 3.1194n {vdd_cmos} 3.1994n 0 3.6231n 0
+ 3.7031n {vdd_cmos} 4.7269n {vdd_cmos} 4.8069n 0 6.8382n 0 6.9182n {vdd_cmos}
+ 10.053n {vdd_cmos} 10.133n 0 11.661n 0 11.741n {vdd_cmos} 12.764n {vdd_cmos} 12.844n 0
+ 14.876n 0 14.956n {vdd_cmos} 15.979n {vdd_cmos} 16.059n 0 16.483n 0 16.563n {vdd_cmos}
+ 18.091n {vdd_cmos} 18.171n 0 19.698n 0 19.778n {vdd_cmos} 22.41n {vdd_cmos} 22.49n 0)
rd2 d2_src d2 50
xcwd2 d2 0 cparasitic c=20f                          $ 100 um from the converter
vd3 d3_src 0 pwl(0n {vdd_cmos} 3.6231n {vdd_cmos} 3.7031n 0 5.2307n 0 5.3107n {vdd_cmos}
+ 6.3344n {vdd_cmos} 6.4144n 0 8.4457n 0 8.5257n {vdd_cmos} 9.5494n {vdd_cmos} 9.6294n 0
+ 10.053n 0 10.133n {vdd_cmos} 11.661n {vdd_cmos} 11.741n 0 13.268n 0 13.348n {vdd_cmos}
+ 15.979n {vdd_cmos} 16.059n 0 16.483n 0 16.563n {vdd_cmos} 17.587n {vdd_cmos} 17.667n 0
+ 18.091n 0 18.171n {vdd_cmos} 19.194n {vdd_cmos} 19.274n 0 20.802n 0 20.882n {vdd_cmos})
rd3 d3_src d3 50
xcwd3 d3 0 cparasitic c=20f                          $ 100 um from the converter
vd4 d4_src 0 pwl(0n 0 2.0156n 0 2.0956n {vdd_cmos} 3.1194n {vdd_cmos} 3.1994n 0 3.6231n 0
+ 3.7031n {vdd_cmos} 5.2307n {vdd_cmos} 5.3107n 0 6.8382n 0 6.9182n {vdd_cmos}
+ 9.5494n {vdd_cmos} 9.6294n 0 10.053n 0 10.133n {vdd_cmos} 11.157n {vdd_cmos} 11.237n 0
+ 11.661n 0 11.741n {vdd_cmos} 12.764n {vdd_cmos} 12.844n 0 14.372n 0 14.452n {vdd_cmos}
+ 18.091n {vdd_cmos} 18.171n 0 19.194n 0 19.274n {vdd_cmos} 19.698n {vdd_cmos} 19.778n 0)
rd4 d4_src d4 50
xcwd4 d4 0 cparasitic c=20f                          $ 100 um from the converter
vd5 d5_src 0 pwl(0n {vdd_cmos} 3.1194n {vdd_cmos} 3.1994n 0 3.6231n 0 3.7031n {vdd_cmos}
+ 4.7269n {vdd_cmos} 4.8069n 0 5.2307n 0 5.3107n {vdd_cmos} 6.3344n {vdd_cmos} 6.4144n 0
+ 7.9419n 0 8.0219n {vdd_cmos} 11.661n {vdd_cmos} 11.741n 0 12.764n 0 12.844n {vdd_cmos}
+ 13.268n {vdd_cmos} 13.348n 0 16.483n 0 16.563n {vdd_cmos} 19.194n {vdd_cmos} 19.274n 0
+ 21.306n 0 21.386n {vdd_cmos} 22.41n {vdd_cmos} 22.49n 0)
rd5 d5_src d5 50
xcwd5 d5 0 cparasitic c=20f                          $ 100 um from the converter
vd6 d6_src 0 pwl(0n 0 1.5119n 0 1.5919n {vdd_cmos} 5.2307n {vdd_cmos} 5.3107n 0 6.3344n 0
+ 6.4144n {vdd_cmos} 6.8382n {vdd_cmos} 6.9182n 0 10.053n 0 10.133n {vdd_cmos}
+ 12.764n {vdd_cmos} 12.844n 0 14.876n 0 14.956n {vdd_cmos} 15.979n {vdd_cmos} 16.059n 0
+ 17.587n 0 17.667n {vdd_cmos} 18.091n {vdd_cmos} 18.171n 0 19.698n 0 19.778n {vdd_cmos}
+ 21.306n {vdd_cmos} 21.386n 0 22.41n 0 22.49n {vdd_cmos})
rd6 d6_src d6 50
xcwd6 d6 0 cparasitic c=20f                          $ 100 um from the converter
vd7 d7_src 0 pwl(0n 0 3.6231n 0 3.7031n {vdd_cmos} 6.3344n {vdd_cmos} 6.4144n 0 8.4457n 0
+ 8.5257n {vdd_cmos} 9.5494n {vdd_cmos} 9.6294n 0 11.157n 0 11.237n {vdd_cmos}
+ 11.661n {vdd_cmos} 11.741n 0 13.268n 0 13.348n {vdd_cmos} 14.876n {vdd_cmos} 14.956n 0
+ 15.979n 0 16.059n {vdd_cmos} 17.587n {vdd_cmos} 17.667n 0 18.091n 0 18.171n {vdd_cmos}
+ 19.194n {vdd_cmos} 19.274n 0 19.698n 0 19.778n {vdd_cmos} 21.306n {vdd_cmos} 21.386n 0
+ 22.41n 0 22.49n {vdd_cmos})
rd7 d7_src d7 50
xcwd7 d7 0 cparasitic c=20f                          $ 100 um from the converter
vd8 d8_src 0 pwl(0n 0 2.0156n 0 2.0956n {vdd_cmos} 3.1194n {vdd_cmos} 3.1994n 0 4.7269n 0
+ 4.8069n {vdd_cmos} 5.2307n {vdd_cmos} 5.3107n 0 6.8382n 0 6.9182n {vdd_cmos}
+ 8.4457n {vdd_cmos} 8.5257n 0 9.5494n 0 9.6294n {vdd_cmos} 11.157n {vdd_cmos} 11.237n 0
+ 11.661n 0 11.741n {vdd_cmos} 12.764n {vdd_cmos} 12.844n 0 13.268n 0 13.348n {vdd_cmos}
+ 14.876n {vdd_cmos} 14.956n 0 15.979n 0 16.059n {vdd_cmos} 19.194n {vdd_cmos} 19.274n 0
+ 19.698n 0 19.778n {vdd_cmos} 21.306n {vdd_cmos} 21.386n 0)
rd8 d8_src d8 50
xcwd8 d8 0 cparasitic c=20f                          $ 100 um from the converter
vd9 d9_src 0 pwl(0n {vdd_cmos} 2.0156n {vdd_cmos} 2.0956n 0 3.1194n 0 3.1994n {vdd_cmos}
+ 4.7269n {vdd_cmos} 4.8069n 0 5.2307n 0 5.3107n {vdd_cmos} 6.3344n {vdd_cmos} 6.4144n 0
+ 6.8382n 0 6.9182n {vdd_cmos} 8.4457n {vdd_cmos} 8.5257n 0 9.5494n 0 9.6294n {vdd_cmos}
+ 12.764n {vdd_cmos} 12.844n 0 13.268n 0 13.348n {vdd_cmos} 14.876n {vdd_cmos} 14.956n 0
+ 17.587n 0 17.667n {vdd_cmos} 19.194n {vdd_cmos} 19.274n 0 19.698n 0 19.778n {vdd_cmos}
+ 20.802n {vdd_cmos} 20.882n 0 22.41n 0 22.49n {vdd_cmos})
rd9 d9_src d9 50
xcwd9 d9 0 cparasitic c=20f                          $ 100 um from the converter
vd10 d10_src 0 pwl(0n {vdd_cmos} 2.0156n {vdd_cmos} 2.0956n 0 3.1194n 0 3.1994n {vdd_cmos}
+ 6.3344n {vdd_cmos} 6.4144n 0 6.8382n 0 6.9182n {vdd_cmos} 8.4457n {vdd_cmos} 8.5257n 0
+ 11.157n 0 11.237n {vdd_cmos} 12.764n {vdd_cmos} 12.844n 0 13.268n 0 13.348n {vdd_cmos}
+ 14.372n {vdd_cmos} 14.452n 0 15.979n 0 16.059n {vdd_cmos} 16.483n {vdd_cmos} 16.563n 0
+ 17.587n 0 17.667n {vdd_cmos} 19.698n {vdd_cmos} 19.778n 0 20.802n 0 20.882n {vdd_cmos})
rd10 d10_src d10 50
xcwd10 d10 0 cparasitic c=20f                          $ 100 um from the converter
vd11 d11_src 0 pwl(0n {vdd_cmos} 2.0156n {vdd_cmos} 2.0956n 0 4.7269n 0 4.8069n {vdd_cmos}
+ 6.3344n {vdd_cmos} 6.4144n 0 6.8382n 0 6.9182n {vdd_cmos} 7.9419n {vdd_cmos} 8.0219n 0
+ 9.5494n 0 9.6294n {vdd_cmos} 10.053n {vdd_cmos} 10.133n 0 11.157n 0 11.237n {vdd_cmos}
+ 13.268n {vdd_cmos} 13.348n 0 14.372n 0 14.452n {vdd_cmos} 16.483n {vdd_cmos} 16.563n 0
+ 18.091n 0 18.171n {vdd_cmos} 19.698n {vdd_cmos} 19.778n 0 21.306n 0 21.386n {vdd_cmos}
+ 22.41n {vdd_cmos} 22.49n 0)
rd11 d11_src d11 50
xcwd11 d11 0 cparasitic c=20f                          $ 100 um from the converter
vd12 d12_src 0 pwl(0n {vdd_cmos} 1.5119n {vdd_cmos} 1.5919n 0 3.1194n 0 3.1994n {vdd_cmos}
+ 3.6231n {vdd_cmos} 3.7031n 0 4.7269n 0 4.8069n {vdd_cmos} 6.8382n {vdd_cmos} 6.9182n 0
+ 7.9419n 0 8.0219n {vdd_cmos} 10.053n {vdd_cmos} 10.133n 0 11.661n 0 11.741n {vdd_cmos}
+ 13.268n {vdd_cmos} 13.348n 0 14.876n 0 14.956n {vdd_cmos} 15.979n {vdd_cmos} 16.059n 0
+ 16.483n 0 16.563n {vdd_cmos} 17.587n {vdd_cmos} 17.667n 0 18.091n 0 18.171n {vdd_cmos}
+ 19.194n {vdd_cmos} 19.274n 0 19.698n 0 19.778n {vdd_cmos})
rd12 d12_src d12 50
xcwd12 d12 0 cparasitic c=20f                          $ 100 um from the converter
vd13 d13_src 0 pwl(0n 0 1.5119n 0 1.5919n {vdd_cmos} 3.6231n {vdd_cmos} 3.7031n 0 5.2307n 0
+ 5.3107n {vdd_cmos} 6.8382n {vdd_cmos} 6.9182n 0 8.4457n 0 8.5257n {vdd_cmos}
+ 9.5494n {vdd_cmos} 9.6294n 0 10.053n 0 10.133n {vdd_cmos} 11.157n {vdd_cmos} 11.237n 0
+ 11.661n 0 11.741n {vdd_cmos} 12.764n {vdd_cmos} 12.844n 0 13.268n 0 13.348n {vdd_cmos}
+ 19.194n {vdd_cmos} 19.274n 0)
rd13 d13_src d13 50
xcwd13 d13 0 cparasitic c=20f                          $ 100 um from the converter
vd14 d14_src 0 pwl(0n 0 2.0156n 0 2.0956n {vdd_cmos} 3.1194n {vdd_cmos} 3.1994n 0 3.6231n 0
+ 3.7031n {vdd_cmos} 4.7269n {vdd_cmos} 4.8069n 0 5.2307n 0 5.3107n {vdd_cmos}
+ 6.3344n {vdd_cmos} 6.4144n 0 6.8382n 0 6.9182n {vdd_cmos} 12.764n {vdd_cmos} 12.844n 0
+ 17.587n 0 17.667n {vdd_cmos} 18.091n {vdd_cmos} 18.171n 0 22.41n 0 22.49n {vdd_cmos})
rd14 d14_src d14 50
xcwd14 d14 0 cparasitic c=20f                          $ 100 um from the converter
vd15 d15_src 0 pwl(0n {vdd_cmos} 6.3344n {vdd_cmos} 6.4144n 0 11.157n 0 11.237n {vdd_cmos}
+ 11.661n {vdd_cmos} 11.741n 0 15.979n 0 16.059n {vdd_cmos} 17.587n {vdd_cmos} 17.667n 0
+ 20.802n 0 20.882n {vdd_cmos} 21.306n {vdd_cmos} 21.386n 0 22.41n 0 22.49n {vdd_cmos})
rd15 d15_src d15 50
xcwd15 d15 0 cparasitic c=20f                          $ 100 um from the converter

* word divider, load enable line and strobe
xdivider clk ld wclk vdd 0 word_divider
xcwld ld 0 cparasitic c=120f                           $ 600 um along the sixteen blocks
xcwwclk wclk 0 cparasitic c=150f                       $ logic clock input and wire

* demultiplexers, each output loaded by wire and a logic input
xdemux0 d0 clk ld q0_0 q0_1 q0_2 q0_3 q0_4 q0_5 q0_6 q0_7 vdd 0 demux_1to8
xdemux1 d1 clk ld q1_0 q1_1 q1_2 q1_3 q1_4 q1_5 q1_6 q1_7 vdd 0 demux_1to8
xdemux2 d2 clk ld q2_0 q2_1 q2_2 q2_3 q2_4 q2_5 q2_6 q2_7 vdd 0 demux_1to8
xdemux3 d3 clk ld q3_0 q3_1 q3_2 q3_3 q3_4 q3_5 q3_6 q3_7 vdd 0 demux_1to8
xdemux4 d4 clk ld q4_0 q4_1 q4_2 q4_3 q4_4 q4_5 q4_6 q4_7 vdd 0 demux_1to8
xdemux5 d5 clk ld q5_0 q5_1 q5_2 q5_3 q5_4 q5_5 q5_6 q5_7 vdd 0 demux_1to8
xdemux6 d6 clk ld q6_0 q6_1 q6_2 q6_3 q6_4 q6_5 q6_6 q6_7 vdd 0 demux_1to8
xdemux7 d7 clk ld q7_0 q7_1 q7_2 q7_3 q7_4 q7_5 q7_6 q7_7 vdd 0 demux_1to8
xdemux8 d8 clk ld q8_0 q8_1 q8_2 q8_3 q8_4 q8_5 q8_6 q8_7 vdd 0 demux_1to8
xdemux9 d9 clk ld q9_0 q9_1 q9_2 q9_3 q9_4 q9_5 q9_6 q9_7 vdd 0 demux_1to8
xdemux10 d10 clk ld q10_0 q10_1 q10_2 q10_3 q10_4 q10_5 q10_6 q10_7 vdd 0 demux_1to8
xdemux11 d11 clk ld q11_0 q11_1 q11_2 q11_3 q11_4 q11_5 q11_6 q11_7 vdd 0 demux_1to8
xdemux12 d12 clk ld q12_0 q12_1 q12_2 q12_3 q12_4 q12_5 q12_6 q12_7 vdd 0 demux_1to8
xdemux13 d13 clk ld q13_0 q13_1 q13_2 q13_3 q13_4 q13_5 q13_6 q13_7 vdd 0 demux_1to8
xdemux14 d14 clk ld q14_0 q14_1 q14_2 q14_3 q14_4 q14_5 q14_6 q14_7 vdd 0 demux_1to8
xdemux15 d15 clk ld q15_0 q15_1 q15_2 q15_3 q15_4 q15_5 q15_6 q15_7 vdd 0 demux_1to8
xcwq0_0 q0_0 0 cparasitic c=15f
xcwq0_1 q0_1 0 cparasitic c=15f
xcwq0_2 q0_2 0 cparasitic c=15f
xcwq0_3 q0_3 0 cparasitic c=15f
xcwq0_4 q0_4 0 cparasitic c=15f
xcwq0_5 q0_5 0 cparasitic c=15f
xcwq0_6 q0_6 0 cparasitic c=15f
xcwq0_7 q0_7 0 cparasitic c=15f
xcwq1_0 q1_0 0 cparasitic c=15f
xcwq1_1 q1_1 0 cparasitic c=15f
xcwq1_2 q1_2 0 cparasitic c=15f
xcwq1_3 q1_3 0 cparasitic c=15f
xcwq1_4 q1_4 0 cparasitic c=15f
xcwq1_5 q1_5 0 cparasitic c=15f
xcwq1_6 q1_6 0 cparasitic c=15f
xcwq1_7 q1_7 0 cparasitic c=15f
xcwq2_0 q2_0 0 cparasitic c=15f
xcwq2_1 q2_1 0 cparasitic c=15f
xcwq2_2 q2_2 0 cparasitic c=15f
xcwq2_3 q2_3 0 cparasitic c=15f
xcwq2_4 q2_4 0 cparasitic c=15f
xcwq2_5 q2_5 0 cparasitic c=15f
xcwq2_6 q2_6 0 cparasitic c=15f
xcwq2_7 q2_7 0 cparasitic c=15f
xcwq3_0 q3_0 0 cparasitic c=15f
xcwq3_1 q3_1 0 cparasitic c=15f
xcwq3_2 q3_2 0 cparasitic c=15f
xcwq3_3 q3_3 0 cparasitic c=15f
xcwq3_4 q3_4 0 cparasitic c=15f
xcwq3_5 q3_5 0 cparasitic c=15f
xcwq3_6 q3_6 0 cparasitic c=15f
xcwq3_7 q3_7 0 cparasitic c=15f
xcwq4_0 q4_0 0 cparasitic c=15f
xcwq4_1 q4_1 0 cparasitic c=15f
xcwq4_2 q4_2 0 cparasitic c=15f
xcwq4_3 q4_3 0 cparasitic c=15f
xcwq4_4 q4_4 0 cparasitic c=15f
xcwq4_5 q4_5 0 cparasitic c=15f
xcwq4_6 q4_6 0 cparasitic c=15f
xcwq4_7 q4_7 0 cparasitic c=15f
xcwq5_0 q5_0 0 cparasitic c=15f
xcwq5_1 q5_1 0 cparasitic c=15f
xcwq5_2 q5_2 0 cparasitic c=15f
xcwq5_3 q5_3 0 cparasitic c=15f
xcwq5_4 q5_4 0 cparasitic c=15f
xcwq5_5 q5_5 0 cparasitic c=15f
xcwq5_6 q5_6 0 cparasitic c=15f
xcwq5_7 q5_7 0 cparasitic c=15f
xcwq6_0 q6_0 0 cparasitic c=15f
xcwq6_1 q6_1 0 cparasitic c=15f
xcwq6_2 q6_2 0 cparasitic c=15f
xcwq6_3 q6_3 0 cparasitic c=15f
xcwq6_4 q6_4 0 cparasitic c=15f
xcwq6_5 q6_5 0 cparasitic c=15f
xcwq6_6 q6_6 0 cparasitic c=15f
xcwq6_7 q6_7 0 cparasitic c=15f
xcwq7_0 q7_0 0 cparasitic c=15f
xcwq7_1 q7_1 0 cparasitic c=15f
xcwq7_2 q7_2 0 cparasitic c=15f
xcwq7_3 q7_3 0 cparasitic c=15f
xcwq7_4 q7_4 0 cparasitic c=15f
xcwq7_5 q7_5 0 cparasitic c=15f
xcwq7_6 q7_6 0 cparasitic c=15f
xcwq7_7 q7_7 0 cparasitic c=15f
xcwq8_0 q8_0 0 cparasitic c=15f
xcwq8_1 q8_1 0 cparasitic c=15f
xcwq8_2 q8_2 0 cparasitic c=15f
xcwq8_3 q8_3 0 cparasitic c=15f
xcwq8_4 q8_4 0 cparasitic c=15f
xcwq8_5 q8_5 0 cparasitic c=15f
xcwq8_6 q8_6 0 cparasitic c=15f
xcwq8_7 q8_7 0 cparasitic c=15f
xcwq9_0 q9_0 0 cparasitic c=15f
xcwq9_1 q9_1 0 cparasitic c=15f
xcwq9_2 q9_2 0 cparasitic c=15f
xcwq9_3 q9_3 0 cparasitic c=15f
xcwq9_4 q9_4 0 cparasitic c=15f
xcwq9_5 q9_5 0 cparasitic c=15f
xcwq9_6 q9_6 0 cparasitic c=15f
xcwq9_7 q9_7 0 cparasitic c=15f
xcwq10_0 q10_0 0 cparasitic c=15f
xcwq10_1 q10_1 0 cparasitic c=15f
xcwq10_2 q10_2 0 cparasitic c=15f
xcwq10_3 q10_3 0 cparasitic c=15f
xcwq10_4 q10_4 0 cparasitic c=15f
xcwq10_5 q10_5 0 cparasitic c=15f
xcwq10_6 q10_6 0 cparasitic c=15f
xcwq10_7 q10_7 0 cparasitic c=15f
xcwq11_0 q11_0 0 cparasitic c=15f
xcwq11_1 q11_1 0 cparasitic c=15f
xcwq11_2 q11_2 0 cparasitic c=15f
xcwq11_3 q11_3 0 cparasitic c=15f
xcwq11_4 q11_4 0 cparasitic c=15f
xcwq11_5 q11_5 0 cparasitic c=15f
xcwq11_6 q11_6 0 cparasitic c=15f
xcwq11_7 q11_7 0 cparasitic c=15f
xcwq12_0 q12_0 0 cparasitic c=15f
xcwq12_1 q12_1 0 cparasitic c=15f
xcwq12_2 q12_2 0 cparasitic c=15f
xcwq12_3 q12_3 0 cparasitic c=15f
xcwq12_4 q12_4 0 cparasitic c=15f
xcwq12_5 q12_5 0 cparasitic c=15f
xcwq12_6 q12_6 0 cparasitic c=15f
xcwq12_7 q12_7 0 cparasitic c=15f
xcwq13_0 q13_0 0 cparasitic c=15f
xcwq13_1 q13_1 0 cparasitic c=15f
xcwq13_2 q13_2 0 cparasitic c=15f
xcwq13_3 q13_3 0 cparasitic c=15f
xcwq13_4 q13_4 0 cparasitic c=15f
xcwq13_5 q13_5 0 cparasitic c=15f
xcwq13_6 q13_6 0 cparasitic c=15f
xcwq13_7 q13_7 0 cparasitic c=15f
xcwq14_0 q14_0 0 cparasitic c=15f
xcwq14_1 q14_1 0 cparasitic c=15f
xcwq14_2 q14_2 0 cparasitic c=15f
xcwq14_3 q14_3 0 cparasitic c=15f
xcwq14_4 q14_4 0 cparasitic c=15f
xcwq14_5 q14_5 0 cparasitic c=15f
xcwq14_6 q14_6 0 cparasitic c=15f
xcwq14_7 q14_7 0 cparasitic c=15f
xcwq15_0 q15_0 0 cparasitic c=15f
xcwq15_1 q15_1 0 cparasitic c=15f
xcwq15_2 q15_2 0 cparasitic c=15f
xcwq15_3 q15_3 0 cparasitic c=15f
xcwq15_4 q15_4 0 cparasitic c=15f
xcwq15_5 q15_5 0 cparasitic c=15f
xcwq15_6 q15_6 0 cparasitic c=15f
xcwq15_7 q15_7 0 cparasitic c=15f

.control
save clk wclk d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 q0_0 q0_1 q0_2 q0_3 q0_4
save q0_5 q0_6 q0_7 q1_0 q1_1 q1_2 q1_3 q1_4 q1_5 q1_6 q1_7 q2_0 q2_1 q2_2 q2_3 q2_4 q2_5 q2_6
save q2_7 q3_0 q3_1 q3_2 q3_3 q3_4 q3_5 q3_6 q3_7 q4_0 q4_1 q4_2 q4_3 q4_4 q4_5 q4_6 q4_7 q5_0
save q5_1 q5_2 q5_3 q5_4 q5_5 q5_6 q5_7 q6_0 q6_1 q6_2 q6_3 q6_4 q6_5 q6_6 q6_7 q7_0 q7_1 q7_2
save q7_3 q7_4 q7_5 q7_6 q7_7 q8_0 q8_1 q8_2 q8_3 q8_4 q8_5 q8_6 q8_7 q9_0 q9_1 q9_2 q9_3 q9_4
save q9_5 q9_6 q9_7 q10_0 q10_1 q10_2 q10_3 q10_4 q10_5 q10_6 q10_7 q11_0 q11_1 q11_2 q11_3
save q11_4 q11_5 q11_6 q11_7 q12_0 q12_1 q12_2 q12_3 q12_4 q12_5 q12_6 q12_7 q13_0 q13_1 q13_2
save q13_3 q13_4 q13_5 q13_6 q13_7 q14_0 q14_1 q14_2 q14_3 q14_4 q14_5 q14_6 q14_7 q15_0 q15_1
save q15_2 q15_3 q15_4 q15_5 q15_6 q15_7
tran 5p 23.3n 0 50p
set wr_singlescale
set wr_vecnames
wrdata demux_out.txt all
.endc

.end
