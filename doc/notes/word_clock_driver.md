# word_clock_driver

The word clock driver takes the 1.244 GHz lower-level clock from the second divider and drives the CMOS word clock for the sixteen `demux_1to8` and the `word_divider`. An npn13G2 pair with a 1.2 mA tail lifts the clock to about 0.65 V on each collector, under a 450 ohm common drop and 540 ohm loads. MIM capacitors couple the two collectors onto inverter gates that a replica inverter (one finger of a first inverter, gate tied to drain) holds at their switching threshold through 20 kohm. So the CML common mode never reaches an sg13_lv gate, and the block does not care where the divider's output sits. A 2u PMOS from each gate to the replica's output, its body on vdd, keeps the gate within about one threshold of the replica while the rails come up, and it stays off for the clock. Two inverter paths run side by side, weak cross-coupled inverters tie them at the second stage, and the p path is tapered up to a 30u/72u driver. The n path's third inverter drives a dummy of the driver's gates (drains and sources on the rails), so both third stages carry the same load. out rises when ck_p goes above ck_n.

Because the clock is coupled through capacitors, the block needs a running clock. With no clock the gates settle at the threshold and the chain sits near mid-rail, drawing about 0.84 mA from vdd (tt operating point).

## Design failures

**Coupling the CML clock straight onto inverters.** The first cut had no HBT stage. 200 mVpp per side gave the first inverter only 0.1 V of overdrive, which made that stage alone 115 ps and the whole delay 380 ps, with a 87 ps rise at tt. The pair ahead of the coupling capacitors gives about 0.3 V of overdrive each way.

**Source starting at one rail.** A `pulse` source starts at its low level, so the coupling capacitors begin with an offset that decays over about 2 ns. The trapezoid and the sine then read duty cycles of 52.4 and 46.7 % from the same circuit. The benches now use a `pwl` trapezoid that starts at its mean, as the sine does.

