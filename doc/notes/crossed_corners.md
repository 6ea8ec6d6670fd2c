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

`make crossed` runs every deck at its crossings, two ngspice processes at a time, and prints a table of the figures and a list of misses. `bench/crossed/crossed.py --corner NAME --deck NAME` runs one case, and `--report` prints the table of earlier runs again. Each run has its own folder, `build/crossed/CROSSING/DECK/`, holding the header, the kit's start-up file, the log and `result.json` with every figure the deck printed.

The header is written the way the sign-off command writes it: the kit's library sections for MOS, resistors, capacitors, npn13G2 and diodes (typical diodes for the skewed MOS corners), the bond pad library, the temperature and the parameters `vdd` and `vdd_cmos`. The start-up file is the sign-off command's too. At ss_cold the header is identical, line for line, to the one the sign-off command wrote for the demux bench, and `bench/blocks/sampler_tran.sp` gave the same figures to the last printed digit run both ways (10.797 ps clock-to-q, 282.29 mV swing and 0.32895 V of tail through `signoff sim` on a scratch configuration outside the tree).

The block decks include `header.spice` from the folder they run in. The demux bench is a sign-off deck without its own includes, so the run puts the header and the three cells in front of it, as the sign-off command does. A run counts as incomplete when ngspice or a post-processing script stops with an error, prints an `error` line, or gives no figures, and it is never read as a pass.

### Limits

A figure is held to a limit only where one exists:

| figure | limit | from |
|---|---|---|
| largest npn13G2 VCE | 1.6 V or less | specification row hbt_vce |
| largest sg13_lv \|VGS\|, \|VGD\| or \|VDS\| | 1.32 V or less | specification row lv_voltage |
| bit and edge errors | 0 | every bit right |
| division ratio error of the divider | 0.1 or less | it divides by two |
| smallest tail voltage, also from the first data bit of a power-up deck | 0.3 V or more | the tail unit in the block interfaces |
| decision check of a power-up deck (`samplers_decide`, `out_follows`) | 1 | the deck's own check that the outputs follow the input |
| ld slack and enable margin of demux_1to8 | 0 ps or more | the deck's own timing checks |

Delay, swing, gain and duty cycle are reported without a limit. The block notes give them at the locked corners.

## Results

Every figure below comes from ngspice on the schematic, run outside CI with `bench/crossed/crossed.py`. Each cell is one run, in `build/crossed/CROSSING/DECK/`. A bold figure misses its limit, "incomplete" marks a run that stopped before the figure, and "not run" a deck that we left out at that crossing.

### Changed blocks, run again

The sampler, `cml_to_cmos` and `word_clock_driver` decks and the demux bench were run again on 2026-12-21 between 01:15 and 02:07 (UTC), on the cells and block decks of commit 9704d94. The working tree differed from that commit only in files that none of these decks reads. Commit 6de8aee, made while they ran, changed none of these cells or block decks, and rewrote only the `.save` block of the demux bench for the driver's new nets. The demux bench figures below come from that deck, as the section on misses explains. The power-up decks are new to the runner. The sampler window deck ran at all seven crossings this time, to see whether its hot operating point still fails, and the demux bench ran at ss_fast_passives and sf_hot_low as before.

