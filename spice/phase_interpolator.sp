* phase_interpolator: I/Q CML phase interpolator with arctangent-weighted DAC and two-stage clock buffer

* One DAC cell: a weighted copy of the tail unit, steered to the I or the Q sum
.subckt phase_interpolator_cell c sum_i sum_q vdd gnd vbn tail_w=10u
xtail tail vbn gnd gnd sg13_lv_nmos w={tail_w} l=1u ng=1          $ tail unit, width scaled to the cell weight
xc_p c_b c vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1                  $ c_b follows c within 0.11 ns at ss_cold
xc_n c_b c gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1
xto_i sum_i c_b tail gnd sg13_lv_nmos w={tail_w} l=0.13u ng=1      $ as wide as the tail, about 30 mV drop
xto_q sum_q c tail gnd sg13_lv_nmos w={tail_w} l=0.13u ng=1

* The falling edge of c kicks c_b below ground through the switch and inverter
* capacitance. The capacitor holds that kick to about 40 mV at ff_cold.
xc_c_b c_b gnd cap_cmim w=3.6u l=3.6u                              $ 20 fF

.ends phase_interpolator_cell

.subckt phase_interpolator ck_i_p ck_i_n ck_q_p ck_q_n sign_i sign_q
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15
+ c16 c17 c18 c19 c20 c21 c22 c23 c24 c25 c26 c27 c28 c29 c30 c31
+ out_p out_n vcc vdd gnd vbn

* Pair bias. One VBE above a fixed fraction of (vcc - VBE), so the pair emitters
* sit near 0.54 V at ss_cold and 0.71 V at ff_hot. That leaves 0.38 V for the
* cell tails at ss_cold and keeps every off switch below 0.95 V at the fast corners.
xr_bias_top vcc bias_base gnd rppd w=4u l=18.5u                    $ 1.2 kohm, about 0.9 mA
xq_bias bias_base bias_base bias_emitter gnd npn13G2 Nx=8          $ VBE of the pairs, 0.1 mA per unit
xr_bias_bottom bias_emitter gnd gnd rppd w=4u l=10.4u              $ 690 ohm, so the bases settle in about 2 ns

* Most of the bias and base capacitance goes to vcc rather than to ground, so
* the pair bases rise with vcc at power-up instead of lagging it by a few ns.
* With every capacitor to ground the pairs carried no current when the rails
* reached 90%, and their collectors sat at vcc over emitters near 0 V (2.3 V of
* VCE). The total, and so the kT/C noise and the clock division, is unchanged.
xc_bias bias_base gnd cap_cmim w=12.8u l=12.8u                     $ 0.25 pF
xc_bias_up vcc bias_base cap_cmim w=21.4u l=21.4u                  $ 0.7 pF, about the bias fraction of vcc

* Input coupling. The clocks are AC coupled, so the pair bias does not follow the
* clock common mode, and a capacitive divider brings them down to about 200 mVppd.
* The pairs compress somewhat at that level, but their noise and the base
* resistors' noise set most of the random jitter, so we take the larger swing.
xc_series_i_p ck_i_p base_i_p cap_cmim w=13.6u l=13.6u             $ 280 fF, 0.58 of the clock with the pair input
xc_shunt_i_p base_i_p gnd cap_cmim w=5.7u l=5.7u                   $ 50 fF
xc_up_i_p vcc base_i_p cap_cmim w=7.7u l=7.7u                      $ 90 fF, lifts the base with vcc at power-up
xr_base_i_p bias_base base_i_p gnd rppd w=0.5u l=5.57u             $ 3 kohm, 1.4 ns
xc_series_i_n ck_i_n base_i_n cap_cmim w=13.6u l=13.6u             $ 280 fF
xc_shunt_i_n base_i_n gnd cap_cmim w=5.7u l=5.7u                   $ 50 fF
xc_up_i_n vcc base_i_n cap_cmim w=7.7u l=7.7u                      $ 90 fF
xr_base_i_n bias_base base_i_n gnd rppd w=0.5u l=5.57u             $ 3 kohm
xc_series_q_p ck_q_p base_q_p cap_cmim w=13.6u l=13.6u             $ 280 fF
xc_shunt_q_p base_q_p gnd cap_cmim w=5.7u l=5.7u                   $ 50 fF
xc_up_q_p vcc base_q_p cap_cmim w=7.7u l=7.7u                      $ 90 fF
xr_base_q_p bias_base base_q_p gnd rppd w=0.5u l=5.57u             $ 3 kohm
xc_series_q_n ck_q_n base_q_n cap_cmim w=13.6u l=13.6u             $ 280 fF
xc_shunt_q_n base_q_n gnd cap_cmim w=5.7u l=5.7u                   $ 50 fF
xc_up_q_n vcc base_q_n cap_cmim w=7.7u l=7.7u                      $ 90 fF
xr_base_q_n bias_base base_q_n gnd rppd w=0.5u l=5.57u             $ 3 kohm

