# Crossed corners

The locked corners (tt, ss_hot, ss_cold and ff_cold) move the MOS process, the npn13G2, the passives and both rails together. The specification's ranges allow more than that. Each rail may sit anywhere within 5% of its nominal (2.375 to 2.625 V and 1.14 to 1.26 V) independently of the other, the temperature runs from -40 to 125 C, and the kit has separate corners for the MOS devices (tt, ss, ff and the skewed sf and fs), the npn13G2 (typ, wcs, bcs), the resistors and the capacitors (typ, wcs, bcs each). We ran the shortest testbench of every block once at seven crossings of these ranges, outside CI, to find the cases that the locked corners leave out. The locked corners and the sign-off configuration are unchanged.

## Crossings

| crossing | MOS | npn13G2 | res | cap | temperature (C) | 2.5 V rail (V) | 1.2 V rail (V) |
|---|---|---|---|---|---|---|---|
| ss_cold_high | ss | wcs | wcs | wcs | -40 | 2.625 | 1.26 |
| ff_hot_low | ff | bcs | bcs | bcs | 125 | 2.375 | 1.14 |
| ss_cold_split | ss | wcs | wcs | wcs | -40 | 2.375 | 1.26 |
| ff_hot_split | ff | bcs | bcs | bcs | 125 | 2.625 | 1.14 |
| ff_slow_passives | ff | bcs | wcs | wcs | 125 | 2.5 | 1.2 |
| ss_fast_passives | ss | wcs | bcs | bcs | 125 | 2.375 | 1.14 |
| sf_hot_low | sf | bcs | typ | typ | 125 | 2.5 | 1.14 |

Most of what moves a CML block is the base-emitter drop. For one npn13G2 at 1 mA and Nx=1 it is 0.94 V at wcs and -40 C and 0.78 V at bcs and 125 C (an operating point of the device alone), so a follower feeding a pair moves that pair's emitter by 0.32 V over the range. That is more than the whole tolerance of the 2.5 V rail. The resistor corners move rppd by 10% either way (234, 260 and 286 ohm per square), and with it every CML swing, because the tail currents are set by the bias and not by the loads.

**ss_cold_high** puts the largest drops under the highest rails. Where an off device's emitter hangs two drops under a follower-driven input while its collector load hangs from vcc, its VCE grows with the drops and with the rail together (the word clock driver reached 1.555 V at ff_cold for this reason). ss_cold has the drops but a low rail, and ff_cold the rail but smaller drops.

**ff_hot_low** is the opposite end: the smallest drops, the lowest load resistance and the most leakage, on both low rails. The CML swings are smallest here, and the dynamic and pass-gate nodes of `demux_1to8` leak the most while their keepers run from the low 1.2 V rail.

**ss_cold_split** and **ff_hot_split** pull the rails apart. They matter for the blocks that join the two rails (`cml_to_cmos`, `word_clock_driver`, and the interpolator, whose 1.2 V gates steer current from pair emitters that hang a fixed drop under 2.5 V referenced bases), because the CML levels follow vcc and the CMOS thresholds follow vdd, so the gap between them moves by 0.25 V between the two. ss_cold_split is also the least headroom for every stack (lowest vcc, largest drops). ff_hot_split gives the largest VCE of the hot, fast cases (highest vcc, least drop in the loads) with the CMOS on its lowest supply.

**ff_slow_passives** gives fast transistors with slow passives: 10% more load resistance and capacitance, so the largest swings and the lowest collector levels, with the smallest drops at 125 C. A pair's on device is closest to saturation here, and the RC poles of loads and wire are at their slowest against fast transistors.

**ss_fast_passives** is the reverse: the smallest swings into the slowest latches at 125 C and the low rails. It tests the regeneration of the sampler and divider latches and the input swing that reaches the converter and the word clock driver.

**sf_hot_low** skews the MOS corner: slow NMOS and fast PMOS with a fast npn13G2, at 125 C on the low 1.2 V rail. Inverter thresholds rise, pass gates lose their NMOS drive while PMOS keepers gain, and the duty cycle of the CMOS word clock and of the converter outputs moves the most. This is the direction in which a keeper wins over a weak pass gate, the failure that once cost `demux_1to8` its bits at 1.14 V. We did not run the mirror case (fs).

## Running them

`make crossed` runs every deck at every crossing, two ngspice processes at a time, and prints a table of the figures and a list of misses. `bench/crossed/crossed.py --corner NAME --deck NAME` runs one case, and `--report` prints the table of earlier runs again. Each run has its own folder, `build/crossed/CROSSING/DECK/`, holding the header, the kit's start-up file, the log and `result.json` with every figure the deck printed.