| deck | figure | ss_cold_high | ff_hot_low | ss_cold_split | ff_hot_split | ff_slow_passives | ss_fast_passives | sf_hot_low |
|---|---|---|---|---|---|---|---|---|
| sampler_tran | bit_errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| sampler_tran | small_input_bit_errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| sampler_tran | clk_to_q_ps | 10.75 | 6.851 | 10.64 | 6.945 | 9.317 | 7.731 | 8.107 |
| sampler_tran | q_swing_mv | 317.4 | 269.6 | 301.9 | 278.1 | 321.8 | 261.5 | 291.7 |
| sampler_tran | tail_min_v | 0.61 | 0.626 | 0.4636 | 0.7742 | 0.6955 | 0.5448 | 0.6994 |
| sampler_window | window_ps | 1.853 | 3.962 | 2.151 | 3.658 | 2.744 | 7.339 | 3.352 |
| sampler_window | setup_ps | 14.06 | 13.36 | 13.81 | 13.33 | 14.23 | 16.5 | 13.64 |
| sampler_window | hold_ps | -12.21 | -9.393 | -11.66 | -9.668 | -11.48 | -9.158 | -10.29 |
| sampler_window | clk_to_q_ps | 11.52 | 7.963 | 11.39 | 8.069 | 10.12 | 9.06 | 9.059 |
| sampler_stress | bit_errors | 0 | incomplete | 0 | incomplete | incomplete | 0 | incomplete |
| sampler_stress | tail_vds_min_v | 0.5601 | incomplete | 0.4253 | incomplete | incomplete | 0.5039 | incomplete |
| sampler_stress | hbt_vce_max_v | 1.192 | incomplete | 1.181 | incomplete | incomplete | 1.152 | incomplete |
| sampler_stress | lv_vgs_max_v | 0.5134 | incomplete | 0.5135 | incomplete | incomplete | 0.514 | incomplete |
| sampler_stress | lv_vgd_max_v | 0.174 | incomplete | 0.08242 | incomplete | incomplete | 0.1148 | incomplete |
| sampler_stress | lv_vds_max_v | 0.6855 | incomplete | 0.5502 | incomplete | incomplete | 0.6247 | incomplete |
| sampler_powerup | samplers_decide | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| sampler_powerup | tail_running_min_v | 0.5731 | 0.5817 | 0.4277 | 0.7248 | 0.6738 | 0.5113 | 0.6642 |
| sampler_powerup | hbt_vce_max_v | 1.198 | 1.092 | 1.136 | 1.187 | 1.162 | 1.122 | 1.151 |
| sampler_powerup | hbt_vce_running_min_v | 0.3547 | 0.2428 | 0.3835 | 0.2253 | 0.1751 | 0.3401 | 0.2074 |
| sampler_powerup | lv_max_v | 0.8357 | 0.8979 | 0.629 | 1.088 | 0.9975 | 0.8167 | 0.994 |
| cml_to_cmos_stress | tail_min_v | 0.4601 | 0.4241 | 0.3713 | 0.5109 | 0.558 | 0.3125 | 0.4533 |
| cml_to_cmos_stress | hbt_tail_min_v | 0.5934 | 0.6422 | 0.4076 | 0.8463 | 0.6107 | 0.6389 | 0.6887 |
| cml_to_cmos_stress | hbt_vce_max_v | 1.259 | 1.052 | 1.234 | 1.069 | 1.098 | 1.07 | 1.074 |
| cml_to_cmos_stress | lv_max_v | 1.299 | 1.157 | 1.301 | 1.156 | 1.216 | 1.169 | 1.164 |
| cml_to_cmos_tran | edge_errors_400mv | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| cml_to_cmos_tran | edge_errors_200mv | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| cml_to_cmos_tran | delay_rise_ps_400mv | 275.7 | 233.5 | 260.4 | 246.2 | 240.7 | 284.5 | 259.4 |
| cml_to_cmos_tran | delay_rise_ps_200mv | 280.1 | 243.7 | 259.7 | 259.7 | 249.6 | 297.1 | 269.3 |
| cml_to_cmos_tran | duty_cycle_pct_400mv | 51.07 | 49.75 | 51.44 | 49.32 | 49.5 | 51.09 | 50.29 |
| cml_to_cmos_tran | duty_cycle_pct_200mv | 51.09 | 49.52 | 51.46 | 49.02 | 49.28 | 51.07 | 50.17 |
| cml_to_cmos_powerup | out_follows | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| cml_to_cmos_powerup | tail_running_min_v | 0.4449 | 0.4038 | 0.346 | 0.4897 | 0.5378 | 0.3071 | 0.4321 |
| cml_to_cmos_powerup | hbt_vce_max_v | 1.302 | 1.051 | 1.256 | 1.079 | 1.107 | 1.023 | 1.077 |
| cml_to_cmos_powerup | lv_max_v | 1.294 | 1.153 | 1.296 | 1.151 | 1.211 | 1.165 | 1.159 |
| word_clock_driver_stress | tail_min_v | 0.5022 | 0.4949 | 0.4105 | 0.5939 | 0.4288 | 0.5043 | 0.4956 |
| word_clock_driver_stress | hbt_vce_max_v | 1.507 | 1.279 | 1.455 | 1.336 | 1.29 | 1.334 | 1.301 |
| word_clock_driver_stress | hbt_vce_min_v | 0.5726 | 0.4731 | 0.5425 | 0.5185 | 0.3724 | 0.5582 | 0.4343 |
| word_clock_driver_stress | lv_max_v | 1.316 | 1.17 | 1.316 | 1.171 | 1.234 | 1.181 | 1.178 |
| word_clock_driver_stress | out_swing_min_pct | 107.8 | 104.4 | 107.7 | 104.4 | 104.1 | 105.9 | 104.8 |
| word_clock_driver_tran | delay_ps_trapezoid | 221.6 | 172.7 | 226.7 | 171.5 | 163.4 | 279.7 | 210.4 |
| word_clock_driver_tran | delay_ps_sine | 250 | 190.1 | 254.5 | 188.8 | 181.5 | 310.4 | 232.9 |
| word_clock_driver_tran | delay_ps_full_range | 214.2 | 166.5 | 218.8 | 165.6 | 157.5 | 268.7 | 203.5 |
| word_clock_driver_tran | duty_pct_trapezoid | 49.13 | 49.76 | 49.04 | 49.77 | 49.75 | 49.45 | 50.09 |
| word_clock_driver_tran | duty_pct_sine | 49.57 | 50.16 | 49.48 | 50.15 | 50.09 | 49.66 | 50.5 |
| word_clock_driver_tran | duty_pct_full_range | 48.59 | 49.61 | 48.46 | 49.62 | 49.68 | 48.77 | 49.76 |
| word_clock_driver_tran | rise_10_90_ps_trapezoid | 41.59 | 40.01 | 41.61 | 39.99 | 40.03 | 54.63 | 47.05 |
| word_clock_driver_powerup | vdd_max_v | 1.252 | 1.133 | 1.252 | 1.133 | 1.193 | 1.133 | 1.133 |
| word_clock_driver_powerup | lv_max_v | 1.318 | 1.167 | 1.314 | 1.205 | 1.228 | 1.175 | 1.228 |
| word_clock_driver_powerup | lv_running_max_v | 1.314 | 1.167 | 1.314 | 1.169 | 1.228 | 1.175 | 1.172 |
| word_clock_driver_powerup | hbt_vce_max_v | 1.452 | 1.24 | 1.417 | 1.293 | 1.225 | 1.304 | 1.247 |
| word_clock_driver_powerup | word_clk_start_ns | 4.546 | 4.14 | 4.172 | 4.237 | 4.113 | 5.355 | 4.586 |
| demux | bit_errors | not run | not run | not run | not run | not run | 0 | 0 |
| demux | bits_compared | not run | not run | not run | not run | not run | 256 | 256 |
| demux | word_out_early_ps | not run | not run | not run | not run | not run | 292.4 | 315.1 |
| demux | word_out_late_ps | not run | not run | not run | not run | not run | 428.4 | 430.9 |
| demux | driver_fall_delay_ps | not run | not run | not run | not run | not run | 271 | 209 |
| demux | lv_max_v | not run | not run | not run | not run | not run | 1.211 | 1.199 |

