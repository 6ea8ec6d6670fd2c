# word_clock_driver

The word clock driver takes the 1.244 GHz lower-level clock from the second divider and drives the CMOS word clock for the sixteen `demux_1to8` and the `word_divider`. An npn13G2 pair with a 1.2 mA tail lifts the clock to about 0.65 V on each collector, under a 450 ohm common drop and 540 ohm loads. MIM capacitors couple the two collectors onto inverter gates that a replica inverter (one finger of a first inverter, gate tied to drain) holds at their switching threshold through 20 kohm. So the CML common mode never reaches an sg13_lv gate, and the block does not care where the divider's output sits. Two inverter paths run side by side, weak cross-coupled inverters tie them at the second stage, and the p path is tapered up to a 30u/72u driver. out rises when ck_p goes above ck_n.

Because the clock is coupled through capacitors, the block needs a running clock. With no clock the gates settle at the threshold and the chain sits near mid-rail, drawing about 0.84 mA from vdd (tt operating point).

## Design failures

**Coupling the CML clock straight onto inverters.** The first cut had no HBT stage. 200 mVpp per side gave the first inverter only 0.1 V of overdrive, which made that stage alone 115 ps and the whole delay 380 ps, with a 87 ps rise at tt. The pair ahead of the coupling capacitors gives about 0.3 V of overdrive each way.

**Source starting at one rail.** A `pulse` source starts at its low level, so the coupling capacitors begin with an offset that decays over about 2 ns. The trapezoid and the sine then read duty cycles of 52.4 and 46.7 % from the same circuit. The benches now use a `pwl` trapezoid that starts at its mean, as the sine does.

