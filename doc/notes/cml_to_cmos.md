# cml_to_cmos

The converter takes one upper-level CML data line at 1.244 Gb/s and drives one `demux_1to8` data input on the 1.2 V rail. An npn13G2 pair at 2.5 V comes first. Its collectors sit at vcc and 0.32 V below it whatever the input common mode is, and its 0.2 mA tail is a tail unit pair under a 3.7 kohm kit resistor, so the unit never sees the 1.9 V that the emitter node reaches at ff_hot. Emitter followers (0.25 mA each) feed 2.2/4.3 kohm dividers that keep 0.66 of the follower level, and a 38 fF MIM across each top resistor makes the divider as fast as the follower. The taps then swing 0.21 V per side with the high side between 0.99 V (ss_cold) and 1.25 V (ff_hot), which an NMOS pair on a vbn tail (0.2 mA) can take. The pair has PMOS diode loads. One side is mirrored straight onto the single-ended node, and the other comes down through an NMOS mirror, so the node swings rail to rail. Two inverters follow. out is high when in_p is above in_n.

No sg13_lv device sees the follower or emitter levels. The largest sg13_lv voltages are on the output inverter, where out overshoots the rails by about 35 mV at ff_cold.

## Design failures

**Dividing the input followers straight into a PMOS pair.** The first cut had followers on the inputs, a 0.3 divider and a PMOS pair on a mirrored PMOS tail. The follower level spans 1.19 to 1.78 V over the input common mode, the rail and temperature, so the ratio had to stay near 0.3, and the pair saw only 60 mV of differential signal each way. That moved a third of its current, the PMOS tail had 0.12 V left at ss_cold, and the delay was 400 to 480 ps at tt. No divider ratio fits an NMOS pair over that span either. The HBT pair ahead of the followers fixes both, because it gives gain and sets the follower input to vcc and vcc - 0.32 V regardless of the input common mode.

**Slow single-ended stage.** With the small input, neither wider pairs nor cross-coupled NMOS loads helped, because the current step into the single-ended node was only about 50 uA. With the HBT pair the NMOS pair switches fully, and a 0.2 mA tail brought the tt delay from 330 to 255 ps. The output branch draws current only on the side that is on, so the doubled tail costs about 0.1 mA on average.

**NMOS pair tail squeezed at ss_cold.** With 4 um PMOS diode loads, the loads needed 0.84 V at ss_cold and pulled the on side of the pair down to 0.3 V, so the pair ran in triode and its tail had 0.18 V. 6 um loads and a 16 um pair leave 0.26 V at the tail, where the two units still carry about 92 % of their current. More would need a tap above 1.25 V at ff_hot, which we did not want so close to the rating.

**Divider RC.** The 16 um pair's gate on a 1.5 kohm divider cost 35 ps. A 38 fF MIM across the top resistor (about twice the bottom capacitance) removed it.

**Saturating input pair.** An upper-level line has its high level at vcc, so the on device sees VCE = VBE - swing. With a 0.42 V swing this fell to 0.30 V at ss_hot. A 0.32 V swing raises it to 0.35 V at ss_hot and 0.37 V at ff_hot with an 800 mVppd input, and to 0.37 and 0.39 V with 400 mVppd at a common mode 0.1 V below vcc. It is still below the 0.4 V where the HBT model's stated range ends, at hot corners only. The converter still switches cleanly there.

**Duty cycle from the extra mirror.** The falling edge passes one more mirror than the rising edge, and it came out 30 to 50 ps late at ss_cold. A pull-down mirror ratio of 1.12 balances tt, ss_hot and ff_cold within 15 ps. The mismatch still moves with the corner, to +29 ps at ss_cold and -23 ps at ff_hot.

## Measured figures