The 72 runs took 59 CPU minutes, two at a time, and a first demux bench run at ss_fast_passives on the older `.save` block took 13 more. The power-up decks took 2 to 70 CPU s a run, the window deck 52 to 121 s and each demux bench 12 to 13 CPU minutes. The demux bench compares 256 bits, which proves no low error rate.

### Other blocks, not run again

The rows below are from the runs of 2026-12-20 recorded at commit 74b32d0 and were not run again. Their cells and decks have not changed since then.

| deck | figure | ss_cold_high | ff_hot_low | ss_cold_split | ff_hot_split | ff_slow_passives | ss_fast_passives | sf_hot_low |
|---|---|---|---|---|---|---|---|---|
| limiter_headroom | tail_vds_min_v | 0.511 | 0.6228 | 0.3061 | 0.8366 | 0.7104 | 0.5729 | 0.7248 |
| limiter_headroom | hbt_vce_max_v | 1.271 | 1.046 | 1.242 | 1.064 | 1.103 | 1.058 | 1.074 |
| limiter_headroom | hbt_vce_min_v | 0.6324 | 0.5609 | 0.6454 | 0.5612 | 0.4665 | 0.6328 | 0.5179 |
| limiter_headroom | lv_max_v | 0.7048 | 0.7734 | 0.5089 | 1.002 | 0.9016 | 0.7131 | 0.8958 |
| limiter_ac | limiter_gain_db | 22.84 | 17.78 | 22.24 | 18.28 | 21.04 | 14.66 | 19.41 |
| limiter_ac | limiter_bw_ghz | 19.18 | 24.54 | 19.05 | 24.69 | 20.08 | 19.86 | 22.21 |
| limiter_ac | output_cm_below_vcc_v | 0.1749 | 0.1528 | 0.1627 | 0.1588 | 0.1843 | 0.1478 | 0.1674 |
| pi_stress | tail_vds_min_v | 0.491 | 0.502 | 0.466 | 0.526 | 0.55 | 0.432 | 0.459 |
| pi_stress | hbt_vce_max_v | 1.486 | 1.261 | 1.453 | 1.404 | 1.319 | 1.286 | 1.304 |
| pi_stress | lv_max_v | 1.31 | 1.177 | 1.31 | 1.207 | 1.233 | 1.191 | 1.179 |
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
| bias_tran | vbn_v | 0.5087 | 0.419 | 0.5085 | 0.4201 | 0.4197 | 0.5032 | 0.4857 |
| bias_tran | tail40_ma | 4.047 | 4.098 | 4.037 | 4.127 | 4.116 | 3.887 | 4.035 |
| bias_tran | tail_vs_standin_pct | -0.04455 | -0.7243 | -0.3024 | -0.03093 | -0.3004 | -3.702 | -0.5711 |
| bias_tran | tail_vcc_pct_per_v | 1.033 | 2.787 | 1.033 | 2.787 | 2.786 | 1.158 | 1.845 |
| bias_tran | vbn_settle_2mv_ns | 4.371 | 6.368 | 4.55 | 6.035 | 6.494 | 10.44 | 6.316 |
| bias_tran | hbt_vce_max_v | 1.466 | 1.213 | 1.434 | 1.315 | 1.249 | 1.242 | 1.242 |
| demux_1to8_tran | ld_rise_slack_ps | 339 | 351.6 | 339 | 351.6 | 351.9 | 322 | 335.8 |
| demux_1to8_tran | ld_fall_slack_ps | 318.2 | 345.6 | 318.2 | 345.6 | 343.7 | 291.8 | 330.9 |
| demux_1to8_tran | en_close_margin_ps | 368.9 | 373.7 | 368.9 | 373.7 | 380.3 | 370 | 367.7 |
| demux_1to8_tran | lv_max_v | **1.383** | 1.199 | **1.383** | 1.199 | 1.268 | 1.218 | 1.214 |

