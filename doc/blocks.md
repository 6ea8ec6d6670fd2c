# Block interfaces

Every analog block is one SPICE subcircuit in `spice/`, named as its file. The lane deck (`spice/lane.sp`) wires them together, so the port orders and signal levels below are fixed. A block that needs a different interface changes this page first.

## Supplies and bias

| net | meaning |
|---|---|
| vcc | 2.5 V HBT rail, die side of the package path (2.375 to 2.625 V over corners) |
| vdd | 1.2 V sg13_lv rail, die side (1.14 to 1.26 V) |
| gnd | ground and substrate; every HBT `bn` and every NMOS bulk ties here, every PMOS bulk to vdd |
| vbn | tail gate voltage from `bias` |

Every tail is an sg13_lv NMOS sink built from the tail unit, `sg13_lv_nmos w=10u l=1u`, which carries 100 uA with its gate at vbn and 0.3 V or more across it (95 uA at 0.3 V, 100 uA at 0.55 V at tt). A tail of N x 100 uA is the unit with `m=N`. `bias` makes vbn from the 100 uA reference with one diode-connected unit, so tails track the reference over corners.

Emitter followers sink into kit resistors (rppd or rsil), never into an sg13_lv device, because a follower's emitter sits above 1.32 V at the fast corners.

## Signal levels

| class | driven by | common mode | swing |
|---|---|---|---|
| CML data (upper) | collectors with resistor loads to vcc | 0.1 to 0.3 V below vcc | 200 mV or more per side (400 mVppd) |
| CML clock (lower) | emitter followers from an upper-level stage | one base-emitter drop below the upper level, about 1.45 V at tt | 200 mV or more per side |
| CMOS | static sg13_lv gates on vdd | | rail to rail |

Upper-level signals drive the upper (data) pair of a latch and the inputs of followers. Lower-level clocks drive the lower (clock) pair of a latch directly, so a latch needs no follower of its own on its clock input.

## Ports

Differential ports come as `_p`/`_n` pairs. A clock "rises" when `_p` goes above `_n`.

| block | ports, in order | input | output and load |
|---|---|---|---|
| termination | rx_p rx_n vcc gnd | pads | 50 ohm per side to a decoupled point tied to vcc; ESD diodes to vcc and gnd |
| limiter_stage | in_p in_n out_p out_n vcc gnd vbn | termination (CM about vcc - 0.05 V) or a limiter_stage (upper) | upper CML; next stage, or four sampler data inputs and wire |
| limiter | in_p in_n out_p out_n vcc gnd vbn | as limiter_stage | two limiter_stage in series |
| phase_interpolator | ck_i_p ck_i_n ck_q_p ck_q_n sign_i sign_q c0 ... c31 out_p out_n vcc vdd gnd vbn | bench quadrature clocks: 4.977 GHz sine, CM vcc - 0.2 V, 400 mVppd EMF through 50 ohm per side; CMOS control | lower CML clock; two sampler clock inputs, one divider clock input (real or dummy) and wire |
| sampler | d_p d_n ck_p ck_n q_p q_n vcc gnd vbn | upper data, lower clock | upper CML, changes after ck rises; one demux_1to2 data input and wire |
| divider | ck_p ck_n i_p i_n q_p q_n vcc gnd vbn | lower clock | lower CML, half the input frequency: i from the master latch, toggling after each rising input edge, q from the slave latch half an input period later; up to eight latch clock inputs, one divider or word_clock_driver input and wire on each |
| demux_1to2 | d_p d_n ck_p ck_n qa_p qa_n qb_p qb_n vcc gnd vbn | upper data at twice the clock rate, lower clock | upper CML, both outputs change after ck rises; qa holds the earlier bit of the pair |
| demux_1to4 | d_p d_n ck2_p ck2_n ck4_p ck4_n q0_p q0_n q1_p q1_n q2_p q2_n q3_p q3_n vcc gnd vbn | upper data at 4.977 Gb/s, 2.488 and 1.244 GHz lower clocks | three demux_1to2; q0 to q3 hold four consecutive bits, q0 the earliest |
| cml_to_cmos | in_p in_n out vcc vdd gnd vbn | upper data at 1.244 Gb/s | CMOS; one demux_1to8 data input and wire |
| word_clock_driver | ck_p ck_n out vcc vdd gnd vbn | lower clock at 1.244 GHz | CMOS word clock; 0.5 pF of demultiplexer clock pins and wire |
| bias | iref vbn vcc vdd gnd | 100 uA into iref from the bench | vbn to every tail |
| demux_1to8 | see its file | CMOS line at 1.244 Gb/s and word clock | eight CMOS bits |
| word_divider | see its file | CMOS word clock | CMOS word strobe at 155.52 MHz |

## Wire loads

Every net that leaves a device inside a block carries an estimated wire capacitance, drawn as the kit's `cparasitic` element (so it follows the cap corner). Nets between blocks carry their wire estimate in the parent (`limiter`, `demux_1to4`, `lane`). Estimates use about 0.2 fF per um of Metal2 and the distance given beside the element.

## Interpolator code

Both interpolators take the same seven-bit code k (0 to 127), decoded by `phase_code` into two sign lines and 32 cell lines. One code step is 1/128 of the 4.977 GHz period, 1/64 UI, and a larger code delays the clock. Cell j (0 to 31) steers its current to the Q pair when `c<j>` is 1 and to the I pair when it is 0. A sign line at 1 inverts its pair.

| codes | quadrant | sign_i | sign_q | cells on Q (p = k mod 32) |
|---|---|---|---|---|
| 0 to 31 | 0 to 90 deg | 0 | 0 | j < p |
| 32 to 63 | 90 to 180 deg | 1 | 0 | j >= p |
| 64 to 95 | 180 to 270 deg | 1 | 1 | j < p |
| 96 to 127 | 270 to 360 deg | 0 | 1 | j >= p |

Each step moves one cell line, and at a quadrant crossing the sign of the side that has just emptied toggles in the same step. Cell weights follow the arctangent law, so that with all of the first p cells on one side the phase within the quadrant is p x 90/32 degrees: the share of the current on the far side after p cells is sin(phi)/(sin(phi) + cos(phi)) with phi = p x 90/32 degrees, and cell j carries the difference between p = j + 1 and p = j.

The edge interpolator is the same block with its inputs turned by 90 degrees (ck_q in place of ck_i, and ck_i inverted in place of ck_q), so clk_e lags clk_d by 0.5 UI at every code.