Every figure comes from the schematic. `tran` is `bench/blocks/cml_to_cmos_tran.sp`, which drives 16 bits of 1010 and then one PRBS7 period from an upper-level source (common mode 0.2 V below vcc, 50 ohm per side, 100 ps edges, 10 fF of wire per side) into the block. The block in turn drives the lane's load, `demux_input_load` from `bench/loads.sp` (the real `demux_1to8` line input stage with the first flop's data gates, on a rail of its own so that the block's current is its own) and 20 fF of wire. Delays run from the crossing at the block's pins to out crossing vdd/2. Rise, fall and duty cycle come from the 1010 part, and dcd is the falling delay less the rising delay. `stress` is `bench/blocks/cml_to_cmos_stress.sp`, which runs 30 ns of the same pattern at 400 mVppd with the common mode 0.1 and 0.3 V below vcc, and at 800 mVppd with it 0.2 V below. There both rails come through the package path (0.5 ohm, 1 nH, with the lane's decoupling), DC sinks on the die side of the package resistors carry the rest of the lane's current (130, 150 and 168 mA on vcc at 2.375, 2.5 and 2.625 V, 17 mA on vdd), the source's common mode hangs from the die-side vcc, and the load sits on the block's own vdd.

| figure | tt | ss_hot | ff_cold | ss_cold | ff_hot | deck |
|---|---|---|---|---|---|---|
| delay, 1010 rising / falling, 400 mVppd (ps) | 237.6 / 245.8 | 289.6 / 304.0 | 207.3 / 208.7 | 267.2 / 296.7 | 237.9 / 214.7 | tran |
| delay over PRBS7, mean (min to max), 400 mVppd (ps) | 241.8 (237.7 to 245.9) | 296.8 (289.6 to 304.1) | 208.1 (207.4 to 208.8) | 282.4 (267.2 to 297.9) | 226.3 (214.6 to 238.1) | tran |
| delay over PRBS7, mean, 200 mVppd (ps) | 247.0 | 309.0 | 211.2 | 284.1 | 237.6 | tran |
| rise / fall, 20 to 80 % (ps) | 40.6 / 38.5 | 60.1 / 58.6 | 28.7 / 27.8 | 51.9 / 50.6 | 36.1 / 35.0 | tran |
| dcd, 400 / 200 mVppd (ps) | 8.2 / 7.5 | 14.4 / 14.1 | 1.3 / 0.9 | 29.6 / 29.9 | -23.1 / -29.7 | tran |
| duty cycle, 400 mVppd (%) | 50.5 | 50.9 | 50.1 | 51.8 | 48.6 | tran |
| vcc current (mA) | 0.68 | 0.61 | 0.77 | 0.58 | 0.81 | tran |
| vdd current (mA) | 0.34 | 0.35 | 0.36 | 0.29 | 0.42 | tran |
| input capacitance per side, balanced, 622 MHz (fF) | 15.3 | 15.1 | 15.4 | 18.9 | 11.7 | tran |
| largest sg13_lv VGS, VGD or VDS (V) | 1.231 | 1.168 | 1.288 | 1.187 | 1.276 | stress |
| largest / smallest HBT VCE (V) | 1.17 / 0.45 | 1.10 / 0.35 | 1.21 / 0.52 | 1.25 / 0.50 | 1.06 / 0.37 | stress |
| smallest NMOS pair tail voltage (V) | 0.39 | 0.35 | 0.46 | 0.22 | 0.60 | stress |
| smallest HBT pair tail unit voltage (V) | 0.60 | 0.51 | 0.71 | 0.41 | 0.85 | stress |

The delay spread over tt, ss_hot and ff_cold is 89 ps at 400 mVppd (208.1 to 296.8 ps) and 98 ps at 200 mVppd. Over all five corners it is 89 and 98 ps as well, because ss_cold and ff_hot fall inside that range. Moving the input common mode between 0.1 and 0.3 V below vcc changes the mean delay by less than 2 ps at every corner (tran deck with `cmoff` edited). The HBT tail unit sees at most 1.14 V at ff_hot.

The NMOS pair's tail at ss_cold falls from 0.26 V to 0.224 V once the stress deck carries the lane's IR drop, because the taps follow the die-side vcc down through the followers and dividers. That is under the 0.3 V the tail unit is specified for (the two units carry about 88 % of their current there), and it is not fixed. The converter still switches cleanly in the stress deck at ss_cold. The transient deck runs from ideal rails.