The header is written the way the sign-off command writes it: the kit's library sections for MOS, resistors, capacitors, npn13G2 and diodes (typical diodes for the skewed MOS corners), the bond pad library, the temperature and the parameters `vdd` and `vdd_cmos`. The start-up file is the sign-off command's too. At ss_cold the header is identical, line for line, to the one the sign-off command wrote for the demux bench, and `bench/blocks/sampler_tran.sp` gave the same figures to the last printed digit run both ways (10.797 ps clock-to-q, 282.29 mV swing and 0.32895 V of tail through `signoff sim` on a scratch configuration outside the tree).

The block decks include `header.spice` from the folder they run in. The demux bench is a sign-off deck without its own includes, so the run puts the header and the three cells in front of it, as the sign-off command does. A run counts as incomplete when ngspice or a post-processing script stops with an error, prints an `error` line, or gives no figures, and it is never read as a pass.

A figure is held to a limit only where one exists:

| figure | limit | from |
|---|---|---|
| largest npn13G2 VCE | 1.6 V or less | specification row hbt_vce |
| largest sg13_lv \|VGS\|, \|VGD\| or \|VDS\| | 1.32 V or less | specification row lv_voltage |
| bit and edge errors | 0 | every bit right |
| division ratio error of the divider | 0.1 or less | it divides by two |
| smallest tail voltage | 0.3 V or more | the tail unit in the block interfaces |
| ld slack and enable margin of demux_1to8 | 0 ps or more | the deck's own timing checks |

Delay, swing, gain and duty cycle are reported without a limit. The block notes give them at the locked corners.

## Results

Every figure below comes from ngspice on the schematic, run with `make crossed` on the block files as they stood at 06:08 to 06:47 on 2026-12-20 (UTC). The interpolator changed at 06:50, so its stress deck was run again at 07:07 to 07:12, and its figures are from that run. Each cell is one run, in `build/crossed/CROSSING/DECK/`. A bold figure misses its limit, and "not run" marks a deck that we left out at that crossing. The demux bench compares 256 bits, which proves no low error rate.

