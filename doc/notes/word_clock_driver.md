# word_clock_driver

The word clock driver takes the 1.244 GHz lower-level clock from the second divider and drives the CMOS word clock for the sixteen `demux_1to8` and the `word_divider`. The clock reaches an npn13G2 pair through 300 fF MIM capacitors, and 10 kohm from each base to a bias node hold the bases about 0.95 V under vcc. Two tail units (0.2 mA) draw that drop through 3.3 kohm of rppd from vcc, so the bases follow vcc and the resistor corner as the collectors do, and a 6.2 kohm bleed holds the units' drain under 1.3 V while vbn comes up. The pair has a 1.2 mA tail and lifts the clock to about 0.65 V on each collector, under a 300 ohm common drop and 540 ohm loads. MIM capacitors couple the two collectors onto inverter gates that a replica inverter (one finger of a first inverter, gate tied to drain) holds at their switching threshold through 4 kohm. So the CML common mode never reaches an sg13_lv gate, and neither the pair nor the inverters care where the divider's output sits. A 2u PMOS from each gate to the replica's output, its body on vdd, keeps the gate within about one threshold of the replica while the rails come up, and it stays off for the clock. Two inverter paths run side by side, weak cross-coupled inverters tie them at the second stage, and the p path is tapered up to a 30u/72u driver. The n path's third inverter drives a dummy of the driver's gates (drains and sources on the rails), so both third stages carry the same load. out rises when ck_p goes above ck_n.

Because the clock is coupled through capacitors, the block needs a running clock. With no clock the gates settle at the threshold and the chain sits near mid-rail, drawing about 0.84 mA from vdd (tt operating point). The two couplings have corners of about 50 MHz (input) and 240 MHz (gates), far below the clock.

## Design failures

**Coupling the CML clock straight onto inverters.** The first cut had no HBT stage. 200 mVpp per side gave the first inverter only 0.1 V of overdrive, which made that stage alone 115 ps and the whole delay 380 ps, with a 87 ps rise at tt. The pair ahead of the coupling capacitors gives about 0.3 V of overdrive each way.

**Source starting at one rail.** A `pulse` source starts at its low level, so the coupling capacitors begin with an offset that decays over about 2 ns. The trapezoid and the sine then read duty cycles of 52.4 and 46.7 % from the same circuit. The benches now use a `pwl` trapezoid that starts at its mean, as the sine does.