* Interpolating pairs. The minus pairs have their collectors crossed. A pair's
* output is in proportion to its current only while re is small against 1/gm,
* so the pairs run below 0.1 mA per Nx unit. Each device is five Nx=2 instances
* because the kit draws one area offset per instance whatever its Nx, so five
* draws average the VBE offset down by sqrt(5).
xq_i_plus_a1 core_n base_i_p emitter_i_plus gnd npn13G2 Nx=2       $ Nx=10 in five, gm re about 0.1 with all cells on one pair
xq_i_plus_a2 core_n base_i_p emitter_i_plus gnd npn13G2 Nx=2
xq_i_plus_a3 core_n base_i_p emitter_i_plus gnd npn13G2 Nx=2
xq_i_plus_a4 core_n base_i_p emitter_i_plus gnd npn13G2 Nx=2
xq_i_plus_a5 core_n base_i_p emitter_i_plus gnd npn13G2 Nx=2
xq_i_plus_b1 core_p base_i_n emitter_i_plus gnd npn13G2 Nx=2  $ as above
xq_i_plus_b2 core_p base_i_n emitter_i_plus gnd npn13G2 Nx=2
xq_i_plus_b3 core_p base_i_n emitter_i_plus gnd npn13G2 Nx=2
xq_i_plus_b4 core_p base_i_n emitter_i_plus gnd npn13G2 Nx=2
xq_i_plus_b5 core_p base_i_n emitter_i_plus gnd npn13G2 Nx=2
xq_i_minus_a1 core_p base_i_p emitter_i_minus gnd npn13G2 Nx=2  $ as above
xq_i_minus_a2 core_p base_i_p emitter_i_minus gnd npn13G2 Nx=2
xq_i_minus_a3 core_p base_i_p emitter_i_minus gnd npn13G2 Nx=2
xq_i_minus_a4 core_p base_i_p emitter_i_minus gnd npn13G2 Nx=2
xq_i_minus_a5 core_p base_i_p emitter_i_minus gnd npn13G2 Nx=2
xq_i_minus_b1 core_n base_i_n emitter_i_minus gnd npn13G2 Nx=2  $ as above
xq_i_minus_b2 core_n base_i_n emitter_i_minus gnd npn13G2 Nx=2
xq_i_minus_b3 core_n base_i_n emitter_i_minus gnd npn13G2 Nx=2
xq_i_minus_b4 core_n base_i_n emitter_i_minus gnd npn13G2 Nx=2
xq_i_minus_b5 core_n base_i_n emitter_i_minus gnd npn13G2 Nx=2
xq_q_plus_a1 core_n base_q_p emitter_q_plus gnd npn13G2 Nx=2  $ as above
xq_q_plus_a2 core_n base_q_p emitter_q_plus gnd npn13G2 Nx=2
xq_q_plus_a3 core_n base_q_p emitter_q_plus gnd npn13G2 Nx=2
xq_q_plus_a4 core_n base_q_p emitter_q_plus gnd npn13G2 Nx=2
xq_q_plus_a5 core_n base_q_p emitter_q_plus gnd npn13G2 Nx=2
xq_q_plus_b1 core_p base_q_n emitter_q_plus gnd npn13G2 Nx=2  $ as above
xq_q_plus_b2 core_p base_q_n emitter_q_plus gnd npn13G2 Nx=2
xq_q_plus_b3 core_p base_q_n emitter_q_plus gnd npn13G2 Nx=2
xq_q_plus_b4 core_p base_q_n emitter_q_plus gnd npn13G2 Nx=2
xq_q_plus_b5 core_p base_q_n emitter_q_plus gnd npn13G2 Nx=2
xq_q_minus_a1 core_p base_q_p emitter_q_minus gnd npn13G2 Nx=2  $ as above
xq_q_minus_a2 core_p base_q_p emitter_q_minus gnd npn13G2 Nx=2
xq_q_minus_a3 core_p base_q_p emitter_q_minus gnd npn13G2 Nx=2
xq_q_minus_a4 core_p base_q_p emitter_q_minus gnd npn13G2 Nx=2
xq_q_minus_a5 core_p base_q_p emitter_q_minus gnd npn13G2 Nx=2
xq_q_minus_b1 core_n base_q_n emitter_q_minus gnd npn13G2 Nx=2  $ as above
xq_q_minus_b2 core_n base_q_n emitter_q_minus gnd npn13G2 Nx=2
xq_q_minus_b3 core_n base_q_n emitter_q_minus gnd npn13G2 Nx=2
xq_q_minus_b4 core_n base_q_n emitter_q_minus gnd npn13G2 Nx=2
xq_q_minus_b5 core_n base_q_n emitter_q_minus gnd npn13G2 Nx=2
xr_core_p core_load core_p gnd rppd w=2u l=1.67u                   $ 250 ohm, about 200 mVpp a side
xr_core_n core_load core_n gnd rppd w=2u l=1.67u                   $ 250 ohm
xr_core_shift vcc core_load gnd rppd w=2u l=0.895u                 $ 150 ohm, 0.36 V off the stage 1 tail at ff_hot