For the demux_1to8 miss we also ran the same deck at two locked corners on 2026-12-20 (not run again):

| deck | figure | ss_cold | ff_cold |
|---|---|---|---|
| demux_1to8_tran | lv_max_v | 1.258 | **1.344** |

## Misses

| block | deck | crossing | figure | run |
|---|---|---|---|---|
| demux_1to8 | demux_1to8_tran | ss_cold_high, ss_cold_split | 1.383 V on `xgyt` (its drain, node `gym`, against a 1.266 V rail as `ldl2b` rises), over the 1.32 V rating | 2026-12-20, not run again |
| sampler | sampler_stress | ff_hot_low, ff_hot_split, ff_slow_passives, sf_hot_low | no figures: the operating point of one or two of the three level cases fails | 2026-12-21 |

Every other figure of the changed blocks meets its limit at every crossing. The three tails that sat under 0.3 V at ss_cold_split now have room: the sampler 0.425 V (was 0.236 V), the converter's NMOS pair 0.371 V (was 0.232 V) and the word clock driver 0.411 V (was 0.273 V), each from its stress deck. The power-up decks give 0.428 V for the sampler and 0.346 V for the converter there.

**demux_1to8 at the high 1.2 V rail.** The rising `ldl2b` couples through the gate of `xgyp1` into `gym`, the middle node of the PMOS stack, before the narrow tie `xgyt` (0.3 um, slowest at ss and -40 C) pulls it down. The same deck gives 1.258 V at the locked ss_cold.

