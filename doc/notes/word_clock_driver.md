# word_clock_driver

The word clock driver takes the 1.244 GHz lower-level clock from the second divider and drives the CMOS word clock for the sixteen `demux_1to8` and the `word_divider`. An npn13G2 pair with a 0.8 mA tail lifts the clock to about 0.72 V on each collector. MIM capacitors couple the two collectors onto inverter gates that a replica inverter (one finger of a first inverter, gate tied to drain) holds at their switching threshold through 20 kohm. So the CML common mode never reaches an sg13_lv gate, and the block does not care where the divider's output sits. Two inverter paths run side by side, weak cross-coupled inverters tie them at the second stage, and the p path is tapered up to a 30u/72u driver. out rises when ck_p goes above ck_n.

Because the clock is coupled through capacitors, the block needs a running clock. With no clock the gates settle at the threshold and the chain sits near mid-rail, drawing about 0.84 mA from vdd (tt operating point).

## Design failures

**Coupling the CML clock straight onto inverters.** The first cut had no HBT stage. 200 mVpp per side gave the first inverter only 0.1 V of overdrive, which made that stage alone 115 ps and the whole delay 380 ps, with a 87 ps rise at tt. The pair ahead of the coupling capacitors gives about 0.3 V of overdrive each way.

**Source starting at one rail.** A `pulse` source starts at its low level, so the coupling capacitors begin with an offset that decays over about 2 ns. The trapezoid and the sine then read duty cycles of 52.4 and 46.7 % from the same circuit. The benches now use a `pwl` trapezoid that starts at its mean, as the sine does.

**Off device over 1.6 V VCE at ff_cold.** The pair's emitters follow the divider's output down by two base-emitter drops, so they sit 0.4 V lower at -40 C than at 125 C, while the collector loads hang from vcc. With 1 kohm loads under a 500 ohm common drop, the off device reached 1.59 V at ff_cold, too close to the rating. Lowering the top of the loads fixes that but drives the on device into saturation at ss_hot, so the swing and the drop are traded against each other. At 900 ohm and 555 ohm the largest VCE is 1.55 V at ff_cold. With the divider's full 300 mV swing at ss_hot, the on device goes down to 0.21 V VCE with 0.61 V forward on the base-collector junction. It still switches cleanly there (283 ps delay and 48.8 % duty in the transient deck), so we accepted it. Note that the VCE limit holds only for a clock whose high level is within about 0.1 V of one base-emitter drop under vcc, as the divider's is. A clock 0.1 V lower still (the source follower's base 0.3 V under vcc) takes the off device to 1.66 V at ff_cold.

**Duty cycle at ss_cold.** A single path of three inverters gave 55.9 % at ss_cold. The first inverter pulls up more slowly than it pulls down at slow-cold, and nothing corrected the error afterwards. An earlier narrow replica (0.25u/0.5u) had hidden this, because its threshold sat 10 mV off the first inverter's and that happened to compensate. Now the replica is one finger of the first inverter, so the two thresholds match exactly, and two paths with cross-coupled inverters at the second stage average the rising and falling delays. The result is 47.5 % at ss_cold.

**Overshoot past the rails.** Miller feedthrough from the fast edges pushes internal nodes and out about 45 mV past the rails at ff_cold. The largest sg13_lv voltage is therefore 1.309 V, which leaves 11 mV to the 1.32 V rating. This is not fixed.

## Measured figures

Every figure comes from the schematic. `tran` is `bench/blocks/word_clock_driver_tran.sp`, which drives a 1.244 GHz trapezoid with 80 ps edges and 200 mVpp per side through 50 ohm into the lane's word clock load, then a sine of the same swing, then a trapezoid of 300 mVpp per side at the divider's own levels (the full range). `stress` is `bench/blocks/word_clock_driver_stress.sp`, which takes the worse of the first and the last of those clocks.

| figure | tt | ss_hot | ss_cold | ff_cold | ff_hot | deck |
|---|---|---|---|---|---|---|
| delay, ck rising to out at vdd/2 (ps) | 218.5 | 291.7 | 309.1 | 164.7 | 170.7 | tran |
| delay with a sine clock (ps) | 239.4 | 320.0 | 334.0 | 179.4 | 189.7 | tran |
| delay with the divider's full range (ps) | 211.6 | 283.0 | 299.1 | 158.8 | 164.9 | tran |
| rise 10 to 90 % at the load (ps) | 63.6 | 88.6 | 79.1 | 46.3 | 54.0 | tran |
| fall 90 to 10 % at the load (ps) | 62.1 | 88.8 | 78.1 | 46.9 | 57.2 | tran |
| duty cycle (%) | 49.4 | 49.1 | 47.5 | 49.7 | 49.8 | tran |
| duty cycle with a sine clock (%) | 49.8 | 49.3 | 47.6 | 50.3 | 50.1 | tran |
| duty cycle with the divider's full range (%) | 49.2 | 48.8 | 46.9 | 49.7 | 49.8 | tran |
| vcc current (mA) | 0.84 | 0.82 | 0.77 | 0.86 | 0.88 | tran |
| vdd current (mA) | 1.52 | 1.41 | 1.40 | 1.65 | 1.75 | tran |
| input capacitance per side (fF) | 14.2 | 17.5 | 15.2 | 12.0 | 13.1 | tran |
| smallest tail voltage (V) | 0.586 | 0.609 | 0.350 | 0.624 | 0.892 | stress |
| largest HBT VCE (V) | 1.420 | 1.206 | 1.539 | 1.555 | 1.238 | stress |
| smallest HBT VCE (V) | 0.384 | 0.209 | 0.462 | 0.535 | 0.285 | stress |
| largest sg13_lv VGS, VGD or VDS (V) | 1.254 | 1.193 | 1.247 | 1.309 | 1.297 | stress |

The delay spread over tt, ss_hot, ss_cold and ff_cold is 144 ps with the trapezoid (165 to 309 ps) and 155 ps with the sine. The vdd current is above the 1.0 mA planned for the block. The load alone takes 0.75 mA at 1.2 V and 1.244 GHz, and the driver's own gate and drain capacitance takes the rest.