* sign buffers
xsign_i_bp sign_i_b sign_i vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1  $ holds the 80 um switch gate
xsign_i_bn sign_i_b sign_i gnd gnd sg13_lv_nmos w=4u l=0.13u ng=1  $ as above
xsign_i_tp sign_i_t sign_i_b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 $ as above
xsign_i_tn sign_i_t sign_i_b gnd gnd sg13_lv_nmos w=4u l=0.13u ng=1 $ as above
xsign_q_bp sign_q_b sign_q vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1  $ as above
xsign_q_bn sign_q_b sign_q gnd gnd sg13_lv_nmos w=4u l=0.13u ng=1  $ as above
xsign_q_tp sign_q_t sign_q_b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 $ as above
xsign_q_tn sign_q_t sign_q_b gnd gnd sg13_lv_nmos w=4u l=0.13u ng=1 $ as above

* A pair emitter moves by up to 0.3 V when its side empties or fills, and the
* sign switch couples that into its gate. The capacitors keep the kick off the rails.
xc_sign_i_b sign_i_b gnd cap_cmim w=8.1u l=8.1u                    $ 100 fF
xc_sign_i_t sign_i_t gnd cap_cmim w=8.1u l=8.1u                    $ 100 fF
xc_sign_q_b sign_q_b gnd cap_cmim w=8.1u l=8.1u                    $ 100 fF
xc_sign_q_t sign_q_t gnd cap_cmim w=8.1u l=8.1u                    $ 100 fF

