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
| sampler | d_p d_n ck_p ck_n q_p q_n vcc gnd vbn | upper data, lower clock (AC coupled inside, any common mode) | upper CML, changes after ck rises; one demux_1to2 data input and wire |
| divider | ck_p ck_n i_p i_n q_p q_n vcc gnd vbn | lower clock | lower CML, half the input frequency: i from the master latch, toggling after each rising input edge, q from the slave latch half an input period later; up to eight latch clock inputs, one divider or word_clock_driver input and wire on each |
| demux_1to2 | d_p d_n ck_p ck_n qa_p qa_n qb_p qb_n vcc gnd vbn | upper data at twice the clock rate, lower clock | upper CML, both outputs change after ck rises; qa holds the earlier bit of the pair |
| clock_pair | ck_i_p ck_i_n ck_q_p ck_q_n phase_sign_i phase_sign_q phase_cell0 ... phase_cell31 din_p din_n sd0_p sd0_n sd1_p sd1_n se0_p se0_n se1_p se1_n c2i_p c2i_n c2q_p c2q_n vcc vdd gnd vbn | as phase_interpolator, and the limiter's output | both interpolators (the edge one with its inputs turned by 90 degrees), the four samplers on clk_d and clk_e, the first divider on clk_d and the dummy on clk_e, with their wire; the lane and every block deck that holds an interpolator instantiate it |
| demux_1to4 | d_p d_n ck2_p ck2_n ck4_p ck4_n q0_p q0_n q1_p q1_n q2_p q2_n q3_p q3_n vcc gnd vbn | upper data at 4.977 Gb/s, 2.488 and 1.244 GHz lower clocks | three demux_1to2; q0 to q3 hold four consecutive bits, q0 the earliest |
| cml_to_cmos | in_p in_n out vcc vdd gnd vbn | upper data at 1.244 Gb/s | CMOS; one demux_1to8 data input and wire |
| word_clock_driver | ck_p ck_n out vcc vdd gnd vbn | lower clock at 1.244 GHz | CMOS word clock; 0.5 pF of demultiplexer clock pins and wire |
| bias | iref vbn vcc vdd gnd | 100 uA into iref from the bench | vbn to every tail |
| demux_1to8 | see its file | CMOS line at 1.244 Gb/s and word clock | eight CMOS bits |
| word_divider | see its file | CMOS word clock | CMOS word strobe at 155.52 MHz |

## Wire loads

Every net that leaves a device inside a block carries an estimated wire capacitance, drawn as the kit's `cparasitic` element (so it follows the cap corner). The exception is `phase_interpolator`, which is drawn, and whose extraction carries its wiring. Nets between blocks carry their wire estimate in the parent (`limiter`, `clock_pair`, `demux_1to4`, `lane`). Estimates use about 0.2 fF per um of Metal2 and the distance given beside the element.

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

## Model parameter file

The lane and model benches measure the blocks at their corner and write `model_params.json` in the run folder. `model/params.py` reads it, and fails on a missing file, a missing key, a wrong length or a value that is not a finite number. The `noise`, `ripple` and `spacing` sections are optional, but a section that is given must be given whole. Times are in UI of 100.47 ps unless the key names another unit. Every phase is a time modulo the 2 UI clock period, counted from t = 0 of the bench, where the source clock `ck_i_p - ck_i_n` crosses zero going up.