| deck | figure | ss_cold_high | ff_hot_low | ss_cold_split | ff_hot_split | ff_slow_passives | ss_fast_passives | sf_hot_low |
|---|---|---|---|---|---|---|---|---|
| limiter_headroom | tail_vds_min_v | 0.511 | 0.6228 | 0.3061 | 0.8366 | 0.7104 | 0.5729 | 0.7248 |
| limiter_headroom | hbt_vce_max_v | 1.271 | 1.046 | 1.242 | 1.064 | 1.103 | 1.058 | 1.074 |
| limiter_headroom | hbt_vce_min_v | 0.6324 | 0.5609 | 0.6454 | 0.5612 | 0.4665 | 0.6328 | 0.5179 |
| limiter_headroom | lv_max_v | 0.7048 | 0.7734 | 0.5089 | 1.002 | 0.9016 | 0.7131 | 0.8958 |
| limiter_ac | limiter_gain_db | 22.84 | 17.78 | 22.24 | 18.28 | 21.04 | 14.66 | 19.41 |
| limiter_ac | limiter_bw_ghz | 19.18 | 24.54 | 19.05 | 24.69 | 20.08 | 19.86 | 22.21 |
| limiter_ac | output_cm_below_vcc_v | 0.1749 | 0.1528 | 0.1627 | 0.1588 | 0.1843 | 0.1478 | 0.1674 |
| pi_stress | tail_vds_min_v | 0.489 | 0.499 | 0.46 | 0.525 | 0.545 | 0.431 | 0.458 |
| pi_stress | hbt_vce_max_v | 1.514 | 1.259 | 1.492 | 1.401 | 1.338 | 1.276 | 1.298 |
| pi_stress | lv_max_v | 1.31 | 1.177 | 1.31 | 1.181 | 1.233 | 1.191 | 1.179 |
| sampler_tran | bit_errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| sampler_tran | small_input_bit_errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| sampler_tran | clk_to_q_ps | 11.02 | 7.831 | 10.8 | 7.983 | 9.809 | 9.161 | 8.823 |
| sampler_tran | q_swing_mv | 308 | 265.6 | 282.3 | 278.8 | 321.7 | 258.9 | 290.7 |
| sampler_tran | tail_min_v | 0.5666 | 0.6395 | 0.329 | 0.8791 | 0.7591 | 0.5822 | 0.7601 |
| sampler_window | window_ps | 3.711 | not run | 3.707 | not run | not run | 7.727 | not run |
| sampler_window | setup_ps | 10.39 | not run | 9.838 | not run | not run | 10.93 | not run |
| sampler_window | hold_ps | -6.684 | not run | -6.131 | not run | not run | -3.201 | not run |
| sampler_window | clk_to_q_ps | 11.39 | not run | 11.15 | not run | not run | 9.817 | not run |
| sampler_stress | bit_errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| sampler_stress | tail_vds_min_v | 0.473 | 0.5459 | **0.2361** | 0.7851 | 0.6652 | 0.4895 | 0.6662 |
| sampler_stress | hbt_vce_max_v | 1.312 | 1.154 | 1.306 | 1.162 | 1.157 | 1.18 | 1.158 |
| sampler_stress | lv_vgs_max_v | 0.5138 | 0.4256 | 0.5141 | 0.4254 | 0.4255 | 0.5145 | 0.4921 |
| sampler_stress | lv_vgd_max_v | 0.2792 | 0.4384 | 0.2729 | 0.6787 | 0.5584 | 0.2873 | 0.4928 |
| sampler_stress | lv_vds_max_v | 0.7923 | 0.8636 | 0.5538 | 1.104 | 0.9836 | 0.8014 | 0.9846 |
| divider_stress | division_ratio_error_max | 0.0002346 | 0.0002272 | 0.0004123 | 0.00015 | 7.963e-05 | 0.0002048 | 0.0001052 |
| divider_stress | swing_min_mv | 294.7 | 283.5 | 258.5 | 306.4 | 309.7 | 264.6 | 303.1 |
| divider_stress | tail_min_v | 0.5278 | 0.6239 | 0.3106 | 0.8426 | 0.7443 | 0.5719 | 0.7397 |
| divider_stress | hbt_vce_max_v | 1.292 | 1.142 | 1.271 | 1.151 | 1.147 | 1.165 | 1.14 |
| divider_stress | lv_vgs_max_v | 0.5106 | 0.4204 | 0.5093 | 0.4229 | 0.4209 | 0.5095 | 0.4876 |
| divider_stress | lv_vgd_max_v | 0.2209 | 0.4006 | 0.1975 | 0.6177 | 0.5208 | 0.2579 | 0.4496 |
| divider_stress | lv_vds_max_v | 0.7301 | 0.8185 | 0.51 | 1.038 | 0.9402 | 0.7665 | 0.9352 |
| demux_1to4_stress | demux_1to4_bit_errors_small | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| demux_1to4_stress | demux_1to4_bit_errors_large | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| demux_1to4_stress | demux_tail_v_min | 0.617 | 0.695 | 0.372 | 0.942 | 0.819 | 0.635 | 0.82 |
| demux_1to4_stress | demux_hbt_vce_max_v | 1.545 | 1.336 | 1.539 | 1.336 | 1.32 | 1.372 | 1.332 |
| demux_1to4_stress | demux_lv_max_v | 0.836 | 0.905 | 0.588 | 1.155 | 1.025 | 0.844 | 1.028 |
| cml_to_cmos_stress | tail_min_v | 0.3507 | 0.4772 | **0.2324** | 0.5448 | 0.5332 | 0.3552 | 0.455 |
| cml_to_cmos_stress | hbt_tail_min_v | 0.5912 | 0.6426 | 0.4069 | 0.8467 | 0.6106 | 0.6397 | 0.689 |
| cml_to_cmos_stress | hbt_vce_max_v | 1.266 | 1.043 | 1.245 | 1.059 | 1.095 | 1.059 | 1.068 |
| cml_to_cmos_stress | lv_max_v | 1.303 | 1.157 | 1.302 | 1.151 | 1.217 | 1.168 | 1.163 |
| cml_to_cmos_tran | edge_errors_400mv | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| cml_to_cmos_tran | edge_errors_200mv | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| cml_to_cmos_tran | delay_rise_ps_400mv | 243.5 | 239.3 | 248.3 | 326.5 | 232.9 | 291.1 | 259.2 |
| cml_to_cmos_tran | delay_rise_ps_200mv | 245.6 | 252.1 | 249.5 | 361 | 243.4 | 306.6 | 271.8 |
| cml_to_cmos_tran | duty_cycle_pct_400mv | 51.14 | 49.35 | 51.23 | 45.81 | 49.35 | 50.81 | 49.98 |
| cml_to_cmos_tran | duty_cycle_pct_200mv | 51.15 | 49.09 | 51.23 | 44.19 | 49.11 | 50.79 | 49.83 |
| word_clock_driver_stress | tail_min_v | 0.4914 | 0.5713 | **0.2728** | 0.7912 | 0.6899 | 0.5144 | 0.6865 |
| word_clock_driver_stress | hbt_vce_max_v | 1.442 | 1.182 | 1.476 | 1.17 | 1.048 | 1.252 | 1.122 |
| word_clock_driver_stress | hbt_vce_min_v | 0.3795 | 0.2827 | 0.4442 | 0.267 | 0.1669 | 0.3884 | 0.2107 |
| word_clock_driver_stress | lv_max_v | **1.334** | 1.176 | **1.332** | 1.177 | 1.239 | 1.178 | 1.181 |
| word_clock_driver_stress | out_swing_min_pct | 107.6 | 104.5 | 107.6 | 104.5 | 104.2 | 105.9 | 104.8 |
| word_clock_driver_tran | delay_ps_trapezoid | 234.2 | 185.6 | 243.4 | 183.8 | 171.2 | 296.4 | 221.3 |
| word_clock_driver_tran | delay_ps_sine | 261.9 | 209 | 270.2 | 207.3 | 193.5 | 329.2 | 247.2 |
| word_clock_driver_tran | delay_ps_full_range | 226.1 | 178.5 | 234.1 | 177.1 | 166.3 | 285.1 | 213.9 |
| word_clock_driver_tran | duty_pct_trapezoid | 48.54 | 49.54 | 48.24 | 49.57 | 49.69 | 48.77 | 49.8 |
| word_clock_driver_tran | duty_pct_sine | 49.03 | 49.92 | 48.72 | 49.93 | 49.99 | 48.79 | 50.19 |
| word_clock_driver_tran | duty_pct_full_range | 48.03 | 49.4 | 47.66 | 49.44 | 49.76 | 48.11 | 49.63 |
| word_clock_driver_tran | rise_10_90_ps_trapezoid | 41.63 | 40.14 | 41.65 | 40.12 | 40.14 | 54.7 | 47.18 |
| bias_tran | vbn_v | 0.5087 | 0.419 | 0.5085 | 0.4201 | 0.4197 | 0.5032 | 0.4857 |
| bias_tran | tail40_ma | 4.047 | 4.098 | 4.037 | 4.127 | 4.116 | 3.887 | 4.035 |
| bias_tran | tail_vs_standin_pct | -0.04455 | -0.7243 | -0.3024 | -0.03093 | -0.3004 | -3.702 | -0.5711 |
| bias_tran | tail_vcc_pct_per_v | 1.033 | 2.787 | 1.033 | 2.787 | 2.786 | 1.158 | 1.845 |
| bias_tran | vbn_settle_2mv_ns | 4.371 | 6.368 | 4.55 | 6.035 | 6.494 | 10.44 | 6.316 |
| bias_tran | hbt_vce_max_v | 1.466 | 1.213 | 1.434 | 1.315 | 1.249 | 1.242 | 1.242 |
| demux_1to8_tran | ld_rise_slack_ps | 338.2 | 351.8 | 338.2 | 351.8 | 351.7 | 323.1 | 336.4 |
| demux_1to8_tran | ld_fall_slack_ps | 318.2 | 346.3 | 318.2 | 346.3 | 344.1 | 295.4 | 332.6 |
| demux_1to8_tran | en_close_margin_ps | 359.7 | 365.8 | 359.7 | 365.8 | 373.6 | 343.6 | 355.9 |
| demux_1to8_tran | lv_max_v | **1.379** | 1.198 | **1.379** | 1.198 | 1.267 | 1.223 | 1.215 |
| demux | bit_errors | not run | not run | not run | not run | not run | 0 | 0 |
| demux | bits_compared | not run | not run | not run | not run | not run | 256 | 256 |
| demux | word_out_early_ps | not run | not run | not run | not run | not run | 221.5 | 268 |
| demux | word_out_late_ps | not run | not run | not run | not run | not run | 445.7 | 447.3 |
| demux | driver_fall_delay_ps | not run | not run | not run | not run | not run | 282.8 | 221.9 |
| demux | lv_max_v | not run | not run | not run | not run | not run | 1.222 | 1.243 |

