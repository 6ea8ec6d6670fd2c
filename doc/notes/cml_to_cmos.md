# cml_to_cmos

The converter takes one upper-level CML data line at 1.244 Gb/s and drives one `demux_1to8` data input on the 1.2 V rail. An npn13G2 pair at 2.5 V comes first. Its collectors sit at vcc and 0.32 V below it whatever the input common mode is, and its 0.2 mA tail is a tail unit pair under a 3.7 kohm kit resistor, so the unit never sees the 1.9 V that the emitter node reaches at ff_hot. Emitter followers (0.25 mA each) feed dividers of 2.2 kohm of rppd over 4.5 kohm of rhigh, and a 61 fF MIM across each top resistor makes the divider as fast as the follower. rhigh rises by 16% at -40 C and falls by 2% at 125 C against rppd, so the divider keeps 0.73 of the follower level at ss_cold, 0.67 at tt and 0.64 at ss_hot. The taps then swing about 0.21 V per side with the high side between 1.01 V (ss_hot) and 1.11 V (ff_cold) on the lane's die-side rail, which an NMOS pair (16u/0.2u) on a vbn tail (0.2 mA) can take. The pair has PMOS diode loads (8u). One side is mirrored straight onto the single-ended node, and the other comes down through an NMOS mirror, so the node swings rail to rail. Two inverters follow. out is high when in_p is above in_n.

No sg13_lv device sees the follower or emitter levels. The largest sg13_lv voltages are on the output inverter, where out overshoots the rails by about 35 mV at ff_cold.

The NMOS pair sits in a stack of three on the 1.2 V rail: a PMOS diode load, the pair and the tail unit. At ss_cold the load needs about 0.7 V at 0.2 mA, so the pair's source cannot rise much above 0.4 V however high the taps go. The taps must put it above 0.3 V there, while at tt and ss_hot they must stay low enough that the off side of the pair turns off, because a pair whose on side runs in triode pins its source to the load and switches only part of its current. That window is about 0.1 V wide at ss_cold, and the taps' level follows vcc and the followers' drop.

## Design failures

**Dividing the input followers straight into a PMOS pair.** The first cut had followers on the inputs, a 0.3 divider and a PMOS pair on a mirrored PMOS tail. The follower level spans 1.19 to 1.78 V over the input common mode, the rail and temperature, so the ratio had to stay near 0.3, and the pair saw only 60 mV of differential signal each way. That moved a third of its current, the PMOS tail had 0.12 V left at ss_cold, and the delay was 400 to 480 ps at tt. No divider ratio fits an NMOS pair over that span either. The HBT pair ahead of the followers fixes both, because it gives gain and sets the follower input to vcc and vcc - 0.32 V regardless of the input common mode.

**Slow single-ended stage.** With the small input, neither wider pairs nor cross-coupled NMOS loads helped, because the current step into the single-ended node was only about 50 uA. With the HBT pair the NMOS pair switches fully, and a 0.2 mA tail brought the tt delay from 330 to 255 ps. The output branch draws current only on the side that is on, so the doubled tail costs about 0.1 mA on average.

**NMOS pair tail squeezed at ss_cold.** With 4 um PMOS diode loads, the loads needed 0.84 V at ss_cold and pulled the on side of the pair down to 0.3 V, so the pair ran in triode and its tail had 0.18 V. 6 um loads and a 16 um pair leave 0.26 V at the tail, where the two units still carry about 92 % of their current. More would need a tap above 1.25 V at ff_hot, which we did not want so close to the rating.