| key | contents |
|---|---|
| `format` | `"baltrack-model/1"` |
| `corner`, `source`, `run` | corner name, `"schematic"` or `"extracted"`, and the bench run that wrote the file |
| `bit_rate_hz` | 9.953e9 |
| `pulse.dt_ui`, `pulse.start_ui`, `pulse.volts` | pulse response at the sampler input (`din_p - din_n`, volts) to one +1 bit of the source, as the least-squares fit over a PRBS run: the waveform is `offset_v + sum_k a_k h(t - k)` with `a_k` = +1 or -1. Sample i lies at `start_ui + i dt_ui` after the start of its bit at the source |
| `pulse.offset_v` | the fit's constant term |
| `pulse.fit_rms_mv` | the fit's rms residual, so the model can say how linear the limiter was |
| `pulse.source_eye_ui`, `pulse.source_bits` | horizontal eye of the waveform the pulse was fitted from, folded against the bits sent at plus or minus `sampler.sensitivity_mv` (the model's definition of `eye_width_ui`), and the whole number of bits it was taken over |
| `bit_start_ui` | start of bit 0 at the source, modulo 2 UI |
| `sampler.window_ps`, `sampler.sensitivity_mv`, `sampler.aperture_ps` | setup plus hold window; the input that the sampler resolves within its window; the sampling instant's lead on the clock crossing at the sampler pins |
| `interpolator.clk_d_rise_ui`, `clk_d_fall_ui`, `clk_e_rise_ui`, `clk_e_fall_ui` | 128 values each, the crossing at the sampler pins for each code (D0, D1, E0, E1 in that order). Both interpolators run in the sweep, because each loads the shared 50 ohm clock sources and the data interpolator alone reads 0.047 UI early. |
| `interpolator.settle_ui` | time from a code step at the control pins until the phase is within a quarter step of its final value, the worst step measured |
| `spacing.mismatch_ui` | optional: three-sigma data-to-edge spacing error with mismatch, UI, not negative |
| `noise.rj_rms_ps` | optional: random jitter at the sampler, the worse of codes 0 and 16 |
| `ripple.codes`, `ripple.vcc_ui_per_mv`, `ripple.vdd_ui_per_mv` | optional: sampling phase moved, in UIpp per mVpp of a 100 MHz tone on the die side of each rail, at each listed code; the model repeats the pattern every 32 codes and interpolates between listed codes |
| `latency.analog_ui` | from the sampling instant to the falling edge of the 155.52 MHz word clock that the logic captures the bit on, worst line |

The model adds the logic's own pipeline (below) and the interpolator settling to `latency.analog_ui`, and rounds up to whole updates. It charges the larger of the spacing row's limit (0.03 UI) and `spacing.mismatch_ui`, or the limit where that is absent, and the sampler offset row's limit (10 mV) as static offsets of the data samplers. Where the noise section is absent the plant and the eye take 0.3 ps rms of random jitter, and where the ripple section is absent the plant has no ripple, but the model then refuses the jitter tolerance and transfer. The lane bench's file serves the training of the logic and the model's eye, so it may leave both out.

## Loop arithmetic

The logic and `model/loop.py` do the same integer arithmetic, once an update (one 77.76 MHz cycle, 128 bits).

- Vote: over the 128 bit pairs of an update, a pair with d(k) != d(k+1) counts early when the edge sample between them equals d(k), and late when it equals d(k+1). The vote is +1 when early > late, -1 when late > early, and 0 otherwise. A clock that samples early must be delayed, and a larger code delays it, so +1 raises the code.
- Registers: `phase` is unsigned, 7 integer bits (the code) and 20 fraction bits, and wraps. `freq` is signed, in the same units, and saturates at plus and minus 2 steps (2 x 2^20 LSB).
- Update: `phase += (vote << (20 - kp_shift)) + freq`, then `freq = sat(freq + (vote << (20 - ki_shift)))`. The code is `phase[26:20]`.
- Gains: wide mode `kp_shift` 0 and `ki_shift` 9; narrow mode 6 and 18. Hold mode freezes both registers. Both registers also freeze while the transition-density check fails.

## Logic ports and word order

The top (`rtl/cdr_logic.sv`) runs on the 155.52 MHz word strobe `wclk` from `word_divider` and puts out its divide-by-two, the 77.76 MHz recovered clock, with the recovered data.

| port | direction | width | meaning |
|---|---|---|---|
| wclk | in | 1 | word strobe, 155.52 MHz; the lines are captured on its falling edge |
| rst_n | in | 1 | asynchronous reset, active low |
| lines | in | 128 | `lines[8n + b]` is output `q<b>` of the demux_1to8 on line n, n = 0 to 7 for data0 to data7 and 8 to 15 for edge0 to edge7 |
| reg_addr, reg_wdata, reg_write, reg_rdata | in, in, in, out | 4, 32, 1, 32 | register port, written on the rising edge of wclk |
| rx_clock | out | 1 | recovered clock, 77.76 MHz, from a flip-flop on the rising edge of wclk |
| rx_data, rx_edges | out | 128 each | data bits and edge samples of one update, registered, the earliest in bit 0; they change as rx_clock falls and are steady at its rising edge |
| phase_sign_i, phase_sign_q, phase_cell | out | 1, 1, 32 | interpolator control, as the code table above |
| lock, loss_of_signal, cal_fail | out | 1 each | status |

Within one 155.52 MHz word, data bit `8b + p` of the 64 is `lines[8n + b]` where `datan` has position p in `doc/bit_map.md`, and edge sample `8b + p` is `lines[64 + 8n + b]` for `edgen` at position p. It lies between data bits `8b + p` and `8b + p + 1`, the latter in the next word for the last one. `demux_2to1` puts two words side by side, the earlier in the low half, so an update sees 128 data bits and 128 edge samples. They leave the block in the same order, so `rx_edges[i]` is the sample between `rx_data[i]` and `rx_data[i + 1]`, and the one in bit 127 lies between the last data bit and bit 0 of the next update.

## Plant of the logic bench

`model/plant.py` stands for everything between the interpolator code and the 128 lines. The logic bench (cocotb on Icarus) and the model's own loop use the same plant.

```python
plant = Plant(params, ppm=0.0, sj_uipp=0.0, sj_hz=0.0, ripple_mvpp=0.0, rj_ps=0.3,
              sampler_offset_mv=(0.0, 0.0, 0.0, 0.0), dead=False, pattern="prbs7", seed=1)
word = plant.word(code)      # one 155.52 MHz word as a 128-bit integer in the order above
plant.phase_error_ui         # sampling phase of D0 less the eye centre, last bit of that word
plant.errors(data_bits)      # bits sent, to check the PRBS checker against
```

`word(code)` takes the code that the logic puts out during that word. The plant applies it after the analog latency and the interpolator settling, and returns the lines as the logic captures them, so the bench needs no delay of its own. `dead=True` gives a quiet input, where each sampler's decision is set by its offset.