* sign steering, each sum to the plain or the inverted pair of its clock
xsign_i_plus emitter_i_plus sign_i_b sum_i gnd sg13_lv_nmos w=80u l=0.13u ng=16   $ 1.6 mA, 0.12 V drop at ss_cold
xsign_i_minus emitter_i_minus sign_i_t sum_i gnd sg13_lv_nmos w=80u l=0.13u ng=16 $ as above
xsign_q_plus emitter_q_plus sign_q_b sum_q gnd sg13_lv_nmos w=80u l=0.13u ng=16   $ as above
xsign_q_minus emitter_q_minus sign_q_t sum_q gnd sg13_lv_nmos w=80u l=0.13u ng=16 $ as above

* Keep-alive sinks. Every pair carries 200 uA even when its side is empty, so it
* takes its first cell without a long recovery. The bleeds of a plus and a minus
* pair cancel at the output.
xbleed_i_plus emitter_i_plus vbn gnd gnd sg13_lv_nmos w=10u l=1u ng=1 m=2   $ 200 uA
xbleed_i_minus emitter_i_minus vbn gnd gnd sg13_lv_nmos w=10u l=1u ng=1 m=2 $ 200 uA
xbleed_q_plus emitter_q_plus vbn gnd gnd sg13_lv_nmos w=10u l=1u ng=1 m=2   $ 200 uA
xbleed_q_minus emitter_q_minus vbn gnd gnd sg13_lv_nmos w=10u l=1u ng=1 m=2 $ 200 uA

* DAC, 1.6 mA in 32 cells. With the first p cells on the far side the far share
* is sin(phi)/(sin(phi) + cos(phi)), phi = p x 90/32 degrees.
xcell0 c0 sum_i sum_q vdd gnd vbn phase_interpolator_cell tail_w=7.49u       $ 74.9 uA
xcell1 c1 sum_i sum_q vdd gnd vbn phase_interpolator_cell tail_w=6.85u       $ 68.5 uA
xcell2 c2 sum_i sum_q vdd gnd vbn phase_interpolator_cell tail_w=6.32u       $ 63.2 uA
xcell3 c3 sum_i sum_q vdd gnd vbn phase_interpolator_cell tail_w=5.88u       $ 58.8 uA
xcell4 c4 sum_i sum_q vdd gnd vbn phase_interpolator_cell tail_w=5.50u       $ 55.0 uA
xcell5 c5 sum_i sum_q vdd gnd vbn phase_interpolator_cell tail_w=5.19u       $ 51.9 uA
xcell6 c6 sum_i sum_q vdd gnd vbn phase_interpolator_cell tail_w=4.92u       $ 49.2 uA
xcell7 c7 sum_i sum_q vdd gnd vbn phase_interpolator_cell tail_w=4.70u       $ 47.0 uA
xcell8 c8 sum_i sum_q vdd gnd vbn phase_interpolator_cell tail_w=4.51u       $ 45.1 uA
xcell9 c9 sum_i sum_q vdd gnd vbn phase_interpolator_cell tail_w=4.36u       $ 43.6 uA
xcell10 c10 sum_i sum_q vdd gnd vbn phase_interpolator_cell tail_w=4.23u     $ 42.3 uA
xcell11 c11 sum_i sum_q vdd gnd vbn phase_interpolator_cell tail_w=4.13u     $ 41.3 uA
xcell12 c12 sum_i sum_q vdd gnd vbn phase_interpolator_cell tail_w=4.05u     $ 40.5 uA
xcell13 c13 sum_i sum_q vdd gnd vbn phase_interpolator_cell tail_w=3.99u     $ 39.9 uA
xcell14 c14 sum_i sum_q vdd gnd vbn phase_interpolator_cell tail_w=3.95u     $ 39.5 uA
xcell15 c15 sum_i sum_q vdd gnd vbn phase_interpolator_cell tail_w=3.93u     $ 39.3 uA
xcell16 c16 sum_i sum_q vdd gnd vbn phase_interpolator_cell tail_w=3.93u     $ 39.3 uA
xcell17 c17 sum_i sum_q vdd gnd vbn phase_interpolator_cell tail_w=3.95u     $ 39.5 uA
xcell18 c18 sum_i sum_q vdd gnd vbn phase_interpolator_cell tail_w=3.99u     $ 39.9 uA
xcell19 c19 sum_i sum_q vdd gnd vbn phase_interpolator_cell tail_w=4.05u     $ 40.5 uA
xcell20 c20 sum_i sum_q vdd gnd vbn phase_interpolator_cell tail_w=4.13u     $ 41.3 uA
xcell21 c21 sum_i sum_q vdd gnd vbn phase_interpolator_cell tail_w=4.23u     $ 42.3 uA
xcell22 c22 sum_i sum_q vdd gnd vbn phase_interpolator_cell tail_w=4.36u     $ 43.6 uA
xcell23 c23 sum_i sum_q vdd gnd vbn phase_interpolator_cell tail_w=4.51u     $ 45.1 uA
xcell24 c24 sum_i sum_q vdd gnd vbn phase_interpolator_cell tail_w=4.70u     $ 47.0 uA
xcell25 c25 sum_i sum_q vdd gnd vbn phase_interpolator_cell tail_w=4.92u     $ 49.2 uA
xcell26 c26 sum_i sum_q vdd gnd vbn phase_interpolator_cell tail_w=5.19u     $ 51.9 uA
xcell27 c27 sum_i sum_q vdd gnd vbn phase_interpolator_cell tail_w=5.50u     $ 55.0 uA
xcell28 c28 sum_i sum_q vdd gnd vbn phase_interpolator_cell tail_w=5.88u     $ 58.8 uA
xcell29 c29 sum_i sum_q vdd gnd vbn phase_interpolator_cell tail_w=6.32u     $ 63.2 uA
xcell30 c30 sum_i sum_q vdd gnd vbn phase_interpolator_cell tail_w=6.85u     $ 68.5 uA
xcell31 c31 sum_i sum_q vdd gnd vbn phase_interpolator_cell tail_w=7.49u     $ 74.9 uA

