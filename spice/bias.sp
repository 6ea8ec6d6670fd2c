* bias: reference mirror for every CML tail
.subckt bias iref vbn vcc vdd gnd

* The gate line carries about 110 pF of tail gates, so it is driven by a
* diode of fifty tail units at 5 mA rather than by the 100 uA reference
* itself. It then charges in about 10 ns at power-up instead of 500 ns.

* reference and its fifty-fold copy
xm0 iref iref gnd gnd sg13_lv_nmos w=4u l=0.5u ng=1          $ 100 uA reference diode, small gate to charge fast
xm1 pg iref gnd gnd sg13_lv_nmos w=4u l=0.5u ng=1 m=50       $ 5 mA copy

* pmos mirror on the 1.2 V rail
xmp0 pg pg vdd vdd sg13_lv_pmos w=20u l=0.3u ng=4 m=54        $ 5 mA at 0.2 V overdrive
xmp1 vbn pg vdd vdd sg13_lv_pmos w=20u l=0.3u ng=4 m=54       $ 5 mA into the gate line

* gate line diode at the tails' current density
xmd vbn vbn gnd gnd sg13_lv_nmos w=10u l=1u ng=1 m=50         $ fifty tail units at 100 uA each
xcf vbn gnd cap_cmim w=60u l=60u                              $ 5.4 pF against tail kicks

* wire estimates
xcw_r iref gnd cparasitic c=10f                               $ 50 um from the iref pad
xcw_p pg gnd cparasitic c=10f                                 $ 50 um
xcw_b vbn gnd cparasitic c=200f                               $ 1 mm of gate line across the lane

.ends bias