**NMOS pair tail under 0.3 V at ss_cold.** With rppd dividers the taps followed the die-side vcc and two cold base-emitter drops down, and the 0.13u pair needed 0.68 V of gate at 0.2 mA, so the tail sat at 0.225 V in the stress deck with the lane's IR drop (0.232 V at the ss_cold_split crossing). The two tail units then carried about 88% of their current. A higher ratio raised the taps at every corner, and above about 0.74 the pair ran in triode at ss_hot and tt, where its off side no longer turned off. The tail reached 0.308 V at a ratio of 0.76, with 17 ps more delay at tt and 53 ps more at ss_hot. Dividers ending on a diode instead of ground cancel the followers' drop but must then keep less of the swing to hold the level, and at 0.48 and 0.35 of the swing the tail reached 0.357 and 0.335 V with 54 and 34 ps more delay at tt. A tail unit sinking current from each tap through a resistor set the level while keeping three quarters of the swing, and still cost 40 ps at tt with the tail at 0.312 V. Pairs of 0.2u length need about 60 mV less gate than 0.13u at ss_cold, but wide ones load the divider: 24u and 32u gave 0.292 and 0.303 V with 15 and 24 ps more delay at tt. The fix combines three smaller steps: rhigh in the lower leg of each divider, whose temperature coefficient (-2300 ppm/K against +170 ppm/K for rppd) raises the ratio at ss_cold and lowers it at ss_hot; a 16u/0.2u pair; and 8u PMOS loads with 8u mirrors, which need less source-gate voltage. The tail now sits at 0.336 V at ss_cold, and the delay grew by 13 ps at tt, 24 ps at ss_cold and 13 ps at ss_hot. The rhigh corner files move rhigh by 25% where rppd moves by 10%, so the ratio also follows the resistor corner. At the ss_fast_passives crossing (ss, bcs resistors, 125 C) the tail has 0.312 V, where the rppd dividers left 0.355 V.

**Divider RC.** The 16 um pair's gate on a 1.5 kohm divider cost 35 ps. A 38 fF MIM across the top resistor (about twice the bottom capacitance) removed it.

**Saturating input pair.** An upper-level line has its high level at vcc, so the on device sees VCE = VBE - swing. With a 0.42 V swing this fell to 0.30 V at ss_hot. A 0.32 V swing raises it to 0.35 V at ss_hot and 0.37 V at ff_hot with an 800 mVppd input, and to 0.37 and 0.39 V with 400 mVppd at a common mode 0.1 V below vcc. It is still below the 0.4 V where the HBT model's stated range ends, at hot corners only. The converter still switches cleanly there.

**Duty cycle from the extra mirror.** The falling edge passes one more mirror than the rising edge, and it came out 30 to 50 ps late at ss_cold. A pull-down mirror ratio of 1.12 balances tt, ss_hot and ff_cold within 15 ps. The mismatch still moves with the corner, to +29 ps at ss_cold and -23 ps at ff_hot.

## Measured figures