**Off device over 1.6 V VCE at ff_cold, first cut.** The pair's emitters follow the divider's output down by two base-emitter drops, so they sit 0.4 V lower at -40 C than at 125 C, while the collector loads hang from vcc. With 1 kohm loads under a 500 ohm common drop, the off device reached 1.59 V at ff_cold, too close to the rating. Lowering the top of the loads fixes that but drives the on device into saturation at ss_hot, so the swing and the drop are traded against each other. At 900 ohm and 555 ohm the largest VCE is 1.55 V at ff_cold. With the divider's full 300 mV swing at ss_hot, the on device goes down to 0.21 V VCE with 0.61 V forward on the base-collector junction. It still switches cleanly there (283 ps delay and 48.8 % duty in the transient deck), so we accepted it. Note that the VCE limit holds only for a clock whose high level is within about 0.1 V of one base-emitter drop under vcc, as the divider's is. A clock 0.1 V lower still (the source follower's base 0.3 V under vcc) takes the off device to 1.66 V at ff_cold.

**Off device at 1.56 V VCE at ff_cold.** With 900 and 555 ohm the off device still reached 1.555 V at ff_cold, and 1.562 V once the stress deck carried the lane's IR drop and the lighter stand-in load, too little margin on the 1.6 V rating. The two constraints sit at opposite ends of temperature: the off device's collector must hang at least 0.516 V under vcc at ff_cold, and the on device's at most 1.164 V under vcc at ss_hot, where it already saturates. That fixes the swing at 0.648 V whatever the tail current. We first kept 0.8 mA with 645 and 810 ohm and widened the coupling capacitors from 96 to 150 fF to get back part of the swing at the gates. That gave 1.499 V at ff_cold, but cost 19 ps at ss_cold (318.8 against 300.1 ps with the trapezoid, both into the new load), and a 216 fF coupling capacitor gave nothing back. Raising the tail to 1.2 mA with 450 and 540 ohm keeps the same swing and brings the collectors' time constant down by a third, which recovers the delay (309.2 ps at ss_cold). The largest VCE is now 1.495 V at ff_cold and 1.170 V at ff with 125 C.

**Duty cycle at ss_cold.** A single path of three inverters gave 55.9 % at ss_cold. The first inverter pulls up more slowly than it pulls down at slow-cold, and nothing corrected the error afterwards. An earlier narrow replica (0.25u/0.5u) had hidden this, because its threshold sat 10 mV off the first inverter's and that happened to compensate. Now the replica is one finger of the first inverter, so the two thresholds match exactly, and two paths with cross-coupled inverters at the second stage average the rising and falling delays. The result is 47.5 % at ss_cold.

**Overshoot past the rails.** Miller feedthrough from the fast edges pushes internal nodes and out about 45 mV past the rails at ff_cold. The largest sg13_lv voltage in the stress deck is therefore 1.304 V at ff_cold, which leaves 16 mV to the 1.32 V rating. In the power-up deck at ff_cold the same kick landed on second_n while vdd rang up to 1.281 V after the ramp, which gave 1.319 V (`xm2nn`, 4.1 ns). The lane now carries a damper on its 1.2 V rail (4 ohm and 800 pF), and with it in the power-up deck vdd rises to 1.253 V at most and the largest voltage is 1.301 V, the driver's own overshoot on out (`xmdn`), the same before and after the changes below.

**Gates past the rail at power-up.** The lane's power-up put 1.35 to 1.39 V on the first inverters (`xm1pn`, `xm1nn`) at ss_hot, ff_cold and ff_cold with 125 C (lane and stress benches), counted from both rails at 90 %. The collectors rise with vcc to about 1.8 V before the tail turns on, and the coupling capacitors carry about 90 % of that rise onto the gates. The 20 kohm to the replica pulls the gates back only with a time constant of about 3 ns, so at rails-up they still sat 0.4 to 0.75 V above the threshold and the clock took them to 1.41 V (1.43 V at ff_cold with 125 C) in the power-up deck, which reproduces the lane's finding. Two diode-connected NMOS devices from each gate to the replica (1u/0.13u, one each way) left 1.336 V at ss_hot, because the upper device's source sits on the replica at 0.7 V and its threshold rises with the body effect. A PMOS from the gate to the replica, with its body on vdd, conducts at a lower voltage instead, because its source (the gate) sits above its body. With a 2u PMOS and a 1u NMOS the power-up deck gave 1.290 V at ss_hot and 1.293 V at ff_cold with 125 C, but the ss_cold delay grew by 4.6 ps. With half those widths it gave 1.318 V at ss_hot, too close to the rating. After rails-up the gates never came closer to ground than 0.16 V, so no device is needed the other way. The 2u PMOS alone gives 1.292 V at ss_hot and 1.295 V at ff_cold with 125 C, and 2.9 ps more delay at ss_cold. The dummy on third_p (next entry) won back 1.3 ps of that.

**third_p past the rail at the crossed corners.** At ss with wcs passives, -40 C and 1.26 V (2.625 or 2.375 V on vcc) the stress deck found 1.334 V on third_p, the output of the n path's third inverter. That inverter existed only to load second_n as the p path's third inverter loads second_p, and it drove 2 fF of wire. Its own gate-drain capacitance carried the rising second_n edge onto third_p, 83 mV past the rail, before its NMOS turned on. A dummy of the output driver's gates now loads third_p as the driver loads third_n, so the two paths match. That gives 1.316 V at ss_cold_high (on out) and 1.300 V on third_p itself. A 40 fF MIM capacitor gave 1.315 V on third_p with less vdd current (1.18 against 1.30 mA at ss_cold), but we kept the matched load. It adds 0.2 mA of vdd current at tt.

**Tail under 0.3 V at ss_cold and a saturated input pair at ss_hot.** With the divider's followers driving the bases directly, the emitters sat two base-emitter drops under the divider's upper level. At ss_cold that left the tail at 0.273 V with the lane's IR drop, and at ss_hot the on device went down to 0.239 V of VCE, under the 0.4 V at which the npn13G2 model's stated range ends. A follower ahead of the pair would cost a third drop, about 0.9 V at ss_cold, so the pair now takes its clock through capacitors and sets its own base level. A divider on vcc (0.58 of the rail) gave 0.420 V of tail but only 0.269 V of VCE at ss_hot, because the collectors drop 1.41 V there (wcs loads) while the bases do not move with the resistor corner. Meeting both with that divider took a smaller swing (430 ohm loads under 400 ohm, 0.575 of the rail): 0.401 V of tail, 0.455 V of VCE and 1.546 V at most at ff_cold, but 43 ps more delay and a duty cycle of 44.2% (full range) at ss_cold. Bases one IR drop under vcc, made by tail units in rppd, follow the collectors over the rail and the resistor corner. They kept the 0.65 V swing with 0.411 V of tail at ss_cold, 0.464 V of VCE at ss_hot and 1.52 V at most, and made the driver faster, but at power-up the first inverters' gates reached 1.37 to 1.39 V and the unit's drain 1.41 V at ss_hot, where vbn is still low at rails-up. A 6.2 kohm bleed under the units holds their drain down without vbn, and it makes the bases follow vcc at 0.74 in place of 1.0. The collectors now sit 0.18 V higher (300 ohm common drop) and carry more of the power-up rise onto the gates, so the gate bias resistors went from 20 to 4 kohm, which brings the gates back to the threshold within about 0.7 ns. The 4 kohm corner at 240 MHz takes about a third of each gate's level over a flat half period, which leaves 0.2 V of overdrive. The figures are in the table below. The cost is 0.3 mA from vcc.

## Measured figures

Every figure comes from the schematic. `tran` is `bench/blocks/word_clock_driver_tran.sp`, which drives a 1.244 GHz trapezoid with 80 ps edges and 200 mVpp per side through 50 ohm into the lane's word clock load, then a sine of the same swing, then a trapezoid of 300 mVpp per side at the divider's own levels (the full range). The load is `word_clock_load` from `bench/loads.sp`: the seventeen real clock pin stages (31 um of gate), the stages they drive, and 150 fF for 750 um of spine, which take 0.23 pF of charge over a full swing at tt. `stress` is `bench/blocks/word_clock_driver_stress.sp`, which takes the worse of the first and the last of those clocks. Its rails come through the package path (0.5 ohm, 1 nH, with the lane's 150 pF and 60 pF of decoupling and its 1.2 V damper), and DC sinks on the die side of the package resistors carry the rest of the lane's current (130, 150 and 168 mA on vcc at 2.375, 2.5 and 2.625 V, 17 mA on vdd), so the die rails sit as low as in the lane.

`powerup` is `bench/blocks/word_clock_driver_powerup.sp`. It starts from zero (`tran uic`) with both rails rising as a raised cosine over 4 ns through the package path and the lane's decoupling and 1.2 V damper, as in the lane, and the rest of the lane's current drawn by resistors. vbn comes from the real `bias` with the lane's other tail units and 110 pF on the line, and the clock comes from the lane's two real dividers, clocked at 4.977 GHz from a source whose common mode rides 0.2 V under vcc. It prints the largest |VGS|, |VGD| or |VDS| of every sg13_lv device from the moment both rails reach 90 % of their pad voltage, and again from the lane's first data bit (6.43 ns).

| figure | tt | ss_hot | ss_cold | ff_cold | deck |
|---|---|---|---|---|---|
| delay, ck rising to out at vdd/2 (ps) | 197.9 | 274.0 | 287.4 | 143.7 | tran |
| delay with a sine clock (ps) | 220.6 | 306.1 | 322.6 | 157.2 | tran |
| delay with the divider's full range (ps) | 191.1 | 263.9 | 278.7 | 138.4 | tran |
| rise 10 to 90 % at the load (ps) | 40.9 | 58.8 | 50.5 | 29.5 | tran |
| fall 90 to 10 % at the load (ps) | 38.8 | 57.2 | 49.6 | 28.2 | tran |
| duty cycle (%) | 49.6 | 49.4 | 48.1 | 49.7 | tran |
| duty cycle with a sine clock (%) | 50.0 | 49.7 | 48.3 | 50.2 | tran |
| duty cycle with the divider's full range (%) | 49.2 | 48.8 | 47.1 | 49.6 | tran |
| vcc current (mA) | 1.57 | 1.49 | 1.48 | 1.66 | tran |
| vdd current (mA) | 1.40 | 1.31 | 1.30 | 1.52 | tran |
| input capacitance per side (fF) | 17.0 | 19.4 | 18.2 | 15.0 | tran |
| die-side vcc (V) | 2.424 | 2.309 | 2.309 | 2.540 | stress |
| smallest tail voltage, pair or bias units (V), `tail_min_v` | 0.499 | 0.393 | 0.410 | 0.596 | stress |
| its margin to 0.3 V (V), `tail_margin_v` | 0.199 | 0.093 | 0.110 | 0.296 | stress |
| largest HBT VCE (V) | 1.415 | 1.323 | 1.455 | 1.492 | stress |
| smallest HBT VCE (V) | 0.536 | 0.448 | 0.540 | 0.622 | stress |
| largest sg13_lv VGS, VGD or VDS (V) | 1.246 | 1.185 | 1.199 | 1.304 | stress |
| both rails at 90 % (ns) | 3.54 | 3.51 | 3.51 | 3.59 | powerup |
| highest vdd after that (V) | 1.193 | 1.132 | 1.132 | 1.253 | powerup |
| largest sg13_lv voltage from rails-up (V) | 1.240 | 1.173 | 1.206 | 1.301 | powerup |
| device with that voltage | xmdn | xmdn | xm1pn | xmdn | powerup |
| largest sg13_lv voltage from the first data bit (V) | 1.240 | 1.173 | 1.196 | 1.301 | powerup |
| largest input-pair VCE from rails-up (V) | 1.358 | 1.268 | 1.425 | 1.430 | powerup |
| first word_clk crossing after rails-up (ns) | 4.02 | 5.47 | 5.60 | 3.84 | powerup |

Before the input coupling the stress deck (with the damper) gave a smallest tail voltage of 0.498, 0.526, 0.273 and 0.530 V and a smallest HBT VCE of 0.360, 0.239, 0.450 and 0.505 V (tt, ss_hot, ss_cold, ff_cold), the largest VCE was 1.493 V at ff_cold, and the power-up deck with the damper gave 1.261, 1.271, 1.233 and 1.301 V. The delay was 211.8, 285.0, 310.8 and 157.9 ps and the duty cycle with the full range 48.9, 48.7, 46.0 and 49.5 %. At ss_hot and ss_cold the smallest tail voltage is now the bias units' drain, and the pair's own tail has 0.536 and 0.446 V.

Without the gate clamps and with 20 kohm gate resistors the power-up deck (without the damper) gave 1.377, 1.416, 1.306, 1.401 and 1.434 V at tt, ss_hot, ss_cold, ff_cold and ff_cold's models at 125 C, every one on the first inverters. The word clock then started at 9.19 ns at ss_cold, where the gates need longest to come back to the threshold. With the clamps and 4 kohm it starts at 5.60 ns there.

The delay spread over tt, ss_hot, ss_cold and ff_cold is 144 ps with the trapezoid (144 to 287 ps) and 165 ps with the sine. The edges are faster than the first cut's into the old, heavier load (50 against 79 ps), because the load now holds the real 31 um of clock pins in place of 180 um.

At the crossed corners the stress deck gives 0.410 V of tail at ss_cold_split and 1.507 V of VCE at ss_cold_high. At ff_slow_passives (fast npn13G2, wcs resistors, 125 C) the on device still goes down to 0.372 V of VCE, where it went to 0.167 V before, because the wcs loads widen the swing while the drops shrink. At ss_cold_high and ss_cold_split the largest sg13_lv voltage is 1.316 V on out, as before.
