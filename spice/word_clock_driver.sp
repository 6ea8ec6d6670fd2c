* word_clock_driver: lower-level CML word clock to a CMOS clock for 0.5 pF

* An HBT pair lifts the clock to a 0.65 V swing on each collector, and MIM
* capacitors couple the collectors onto inverter gates held at the switching
* threshold of a replica inverter, so no sg13_lv gate ever sees the CML common
* mode (1.2 to 1.8 V over corners). Two inverter paths run side by side and
* only the p path is tapered up to the load. out rises with ck.
.subckt word_clock_driver ck_p ck_n out vcc vdd gnd vbn

* The clock reaches the pair through MIM capacitors, so the bases do not sit two
* base-emitter drops under the divider's upper level. Two tail units draw their
* current through a kit resistor from vcc, which puts the bases about 0.95 V under
* vcc. The bases then follow the collectors over the rail and the resistor corner,
* and the bleed holds the sink down while vbn comes up.
xcip ck_p base_p cap_cmim w=14u l=14u                          $ 300 fF, 20 times the pair's input
xcin ck_n base_n cap_cmim w=14u l=14u                          $ 300 fF
xrbasep base_bias base_p gnd rppd w=0.5u l=19.4u               $ 10 kohm, 3 ns with the coupling capacitor
xrbasen base_bias base_n gnd rppd w=0.5u l=19.4u               $ 10 kohm
xrbias vcc base_bias gnd rppd w=1u l=12.58u                    $ 3.3 kohm, tail over 0.4 V at ss_cold
xrsink base_bias sink gnd rppd w=1u l=12.58u                   $ 3.3 kohm, sink under 0.7 V at ff_cold
xrbleed sink gnd gnd rppd w=1u l=23.86u                        $ 6.2 kohm, sink under 1.3 V with the units off
xmsink sink vbn gnd gnd sg13_lv_nmos w=10u l=1u ng=1 m=2       $ 0.2 mA, ten times the pair's base current at ss_hot

* input pair
xrcm vcc top gnd rppd w=2u l=2.03u                             $ 300 ohm, off device under 1.5 V VCE, on device over 0.4 V
xrlp top col_p gnd rppd w=2u l=3.9u                            $ 540 ohm, 0.65 V swing
xrln top col_n gnd rppd w=2u l=3.9u                            $ 540 ohm, 0.65 V swing
xqinp col_n base_p tail gnd npn13G2 Nx=1                       $ 1.2 mA when on, near peak fT
xqinn col_p base_n tail gnd npn13G2 Nx=1                       $ 1.2 mA when on, near peak fT
xmt tail vbn gnd gnd sg13_lv_nmos w=10u l=1u ng=1 m=12         $ 1.2 mA tail, faster collectors at the fixed swing

* coupling onto the inverter gates
xccp col_p gate_p cap_cmim w=10u l=10u                         $ 150 fF, 90 percent of the swing reaches the gate
xccn col_n gate_n cap_cmim w=10u l=10u                         $ 150 fF, 90 percent of the swing reaches the gate

* threshold replica
xmrp trip trip vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1         $ one finger of a first inverter
xmrn trip trip gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1         $ one finger of a first inverter
xcr trip gnd cap_cmim w=10u l=10u                              $ 150 fF, holds the threshold through each edge
xrbp trip gate_p gnd rppd w=0.5u l=7.6u                        $ 4 kohm, 240 MHz corner, gates back at trip soon after rails-up
xrbn trip gate_n gnd rppd w=0.5u l=7.6u                        $ 4 kohm

* The collectors rise with vcc at power-up, and the coupling capacitors carry
* that rise onto the gates, which the 4 kohm then pulls back to trip in about
* 0.7 ns. A PMOS from each gate to trip, its body on vdd, holds the gate within
* about one threshold of trip while the rails ramp and stays off for the clock.
xmcp trip trip gate_p vdd sg13_lv_pmos w=2u l=0.13u ng=1      $ clamps the ramp, off for the clock
xmcn trip trip gate_n vdd sg13_lv_pmos w=2u l=0.13u ng=1      $ clamps the ramp, off for the clock

