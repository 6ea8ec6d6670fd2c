* bias: tail gate line for every CML tail, from the 100 uA reference
.subckt bias iref vbn vcc vdd gnd

* vbn is one tail unit's gate voltage at 100 uA, copied onto the line by an
* HBT follower from the 2.5 V rail. Nothing here runs from vdd, so 1.2 V
* ripple never reaches the tails. The follower's 2 mA sets how fast the 110 pF
* of tail gates settle at power-up.

* replica: one tail unit under one base-emitter drop
xqr iref rx rep gnd npn13G2 Nx=1                            $ 100 uA, the follower's current density
xmr rep rep gnd gnd sg13_lv_nmos w=10u l=1u ng=1            $ one tail unit at 100 uA

* The follower's base current (7 uA at ss_hot) comes out of the reference.
* The base resistor raises the replica's drop by its own base current, which
* scales with the same 1/beta, so about half of that loss is cancelled. A
* larger resistor delays the replica at power-up and vbn overshoots.
xrx iref rx gnd rppd w=0.5u l=40u                           $ 21 kohm

* follower onto the line and its sink, at the replica's densities
xqf feed iref vbn gnd npn13G2 Nx=10 m=2                     $ 2 mA, 100 uA per Nx as the replica
xmd vbn vbn gnd gnd sg13_lv_nmos w=10u l=1u ng=1 m=20       $ twenty tail units at 100 uA

* The collector hangs 1.3 base-emitter drops under vcc, from a VBE multiplier
* that still passes the power-up current. Straight from vcc the follower would
* see 2.2 V of VCE at ff_cold, and under one diode 1.55 V at ff with 125 C.
xqc vcc mult feed gnd npn13G2 Nx=10 m=2                     $ 2 mA and the follower's power-up surge
xr2 vcc mult gnd rppd w=1u l=4.5u                           $ 1.2 kohm
xr1 mult feed gnd rppd w=1u l=15u                           $ 3.9 kohm, 0.2 mA

* line decoupling against tail kicks
xcf vbn gnd cap_cmim w=60u l=60u                            $ 5.4 pF

* wire estimates
xcw_r iref gnd cparasitic c=10f                             $ 50 um from the iref pad
xcw_x rx gnd cparasitic c=2f                                $ 10 um
xcw_p rep gnd cparasitic c=2f                               $ 10 um
xcw_f feed gnd cparasitic c=6f                              $ 30 um to both HBT groups
xcw_m mult gnd cparasitic c=2f                              $ 10 um
xcw_b vbn gnd cparasitic c=200f                             $ 1 mm of gate line across the lane

.ends bias
