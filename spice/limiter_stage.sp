* limiter_stage: one HBT CML limiting stage with input followers

.subckt limiter_stage in_p in_n out_p out_n vcc gnd vbn

* input followers
xq_follow_p vcc in_p follow_p gnd npn13G2 Nx=2             $ 2 mA, near peak fT
xq_follow_n vcc in_n follow_n gnd npn13G2 Nx=2             $ 2 mA, near peak fT
xr_follow_p follow_p gnd gnd rppd w=2u l=5.8u              $ 780 ohm, 2 mA at 1.55 V
xr_follow_n follow_n gnd gnd rppd w=2u l=5.8u              $ 780 ohm, 2 mA at 1.55 V

* switching pair
xq_pair_p collector_n follow_p emitter gnd npn13G2 Nx=6    $ low emitter resistance for gain, 1.1 mA per unit switched
xq_pair_n collector_p follow_n emitter gnd npn13G2 Nx=6    $ low emitter resistance for gain, 1.1 mA per unit switched
xm_tail emitter vbn gnd gnd sg13_lv_nmos w=10u l=1u ng=1 m=60  $ 60 tail units, 6.2 mA at 0.6 V

* The cascode keeps the off pair device below 1.6 V VCE at ff_cold, where
* the input followers leave its emitter two base-emitter drops under vcc.
xq_cascode_p out_p cascode_base collector_p gnd npn13G2 Nx=4  $ 1.6 mA per unit switched
xq_cascode_n out_n cascode_base collector_n gnd npn13G2 Nx=4  $ 1.6 mA per unit switched
xr_cascode_top vcc cascode_base gnd rppd w=1u l=3.6u          $ 1 kohm, base at about vcc - 0.1 V
xr_cascode_bottom cascode_base gnd gnd rppd w=0.5u l=46u      $ 24 kohm, 0.1 mA divider
xc_cascode cascode_base vcc cap_cmim w=10u l=10u              $ 150 fF, holds the base to vcc

* loads
xr_load_p vcc out_p gnd rppd w=8u l=1.35u                  $ 53 ohm, 340 mV swing at 6.5 mA
xr_load_n vcc out_n gnd rppd w=8u l=1.35u                  $ 53 ohm, 340 mV swing at 6.5 mA

* wire estimates
xcw_in_p in_p gnd cparasitic c=2f                          $ 10 um
xcw_in_n in_n gnd cparasitic c=2f                          $ 10 um
xcw_follow_p follow_p gnd cparasitic c=4f                  $ 20 um
xcw_follow_n follow_n gnd cparasitic c=4f                  $ 20 um
xcw_emitter emitter gnd cparasitic c=4f                    $ 20 um
xcw_collector_p collector_p gnd cparasitic c=1f            $ 5 um
xcw_collector_n collector_n gnd cparasitic c=1f            $ 5 um
xcw_cascode_base cascode_base gnd cparasitic c=4f          $ 20 um
xcw_out_p out_p gnd cparasitic c=4f                        $ 20 um
xcw_out_n out_n gnd cparasitic c=4f                        $ 20 um

.ends limiter_stage