**Off device over 1.6 V VCE at ff_cold, first cut.** The pair's emitters follow the divider's output down by two base-emitter drops, so they sit 0.4 V lower at -40 C than at 125 C, while the collector loads hang from vcc. With 1 kohm loads under a 500 ohm common drop, the off device reached 1.59 V at ff_cold, too close to the rating. Lowering the top of the loads fixes that but drives the on device into saturation at ss_hot, so the swing and the drop are traded against each other. At 900 ohm and 555 ohm the largest VCE is 1.55 V at ff_cold. With the divider's full 300 mV swing at ss_hot, the on device goes down to 0.21 V VCE with 0.61 V forward on the base-collector junction. It still switches cleanly there (283 ps delay and 48.8 % duty in the transient deck), so we accepted it. Note that the VCE limit holds only for a clock whose high level is within about 0.1 V of one base-emitter drop under vcc, as the divider's is. A clock 0.1 V lower still (the source follower's base 0.3 V under vcc) takes the off device to 1.66 V at ff_cold.

**Off device at 1.56 V VCE at ff_cold.** With 900 and 555 ohm the off device still reached 1.555 V at ff_cold, and 1.562 V once the stress deck carried the lane's IR drop and the lighter stand-in load, too little margin on the 1.6 V rating. The two constraints sit at opposite ends of temperature: the off device's collector must hang at least 0.516 V under vcc at ff_cold, and the on device's at most 1.164 V under vcc at ss_hot, where it already saturates. That fixes the swing at 0.648 V whatever the tail current. We first kept 0.8 mA with 645 and 810 ohm and widened the coupling capacitors from 96 to 150 fF to get back part of the swing at the gates. That gave 1.499 V at ff_cold, but cost 19 ps at ss_cold (318.8 against 300.1 ps with the trapezoid, both into the new load), and a 216 fF coupling capacitor gave nothing back. Raising the tail to 1.2 mA with 450 and 540 ohm keeps the same swing and brings the collectors' time constant down by a third, which recovers the delay (309.2 ps at ss_cold). The largest VCE is now 1.495 V at ff_cold and 1.170 V at ff with 125 C.

**Duty cycle at ss_cold.** A single path of three inverters gave 55.9 % at ss_cold. The first inverter pulls up more slowly than it pulls down at slow-cold, and nothing corrected the error afterwards. An earlier narrow replica (0.25u/0.5u) had hidden this, because its threshold sat 10 mV off the first inverter's and that happened to compensate. Now the replica is one finger of the first inverter, so the two thresholds match exactly, and two paths with cross-coupled inverters at the second stage average the rising and falling delays. The result is 47.5 % at ss_cold.

**Overshoot past the rails.** Miller feedthrough from the fast edges pushes internal nodes and out about 45 mV past the rails at ff_cold. The largest sg13_lv voltage in the stress deck is therefore 1.306 V at ff_cold, which leaves 14 mV to the 1.32 V rating. In the power-up deck at ff_cold the same kick lands on second_n while vdd rings up to 1.281 V after the ramp, which gives 1.319 V (`xm2nn`, 4.1 ns). This is not fixed.

**Gates past the rail at power-up.** The lane's power-up put 1.35 to 1.39 V on the first inverters (`xm1pn`, `xm1nn`) at ss_hot, ff_cold and ff_cold with 125 C (lane and stress benches), counted from both rails at 90 %. The collectors rise with vcc to about 1.8 V before the tail turns on, and the coupling capacitors carry about 90 % of that rise onto the gates. The 20 kohm to the replica pulls the gates back only with a time constant of about 3 ns, so at rails-up they still sat 0.4 to 0.75 V above the threshold and the clock took them to 1.41 V (1.43 V at ff_cold with 125 C) in the power-up deck, which reproduces the lane's finding. Two diode-connected NMOS devices from each gate to the replica (1u/0.13u, one each way) left 1.336 V at ss_hot, because the upper device's source sits on the replica at 0.7 V and its threshold rises with the body effect. A PMOS from the gate to the replica, with its body on vdd, conducts at a lower voltage instead, because its source (the gate) sits above its body. With a 2u PMOS and a 1u NMOS the power-up deck gave 1.290 V at ss_hot and 1.293 V at ff_cold with 125 C, but the ss_cold delay grew by 4.6 ps. With half those widths it gave 1.318 V at ss_hot, too close to the rating. After rails-up the gates never came closer to ground than 0.16 V, so no device is needed the other way. The 2u PMOS alone gives 1.292 V at ss_hot and 1.295 V at ff_cold with 125 C, and 2.9 ps more delay at ss_cold. The dummy on third_p (next entry) won back 1.3 ps of that.

**third_p past the rail at the crossed corners.** At ss with wcs passives, -40 C and 1.26 V (2.625 or 2.375 V on vcc) the stress deck found 1.334 V on third_p, the output of the n path's third inverter. That inverter existed only to load second_n as the p path's third inverter loads second_p, and it drove 2 fF of wire. Its own gate-drain capacitance carried the rising second_n edge onto third_p, 83 mV past the rail, before its NMOS turned on. A dummy of the output driver's gates now loads third_p as the driver loads third_n, so the two paths match. That gives 1.316 V at ss_cold_high (on out) and 1.300 V on third_p itself. A 40 fF MIM capacitor gave 1.315 V on third_p with less vdd current (1.18 against 1.30 mA at ss_cold), but we kept the matched load. It adds 0.2 mA of vdd current at tt.

## Measured figures

Every figure comes from the schematic. `tran` is `bench/blocks/word_clock_driver_tran.sp`, which drives a 1.244 GHz trapezoid with 80 ps edges and 200 mVpp per side through 50 ohm into the lane's word clock load, then a sine of the same swing, then a trapezoid of 300 mVpp per side at the divider's own levels (the full range). The load is `word_clock_load` from `bench/loads.sp`: the seventeen real clock pin stages (31 um of gate), the stages they drive, and 150 fF for 750 um of spine, which take 0.23 pF of charge over a full swing at tt. `stress` is `bench/blocks/word_clock_driver_stress.sp`, which takes the worse of the first and the last of those clocks. Its rails come through the package path (0.5 ohm, 1 nH, with the lane's 150 pF and 60 pF of decoupling), and DC sinks on the die side of the package resistors carry the rest of the lane's current (130, 150 and 168 mA on vcc at 2.375, 2.5 and 2.625 V, 17 mA on vdd), so the die rails sit as low as in the lane.

`powerup` is `bench/blocks/word_clock_driver_powerup.sp`. It starts from zero (`tran uic`) with both rails rising as a raised cosine over 4 ns through the package path, as in the lane, and the rest of the lane's current drawn by resistors. vbn comes from the real `bias` with the lane's other tail units and 110 pF on the line, and the clock comes from the lane's two real dividers, clocked at 4.977 GHz from a source whose common mode rides 0.2 V under vcc. It prints the largest |VGS|, |VGD| or |VDS| of every sg13_lv device from the moment both rails reach 90 % of their pad voltage, and again from the lane's first data bit (6.43 ns). The ff_hot column is ff_cold's models, passives and rails at 125 C.

| figure | tt | ss_hot | ss_cold | ff_cold | ff_hot | deck |
|---|---|---|---|---|---|---|
| delay, ck rising to out at vdd/2 (ps) | 211.8 | 285.0 | 310.8 | 157.9 | 162.6 | tran |
| delay with a sine clock (ps) | 236.9 | 318.0 | 342.6 | 175.7 | 184.6 | tran |
| delay with the divider's full range (ps) | 204.1 | 275.0 | 300.2 | 151.3 | 156.3 | tran |
| rise 10 to 90 % at the load (ps) | 41.0 | 58.8 | 50.5 | 29.5 | 35.3 | tran |
| fall 90 to 10 % at the load (ps) | 38.9 | 57.2 | 49.6 | 28.2 | 35.0 | tran |
| duty cycle (%) | 49.3 | 48.9 | 46.9 | 49.6 | 49.6 | tran |
| duty cycle with a sine clock (%) | 49.7 | 49.1 | 46.9 | 50.2 | 49.9 | tran |
| duty cycle with the divider's full range (%) | 48.9 | 48.7 | 46.0 | 49.5 | 49.6 | tran |
| vcc current (mA) | 1.25 | 1.23 | 1.15 | 1.29 | 1.32 | tran |
| vdd current (mA) | 1.40 | 1.31 | 1.30 | 1.52 | 1.61 | tran |
| input capacitance per side (fF) | 14.2 | 17.8 | 15.1 | 12.0 | 13.4 | tran |
| die-side vcc (V) | 2.424 | 2.309 | 2.309 | 2.540 | 2.540 | stress |
| smallest tail voltage (V) | 0.498 | 0.526 | 0.273 | 0.530 | 0.791 | stress |
| largest HBT VCE (V) | 1.352 | 1.129 | 1.474 | 1.493 | 1.169 | stress |
| smallest HBT VCE (V) | 0.360 | 0.239 | 0.450 | 0.505 | 0.271 | stress |
| largest sg13_lv VGS, VGD or VDS (V) | 1.247 | 1.180 | 1.198 | 1.306 | 1.295 | stress |
| both rails at 90 % (ns) | 3.30 | 3.24 | 3.30 | 3.30 | 3.26 | powerup |
| highest vdd after that (V) | 1.203 | 1.144 | 1.147 | 1.281 | 1.265 | powerup |
| largest sg13_lv voltage from rails-up (V) | 1.273 | 1.292 | 1.236 | 1.319 | 1.290 | powerup |
| device with that voltage | xm1pn | xm1pn | xm1pn | xm2nn | xmdn | powerup |
| largest sg13_lv voltage from the first data bit (V) | 1.241 | 1.175 | 1.197 | 1.306 | 1.289 | powerup |
| largest input-pair VCE from rails-up (V) | 1.284 | 1.295 | 1.502 | 1.382 | 1.107 | powerup |
| first word_clk crossing after rails-up (ns) | 4.56 | 6.17 | 8.78 | 3.44 | 3.79 | powerup |

Without the gate clamps the power-up deck gave 1.377, 1.416, 1.306, 1.401 and 1.434 V in the same columns, every one on the first inverters. The word clock then started at 9.19 ns at ss_cold, where the gates need longest to come back to the threshold. It still starts last there (8.78 ns), because the clamp leaves the gate up to one cold threshold above the replica, and that remainder decays through the 20 kohm.

The delay spread over tt, ss_hot, ss_cold and ff_cold is 153 ps with the trapezoid (158 to 311 ps) and 167 ps with the sine. The ss_cold delay is 1.6 ps more than before the gate clamps (309.2 ps), and the edges are faster than the first cut's into the old, heavier load (50 against 79 ps), because the load now holds the real 31 um of clock pins in place of 180 um.

The smallest tail voltage at ss_cold, 0.273 V, is under the 0.3 V the tail unit is specified for, and it comes from the lane's IR drop (0.350 V without it, with 0.8 mA). The pair's emitters sit two base-emitter drops under the divider's upper level, so the driver cannot raise them by itself. At 0.27 V the tail units still carry about 91 % of their current, and the block switches cleanly there. This stays open.