**Off device over 1.6 V VCE at ff_cold, first cut.** The pair's emitters follow the divider's output down by two base-emitter drops, so they sit 0.4 V lower at -40 C than at 125 C, while the collector loads hang from vcc. With 1 kohm loads under a 500 ohm common drop, the off device reached 1.59 V at ff_cold, too close to the rating. Lowering the top of the loads fixes that but drives the on device into saturation at ss_hot, so the swing and the drop are traded against each other. At 900 ohm and 555 ohm the largest VCE is 1.55 V at ff_cold. With the divider's full 300 mV swing at ss_hot, the on device goes down to 0.21 V VCE with 0.61 V forward on the base-collector junction. It still switches cleanly there (283 ps delay and 48.8 % duty in the transient deck), so we accepted it. Note that the VCE limit holds only for a clock whose high level is within about 0.1 V of one base-emitter drop under vcc, as the divider's is. A clock 0.1 V lower still (the source follower's base 0.3 V under vcc) takes the off device to 1.66 V at ff_cold.

**Off device at 1.56 V VCE at ff_cold.** With 900 and 555 ohm the off device still reached 1.555 V at ff_cold, and 1.562 V once the stress deck carried the lane's IR drop and the lighter stand-in load, too little margin on the 1.6 V rating. The two constraints sit at opposite ends of temperature: the off device's collector must hang at least 0.516 V under vcc at ff_cold, and the on device's at most 1.164 V under vcc at ss_hot, where it already saturates. That fixes the swing at 0.648 V whatever the tail current. We first kept 0.8 mA with 645 and 810 ohm and widened the coupling capacitors from 96 to 150 fF to get back part of the swing at the gates. That gave 1.499 V at ff_cold, but cost 19 ps at ss_cold (318.8 against 300.1 ps with the trapezoid, both into the new load), and a 216 fF coupling capacitor gave nothing back. Raising the tail to 1.2 mA with 450 and 540 ohm keeps the same swing and brings the collectors' time constant down by a third, which recovers the delay (309.2 ps at ss_cold). The largest VCE is now 1.495 V at ff_cold and 1.170 V at ff with 125 C.

**Duty cycle at ss_cold.** A single path of three inverters gave 55.9 % at ss_cold. The first inverter pulls up more slowly than it pulls down at slow-cold, and nothing corrected the error afterwards. An earlier narrow replica (0.25u/0.5u) had hidden this, because its threshold sat 10 mV off the first inverter's and that happened to compensate. Now the replica is one finger of the first inverter, so the two thresholds match exactly, and two paths with cross-coupled inverters at the second stage average the rising and falling delays. The result is 47.5 % at ss_cold.

**Overshoot past the rails.** Miller feedthrough from the fast edges pushes internal nodes and out about 45 mV past the rails at ff_cold. The largest sg13_lv voltage is therefore 1.309 V, which leaves 11 mV to the 1.32 V rating. This is not fixed.

## Measured figures

Every figure comes from the schematic. `tran` is `bench/blocks/word_clock_driver_tran.sp`, which drives a 1.244 GHz trapezoid with 80 ps edges and 200 mVpp per side through 50 ohm into the lane's word clock load, then a sine of the same swing, then a trapezoid of 300 mVpp per side at the divider's own levels (the full range). The load is `word_clock_load` from `bench/loads.sp`: the seventeen real clock pin stages (31 um of gate), the stages they drive, and 150 fF for 750 um of spine, which take 0.23 pF of charge over a full swing at tt. `stress` is `bench/blocks/word_clock_driver_stress.sp`, which takes the worse of the first and the last of those clocks. Its rails come through the package path (0.5 ohm, 1 nH, with the lane's 150 pF and 60 pF of decoupling), and DC sinks on the die side of the package resistors carry the rest of the lane's current (130, 150 and 168 mA on vcc at 2.375, 2.5 and 2.625 V, 17 mA on vdd), so the die rails sit as low as in the lane.

| figure | tt | ss_hot | ss_cold | ff_cold | ff_hot | deck |
|---|---|---|---|---|---|---|
| delay, ck rising to out at vdd/2 (ps) | 210.8 | 283.8 | 309.2 | 157.1 | 161.7 | tran |
| delay with a sine clock (ps) | 235.9 | 316.9 | 341.3 | 174.8 | 183.6 | tran |
| delay with the divider's full range (ps) | 203.2 | 273.9 | 299.0 | 150.5 | 155.3 | tran |
| rise 10 to 90 % at the load (ps) | 41.0 | 58.9 | 50.5 | 29.5 | 35.5 | tran |
| fall 90 to 10 % at the load (ps) | 39.0 | 57.3 | 49.7 | 28.3 | 35.1 | tran |
| duty cycle (%) | 49.2 | 48.9 | 46.7 | 49.5 | 49.7 | tran |
| duty cycle with a sine clock (%) | 49.7 | 49.1 | 46.8 | 50.2 | 50.0 | tran |
| duty cycle with the divider's full range (%) | 48.8 | 48.6 | 45.8 | 49.5 | 49.6 | tran |
| vcc current (mA) | 1.25 | 1.23 | 1.15 | 1.29 | 1.32 | tran |
| vdd current (mA) | 1.19 | 1.12 | 1.11 | 1.29 | 1.39 | tran |
| input capacitance per side (fF) | 14.2 | 17.8 | 15.1 | 12.0 | 13.4 | tran |
| die-side vcc (V) | 2.424 | 2.309 | 2.309 | 2.540 | 2.540 | stress |
| smallest tail voltage (V) | 0.498 | 0.526 | 0.273 | 0.530 | 0.791 | stress |
| largest HBT VCE (V) | 1.353 | 1.129 | 1.476 | 1.495 | 1.170 | stress |
| smallest HBT VCE (V) | 0.353 | 0.238 | 0.441 | 0.499 | 0.268 | stress |
| largest sg13_lv VGS, VGD or VDS (V) | 1.248 | 1.181 | 1.235 | 1.306 | 1.295 | stress |

The delay spread over tt, ss_hot, ss_cold and ff_cold is 152 ps with the trapezoid (157 to 309 ps) and 167 ps with the sine. The ss_cold delay is the same as the first cut's into the old, heavier load (309.1 ps), and the edges are faster (50 against 79 ps), because the load now holds the real 31 um of clock pins in place of 180 um.

The smallest tail voltage at ss_cold, 0.273 V, is under the 0.3 V the tail unit is specified for, and it comes from the lane's IR drop (0.350 V without it, with 0.8 mA). The pair's emitters sit two base-emitter drops under the divider's upper level, so the driver cannot raise them by itself. At 0.27 V the tail units still carry about 91 % of their current, and the block switches cleanly there. This stays open.