Every figure comes from the schematic. `tran` is `bench/blocks/cml_to_cmos_tran.sp`, which drives 16 bits of 1010 and then one PRBS7 period from an upper-level source (common mode 0.2 V below vcc, 50 ohm per side, 100 ps edges, 10 fF of wire per side) into the block. The block in turn drives the lane's load, `demux_input_load` from `bench/loads.sp` (the real `demux_1to8` line input stage with the first flop's data gates, on a rail of its own so that the block's current is its own) and 20 fF of wire. Delays run from the crossing at the block's pins to out crossing vdd/2. Rise, fall and duty cycle come from the 1010 part, and dcd is the falling delay less the rising delay. `stress` is `bench/blocks/cml_to_cmos_stress.sp`, which runs 30 ns of the same pattern at 400 mVppd with the common mode 0.1 and 0.3 V below vcc, and at 800 mVppd with it 0.2 V below. There both rails come through the package path (0.5 ohm, 1 nH, with the lane's decoupling), DC sinks on the die side of the package resistors carry the rest of the lane's current (130, 150 and 168 mA on vcc at 2.375, 2.5 and 2.625 V, 17 mA on vdd), the source's common mode hangs from the die-side vcc, and the load sits on the block's own vdd.

| figure | tt | ss_hot | ff_cold | ss_cold | deck |
|---|---|---|---|---|---|
| delay, 1010 rising / falling, 400 mVppd (ps) | 249.3 / 258.5 | 299.7 / 317.5 | 213.0 / 216.1 | 289.3 / 321.1 | tran |
| delay over PRBS7, mean (min to max), 400 mVppd (ps) | 254.0 (249.4 to 258.7) | 308.7 (299.7 to 317.6) | 214.7 (213.1 to 216.4) | 305.5 (289.4 to 321.8) | tran |
| delay over PRBS7, mean, 200 mVppd (ps) | 259.2 | 320.4 | 217.2 | 308.1 | tran |
| rise / fall, 20 to 80 % (ps) | 39.6 / 37.9 | 58.2 / 57.2 | 28.0 / 27.1 | 50.6 / 49.8 | tran |
| dcd, 400 / 200 mVppd (ps) | 9.2 / 8.8 | 17.9 / 18.2 | 3.1 / 3.0 | 31.8 / 32.8 | tran |
| duty cycle, 400 mVppd (%) | 50.6 | 51.1 | 50.2 | 52.0 | tran |
| vcc current (mA) | 0.67 | 0.63 | 0.77 | 0.50 | tran |
| vdd current (mA) | 0.36 | 0.35 | 0.37 | 0.31 | tran |
| input capacitance per side, balanced, 622 MHz (fF) | 15.3 | 15.1 | 15.4 | 18.9 | tran |
| largest sg13_lv VGS, VGD or VDS (V) | 1.230 | 1.167 | 1.288 | 1.185 | stress |
| largest / smallest HBT VCE (V) | 1.18 / 0.45 | 1.10 / 0.35 | 1.21 / 0.52 | 1.23 / 0.50 | stress |
| smallest NMOS pair tail voltage (V), `tail_min_v` | 0.453 | 0.378 | 0.518 | 0.336 | stress |
| its margin to 0.3 V (V), `tail_margin_v` | 0.153 | 0.078 | 0.218 | 0.036 | stress |
| smallest HBT pair tail unit voltage (V) | 0.60 | 0.51 | 0.71 | 0.41 | stress |
| largest sg13_lv voltage from rails-up (V) | 1.225 | 1.162 | 1.282 | 1.180 | powerup |
| largest HBT VCE from rails-up (V) | 1.19 | 1.06 | 1.35 | 1.26 | powerup |
| smallest NMOS pair tail voltage from the first data bit (V) | 0.433 | 0.378 | 0.487 | 0.322 | powerup |

Before the tail fix the same decks gave a mean PRBS7 delay of 240.8, 295.6, 207.4 and 281.3 ps at 400 mVppd (tt, ss_hot, ff_cold, ss_cold), smallest NMOS pair tail voltages of 0.393, 0.349, 0.457 and 0.225 V, and 0.207 V at ss_cold in the power-up deck. The delay spread over the four corners is 94 ps at 400 mVppd (214.7 to 308.7 ps) and 103 ps at 200 mVppd. Moving the input common mode between 0.1 and 0.3 V below vcc changed the mean delay by less than 2 ps at every corner before the fix (tran deck with `cmoff` edited), which has not been rerun. The ff_hot column of the earlier design (ff_cold's models and rails at 125 C) has not been rerun either.

`powerup` is `bench/blocks/cml_to_cmos_powerup.sp`. It starts from zero (`tran uic`) with both rails rising as a raised cosine over 4 ns through the package path and the lane's decoupling and 1.2 V damper, the real `bias` with the lane's other tail units on vbn, and the rest of the lane's current drawn by resistors. The line is 1010 at 1.244 Gb/s on a common mode that rides 0.2 V under the die-side vcc. Ratings are read from the moment both rails reach 90% of their pad voltage, and the deck checks that out crosses vdd/2 as often as the line crosses zero after the lane's first data bit (6.43 ns), give or take one (`out_follows`, 1 at every corner).

The converter's mean delay now exceeds 300 ps at ss_hot and ss_cold. The lane's bound on the frame timing takes 3 UI (301 ps) for the converter at the slowest corner, so that allowance needs about 20 ps more (320 ps at 200 mVppd at ss_hot, where it was 308 ps before).