**Sampler stress deck at the hot crossings.** At 125 C with fast npn13G2 the kit's self-heating network reports NaN in its temperature limiting function, and gmin stepping, source stepping and the transient operating point then fail for case 2 (clock at vcc - 0.1 V with 300 mV per side, data at vcc - 0.3 V) at ff_hot_low, ff_slow_passives and sf_hot_low, and for cases 0 and 2 at ff_hot_split. Every node of the failed point is NaN, so the log does not show which device starts it. The sampler's own notes place it in the deck's clock follower (`xqckref`). The cases that ran decided every bit, with tails of 0.59 to 0.80 V and at most 1.15 V of VCE. ff_slow_passives is new in this list, where the deck completed before. The window deck, which stopped at ff_hot_low, ff_hot_split and sf_hot_low before, now completes at every crossing, and the power-up deck, which clocks the samplers from the real interpolator from zero, completes at every crossing with every sampler deciding. So the sampler runs at the hot crossings, and only the stress deck's own level cases lack figures there.

**Demux bench on the older `.save` block.** The word clock driver's new bleed node `xdriver.sink` carries an sg13_lv device, so `demux_check.py` looks for it in the raw file. The deck of commit 9704d94 did not save it, so its first run at ss_fast_passives stopped in the check (`demux.raw lacks the net(s) xdriver.sink`) after ngspice had completed. Commit 6de8aee wrote the block again from the cells, and with it the bench completes at both crossings with every bit right. The driver's fall delay is 271.0 ps at ss_fast_passives and 209.0 ps at sf_hot_low, against 282.8 and 221.9 ps with the old driver.

## Close to a limit

These pass, but the crossings moved them most:

- The word clock driver's first inverter (`xm1pn`) reaches 1.318 V at ss_cold_high in the power-up deck, 3.79 ns into the ramp, 1.5 mV under the 1.32 V rating. Its output (`xmdn`) reaches 1.314 V at ss_cold_split, and the stress deck gives 1.316 V on out at both cold crossings.
- The converter's NMOS pair tail has 0.307 V at ss_fast_passives in the power-up deck and 0.312 V in the stress deck, the least of its crossings. The bcs corner lowers rhigh by more than rppd, so the divider ratio and the taps are lowest there.
- The largest npn13G2 VCE is 1.545 V in the demux_1to4 stress deck at ss_cold_high (2026-12-20) and 1.507 V in the word clock driver's stress deck there, against 1.6 V.
- Some npn13G2 run under 0.4 V of VCE, where the model's stated range ends. A sampler slave pair (collector `sd0_n`) goes down to 0.175 V at ff_slow_passives in the power-up deck, and the word clock driver's input pair to 0.372 V there (it went to 0.167 V before the change). Both keep switching cleanly.
- The limiter's gain falls to 14.7 dB at ss_fast_passives (21 to 23 dB at the cold crossings), and the sampler window grows to 7.3 ps there (2026-12-20 for the limiter).

## Not run

- `termination` has no testbench of its own and is simulated only inside the lane.
- The interpolator was run with its stress deck only, so its phase steps and monotonicity at the crossings are not known. The code sweep (`pi_code_sweep.sp`) and the interpolator bench take 10 minutes or more a corner.
- `demux_1to2` was run inside `demux_1to4_stress_tb.sp` (three `demux_1to2` at the smallest and largest input swings) and not with its own deck.
- The limiter's eye deck, the divider's transient and range decks, the input capacitance decks, the interpolator's power-up deck, the sampler bench (clocked by the interpolator) and the mirror skew fs were not run.
- The demux bench ran only at ss_fast_passives and sf_hot_low.

## Problems met

**Indexing a subcircuit node.** Our first bias deck read `v(xbias.pg)[1]` after a three-point sweep, and ngspice rejects an index on a dotted vector name. The bias block has since got its own testbench (`bench/blocks/bias_tran.sp`), so the runner uses that one and our deck is gone.

**The demux bench is the cost.** At tt the sixteen-block demux bench took 542 CPU s, against 6 minutes for every other deck of a crossing together. Running it at all seven crossings would have doubled the budget, so it runs where the 1.2 V rail is at 1.14 V with slow or skewed MOS, and `demux_1to8_tran.sp` (one block with the word divider, about two minutes) covers the other crossings.

**A stale `.save` block costs a whole run.** The demux bench saves only the nets that its check reads, and the check runs after ngspice. A cell change that adds a net to an sg13_lv device therefore shows up only after 13 CPU minutes a crossing. `python3 -m pytest -q tests/test_demux_check.py` finds it in seconds and should be run before the bench.