* Core to buffer coupling. The pair offsets would set the duty cycle of the
* clock through the DC part of the core output, so stage 1 takes the core through
* MIM capacitors and biases its bases at the core common mode. The 0.3 ns time
* constant lets the offset change of a code step die out within a few clock
* periods, and its 0.5 GHz corner costs under 1% at 5 GHz.
xc_couple_p core_p stage1_in_p cap_cmim w=12.8u l=12.8u            $ 250 fF, against about 40 fF at the stage 1 bases
xc_couple_n core_n stage1_in_n cap_cmim w=12.8u l=12.8u            $ 250 fF
xr_mid_p core_p core_mid gnd rppd w=0.5u l=9.48u                   $ 5 kohm, 5% off the core gain
xr_mid_n core_n core_mid gnd rppd w=0.5u l=9.48u                   $ 5 kohm
xc_mid core_mid gnd cap_cmim w=8.1u l=8.1u                         $ 100 fF
xr_in_p core_mid stage1_in_p gnd rppd w=2u l=7.5u                  $ 1 kohm, 0.3 ns with the coupling capacitor
xr_in_n core_mid stage1_in_n gnd rppd w=2u l=7.5u                  $ 1 kohm

* Buffer stage 1. The load shift and the emitter resistor share the 1.32 V limit
* of the tail at ff_hot and the 1.6 V limit of stage 2 VCE at ss_cold. Its offset
* is not removed by the coupling, so each side is eight Nx=1 instances.
xq_stage1_a1 stage1_n stage1_in_p stage1_emitter gnd npn13G2 Nx=1         $ 0.25 mA a unit at full switch
xq_stage1_a2 stage1_n stage1_in_p stage1_emitter gnd npn13G2 Nx=1
xq_stage1_a3 stage1_n stage1_in_p stage1_emitter gnd npn13G2 Nx=1
xq_stage1_a4 stage1_n stage1_in_p stage1_emitter gnd npn13G2 Nx=1
xq_stage1_a5 stage1_n stage1_in_p stage1_emitter gnd npn13G2 Nx=1
xq_stage1_a6 stage1_n stage1_in_p stage1_emitter gnd npn13G2 Nx=1
xq_stage1_a7 stage1_n stage1_in_p stage1_emitter gnd npn13G2 Nx=1
xq_stage1_a8 stage1_n stage1_in_p stage1_emitter gnd npn13G2 Nx=1
xq_stage1_b1 stage1_p stage1_in_n stage1_emitter gnd npn13G2 Nx=1
xq_stage1_b2 stage1_p stage1_in_n stage1_emitter gnd npn13G2 Nx=1
xq_stage1_b3 stage1_p stage1_in_n stage1_emitter gnd npn13G2 Nx=1
xq_stage1_b4 stage1_p stage1_in_n stage1_emitter gnd npn13G2 Nx=1
xq_stage1_b5 stage1_p stage1_in_n stage1_emitter gnd npn13G2 Nx=1
xq_stage1_b6 stage1_p stage1_in_n stage1_emitter gnd npn13G2 Nx=1
xq_stage1_b7 stage1_p stage1_in_n stage1_emitter gnd npn13G2 Nx=1
xq_stage1_b8 stage1_p stage1_in_n stage1_emitter gnd npn13G2 Nx=1
xr_stage1_degen stage1_emitter stage1_tail gnd rppd w=8u l=2.06u   $ 75 ohm, 0.15 V
xtail_stage1 stage1_tail vbn gnd gnd sg13_lv_nmos w=10u l=1u ng=1 m=20   $ 2 mA
xr_stage1_p stage1_load stage1_p gnd rppd w=4u l=2.06u             $ 150 ohm, 300 mV a side
xr_stage1_n stage1_load stage1_n gnd rppd w=4u l=2.06u             $ 150 ohm
xr_stage1_shift vcc stage1_load gnd rppd w=4u l=2.06u              $ 150 ohm, 0.3 V

