* bias: reference mirror for every CML tail
.subckt bias iref vbn vcc vdd gnd

* reference diode, one tail unit at 100 uA
xmref iref iref gnd gnd sg13_lv_nmos w=10u l=1u ng=1   $ tail unit, sets vbn for every sink
xcw_r iref gnd cparasitic c=10f                          $ 50 um from the iref pad

* gate line to the tails
xrf iref vbn gnd rppd w=1u l=20u                         $ 5 kohm, with the MIM filters reference noise below 1 MHz
xcf vbn gnd cap_cmim w=100u l=100u                       $ 15 pF on the tail gate line
xcw_b vbn gnd cparasitic c=200f                          $ 1 mm of gate line across the lane

.ends bias
