* cml_to_cmos: upper-level CML data line to a rail-to-rail CMOS line on vdd

.subckt cml_to_cmos in_p in_n out vcc vdd gnd vbn

* input pair at 2.5 V
xq1 collector_n in_p pair_emitter gnd npn13G2 Nx=1 $ 0.1 mA a side, input seen as a base only
xq2 collector_p in_n pair_emitter gnd npn13G2 Nx=1 $ 0.1 mA a side
xrc1 vcc collector_n gnd rppd w=1u l=5.6u $ 1.5 kohm, 0.32 V swing, small for VCE with the base at vcc
xrc2 vcc collector_p gnd rppd w=1u l=5.6u $ 1.5 kohm
* The emitter node reaches 1.9 V at ff_hot, so the tail unit sits under a kit
* resistor that drops 0.8 V. Its drain then spans 0.45 V (ss_cold) to 1.15 V (ff_hot).
xrt pair_emitter pair_sink gnd rppd w=1u l=14.2u $ 3.7 kohm, 0.8 V at 0.2 mA
xmt pair_sink vbn gnd gnd sg13_lv_nmos w=10u l=1u m=2 $ tail unit x2, 0.2 mA

* followers and level shift
xq3 vcc collector_p follower_p gnd npn13G2 Nx=1 $ 0.25 mA into the divider
xq4 vcc collector_n follower_n gnd npn13G2 Nx=1 $ 0.25 mA
* The divider keeps 0.67 of the follower level at 25 C. Its lower leg is rhigh,
* whose resistance rises 16 % at -40 C and falls 2 % at 125 C against rppd, so the
* ratio is 0.73 at ss_cold and 0.64 at ss_hot. With the lane's IR drop the high
* taps then sit at 1.05 V (ss_cold) and 1.01 V (ss_hot), where an all-rppd
* divider put them at 0.95 and 1.04 V and left the NMOS pair's tail at 0.23 V.
xrt1 follower_p shifted_p gnd rppd w=1u l=8.35u $ 2.2 kohm
xrb1 shifted_p gnd gnd rhigh w=2u l=6.2u $ 4.5 kohm at 25 C, 6.5 kohm at ss_cold
xrt2 follower_n shifted_n gnd rppd w=1u l=8.35u $ 2.2 kohm
xrb2 shifted_n gnd gnd rhigh w=2u l=6.2u $ as xrb1
xcs1 follower_p shifted_p cap_cmim w=6.37u l=6.37u $ 61 fF, twice the pair gate load, speeds up the divider
xcs2 follower_n shifted_n cap_cmim w=6.37u l=6.37u $ 61 fF

* NMOS pair with diode loads
xm2 tail vbn gnd gnd sg13_lv_nmos w=10u l=1u m=2 $ tail unit x2, 0.2 mA
xm3 load_n shifted_p tail gnd sg13_lv_nmos w=16u l=0.2u ng=8 $ 0.2u needs 60 mV less gate than 0.13u, for the tail at ss_cold
xm4 load_p shifted_n tail gnd sg13_lv_nmos w=16u l=0.2u ng=8 $ matches xm3
xm5 load_n load_n vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ keeps load_n above the tail at ss_cold
xm6 load_p load_p vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ matches xm5

* single-ended output stage, 1:1 mirrors
xm10 single load_n vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ pulls up with the full 0.2 mA
xm8 mirror load_p vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ copies load_p
xm9 mirror mirror gnd gnd sg13_lv_nmos w=2u l=0.13u $ mirror diode
xm7 single mirror gnd gnd sg13_lv_nmos w=2.25u l=0.13u $ ratio 1.12 balances the extra mirror delay on falling edges

* output inverters
xm11 buffer single gnd gnd sg13_lv_nmos w=1.2u l=0.13u $ light load on single
xm12 buffer single vdd vdd sg13_lv_pmos w=2u l=0.13u $ threshold near mid rail
xm13 out buffer gnd gnd sg13_lv_nmos w=2u l=0.13u $ drives 25 fF in 45 ps
xm14 out buffer vdd vdd sg13_lv_pmos w=4u l=0.13u $ drives 25 fF in 45 ps

* wire load
xw1 collector_p gnd cparasitic c=2f $ 10 um
xw2 collector_n gnd cparasitic c=2f $ 10 um
xw3 pair_emitter gnd cparasitic c=1f $ 5 um
xw4 pair_sink gnd cparasitic c=1f $ 5 um
xw5 follower_p gnd cparasitic c=2f $ 10 um
xw6 follower_n gnd cparasitic c=2f $ 10 um
xw7 shifted_p gnd cparasitic c=3f $ 15 um
xw8 shifted_n gnd cparasitic c=3f $ 15 um
xw9 tail gnd cparasitic c=1f $ 5 um
xw10 load_p gnd cparasitic c=2f $ 10 um
xw11 load_n gnd cparasitic c=2f $ 10 um
xw12 mirror gnd cparasitic c=1f $ 5 um
xw13 single gnd cparasitic c=1f $ 5 um
xw14 buffer gnd cparasitic c=1f $ 5 um
xw15 out gnd cparasitic c=1f $ 5 um, the line to the demultiplexer is in the parent

.ends cml_to_cmos