All 96 runs completed, and they took 62 CPU minutes, two at a time. The first interpolator runs, the locked-corner runs below and a first run of the runner at tt took about 30 CPU minutes more. The sampler window deck ran only at the three slow crossings and the sixteen-block demux bench (seven to eight CPU minutes a run) only at ss_fast_passives and sf_hot_low.

For the misses we also ran the same decks at two locked corners:

| deck | figure | ss_cold | ff_cold |
|---|---|---|---|
| word_clock_driver_stress | tail_min_v | **0.2728** | 0.5298 |
| word_clock_driver_stress | lv_max_v | 1.235 | 1.306 |
| demux_1to8_tran | lv_max_v | 1.258 | **1.344** |

## Misses

Two misses are new at the crossings, and both are on the high 1.2 V rail with slow, cold MOS devices, a case that no locked corner has (ss_cold runs the 1.2 V rail at 1.14 V and ff_cold has fast devices).

| block | crossing | figure | locked corners | likely cause |
|---|---|---|---|---|
| demux_1to8 | ss_cold_high, ss_cold_split | 1.379 V on `xgyt` (its drain, node `gym`, reaches 1.379 V against a 1.266 V rail as `ldl2b` rises) | 1.258 V at ss_cold, 1.344 V at ff_cold on `xw7.xnp` | the rising `ldl2b` couples through the gate of `xgyp1` into `gym`, the middle node of the PMOS stack, before the narrow tie `xgyt` (0.3 um, slowest at ss and -40 C) pulls it down |
| word_clock_driver | ss_cold_high (1.334 V), ss_cold_split (1.332 V) | node `third_p` to ground | 1.235 V at ss_cold, 1.306 V at ff_cold | `third_p` is the output of the n path's third inverter, which drives only 2 fF of wire, so its own gate-drain capacitance carries the fast `second_n` edge past the rail, most where the inverter is slowest and the rail highest |