* first inverters
xm1pp first_n gate_p vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2    $ two replica fingers
xm1pn first_n gate_p gnd gnd sg13_lv_nmos w=2u l=0.13u ng=2
xm1np first_p gate_n vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2    $ two replica fingers
xm1nn first_p gate_n gnd gnd sg13_lv_nmos w=2u l=0.13u ng=2

* second inverters
xm2pp second_p first_n vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4  $ fanout two
xm2pn second_p first_n gnd gnd sg13_lv_nmos w=4u l=0.13u ng=2
xm2np second_n first_p vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4  $ fanout two
xm2nn second_n first_p gnd gnd sg13_lv_nmos w=4u l=0.13u ng=2

* Weak cross-coupled inverters tie the two paths, so each edge lands halfway
* between a rising and a falling delay and the duty cycle holds over corners.
xmkpp second_n second_p vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ a quarter of the second inverter
xmkpn second_n second_p gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1
xmknp second_p second_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ a quarter of the second inverter
xmknn second_p second_n gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1

* third inverters, the n path one only loads second_n like the p path
xm3pp third_n second_p vdd vdd sg13_lv_pmos w=24u l=0.13u ng=8 $ fanout three
xm3pn third_n second_p gnd gnd sg13_lv_nmos w=10u l=0.13u ng=4
xm3np third_p second_n vdd vdd sg13_lv_pmos w=24u l=0.13u ng=8 $ matches the p path load
xm3nn third_p second_n gnd gnd sg13_lv_nmos w=10u l=0.13u ng=4

* Gates of the output driver with drains and sources on their rails load
* third_p as the driver loads third_n. Unloaded, the n path's third inverter
* let its own gate-drain capacitance kick third_p past the rail.
xmdpd vdd third_p vdd vdd sg13_lv_pmos w=72u l=0.13u ng=24    $ as xmdp
xmdnd gnd third_p gnd gnd sg13_lv_nmos w=30u l=0.13u ng=10    $ as xmdn

* output driver
xmdp out third_n vdd vdd sg13_lv_pmos w=72u l=0.13u ng=24      $ 64 ps edges into 0.5 pF at tt, wider for an even rise
xmdn out third_n gnd gnd sg13_lv_nmos w=30u l=0.13u ng=10      $ 64 ps edges into 0.5 pF at tt

* wire estimates
xcwckp ck_p gnd cparasitic c=2f                                $ 10 um
xcwckn ck_n gnd cparasitic c=2f                                $ 10 um
xcwbp base_p gnd cparasitic c=2f                               $ 10 um
xcwbn base_n gnd cparasitic c=2f                               $ 10 um
xcwbias base_bias gnd cparasitic c=2f                          $ 10 um
xcwsink sink gnd cparasitic c=1f                               $ 5 um
xcwtop top gnd cparasitic c=2f                                 $ 10 um
xcwcolp col_p gnd cparasitic c=2f                              $ 10 um
xcwcoln col_n gnd cparasitic c=2f                              $ 10 um
xcwtail tail gnd cparasitic c=2f                               $ 10 um
xcwgp gate_p gnd cparasitic c=1f                               $ 5 um
xcwgn gate_n gnd cparasitic c=1f                               $ 5 um
xcwtr trip gnd cparasitic c=4f                                 $ 20 um to both bias resistors
xcwfp first_p gnd cparasitic c=2f                              $ 10 um
xcwfn first_n gnd cparasitic c=2f                              $ 10 um
xcwsp second_p gnd cparasitic c=4f                             $ 20 um, third inverter and cross pair
xcwsn second_n gnd cparasitic c=4f                             $ 20 um, third inverter and cross pair
xcwtp third_p gnd cparasitic c=6f                              $ 30 um along the dummy fingers
xcwtn third_n gnd cparasitic c=6f                              $ 30 um along the driver fingers
xcwout out gnd cparasitic c=10f                                $ 50 um along the driver fingers

.ends word_clock_driver