* buffer stage 2
xq_stage2_a1 stage2_n stage1_p stage2_emitter gnd npn13G2 Nx=1      $ 1.5 mA a unit at full switch, two draws a side
xq_stage2_a2 stage2_n stage1_p stage2_emitter gnd npn13G2 Nx=1
xq_stage2_b1 stage2_p stage1_n stage2_emitter gnd npn13G2 Nx=1
xq_stage2_b2 stage2_p stage1_n stage2_emitter gnd npn13G2 Nx=1
xr_stage2_degen stage2_emitter stage2_tail gnd rppd w=8u l=2.85u   $ 100 ohm, 0.3 V off the tail at ff_hot
xtail_stage2 stage2_tail vbn gnd gnd sg13_lv_nmos w=10u l=1u ng=1 m=30   $ 3 mA
xr_stage2_p vcc stage2_p gnd rppd w=4u l=1.28u                     $ 100 ohm, 300 mV a side
xr_stage2_n vcc stage2_n gnd rppd w=4u l=1.28u                     $ 100 ohm

* output followers
xq_follow_p1 vcc stage2_p out_p gnd npn13G2 Nx=1                    $ 2 mA into about 150 fF a side, two draws
xq_follow_p2 vcc stage2_p out_p gnd npn13G2 Nx=1
xq_follow_n1 vcc stage2_n out_n gnd npn13G2 Nx=1
xq_follow_n2 vcc stage2_n out_n gnd npn13G2 Nx=1
xr_follow_p out_p gnd gnd rppd w=2u l=5.1u                         $ 690 ohm sink
xr_follow_n out_n gnd gnd rppd w=2u l=5.1u                         $ 690 ohm sink

.ends phase_interpolator