Three tails sit under the tail unit's 0.3 V at ss_cold_split: the sampler (0.236 V, with the clock 0.1 V under its nominal level), the converter's NMOS pair (0.232 V) and the word clock driver (0.273 V). None of these decks feeds the 1.2 V rail into the tail, and each figure is the same at the locked ss_cold (0.236 and 0.224 V in the sampler's and the converter's own notes, 0.273 V in our run), so the crossing adds nothing here. Every deck still gives 0 errors at that crossing.

Note that `demux_1to8_tran` already misses 1.32 V at ff_cold on a word latch device (`xw7.xnp`, 1.344 V), a locked corner.

## Close to a limit

These pass, but the crossings moved them most:

- An npn13G2 in the word clock driver goes down to 0.167 V of VCE at ff_slow_passives, below the 0.4 V at which the npn13G2 model is valid. The block's notes accept 0.21 V at ss_hot. The swing grows with the load resistors (wcs) while the drops shrink at 125 C.
- The largest npn13G2 VCE is 1.545 V in the demux_1to4 stress deck and 1.514 V in the interpolator, both at ss_cold_high, against 1.6 V.
- The converter's duty cycle falls to 44.2% and its rising delay grows to 361 ps (200 mVppd) at ff_hot_split, the worst of the seven crossings.
- The limiter's gain falls to 14.7 dB at ss_fast_passives (21 to 23 dB at the cold crossings), and the sampler window grows to 7.7 ps there.

## Not run

- `termination` has no testbench of its own and is simulated only inside the lane.
- The interpolator was run with its stress deck only, so its phase steps and monotonicity at the crossings are not known. The code sweep (`pi_code_sweep.sp`) and the new interpolator bench take 10 minutes or more a corner.
- `demux_1to2` was run inside `demux_1to4_stress_tb.sp` (three `demux_1to2` at the smallest and largest input swings) and not with its own deck.
- The limiter's eye deck, the divider's transient and range decks, the input capacitance decks, the new sampler bench (clocked by the interpolator) and the mirror skew fs were not run.
- The sampler window ran only at ss_cold_high, ss_cold_split and ss_fast_passives, and the demux bench only at ss_fast_passives and sf_hot_low.

## Problems met

**Indexing a subcircuit node.** Our first bias deck read `v(xbias.pg)[1]` after a three-point sweep, and ngspice rejects an index on a dotted vector name. The bias block has since got its own testbench (`bench/blocks/bias_tran.sp`), so the runner uses that one and our deck is gone.

**The demux bench is the cost.** At tt the sixteen-block demux bench took 542 CPU s, against 6 minutes for every other deck of a crossing together. Running it at all seven crossings would have doubled the budget, so it runs where the 1.2 V rail is at 1.14 V with slow or skewed MOS, and `demux_1to8_tran.sp` (one block with the word divider, about two minutes) covers the other crossings.
