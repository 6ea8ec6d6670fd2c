# phase_interpolator

The interpolator sums the I and Q clocks in four npn13G2 pairs that share one collector load: a plus and a minus pair for each clock, the minus pairs with crossed collectors. The clocks reach the pair bases through MIM coupling capacitors and a capacitive divider, so the pairs see about 200 mVppd, and their bias comes from a VBE replica rather than from the clock common mode. A 32-cell current DAC of 1.6 mA feeds the pairs. Each cell is a copy of the tail unit scaled to its arctangent weight, and its control line steers it to the I or the Q sum. The sign lines then steer each sum to the plain or the inverted pair of its clock. The core output reaches the buffer through MIM capacitors, with the stage 1 bases held at the core common mode through 1 kohm. Two CML stages follow (2 mA and 3 mA), and emitter followers drive the lower-level clock.

The kit draws one 10% area offset for every npn13G2 instance, whatever its Nx. We therefore build each interpolating device from five Nx=2 instances, each side of stage 1 from eight Nx=1 instances, and each side of stage 2 and each follower from two Nx=1 instances. The sizes and current densities are those of the single devices they replace, except stage 1, which now has Nx=8 a side at 0.25 mA a unit.

We keep every sg13_lv switch low in the stack. The pair emitters sit near 0.54 V at ss_cold and 0.71 V at ff_hot, so a switch that is off with its gate at 0 V sees at most about 0.95 V. The cells and the sign switches together drop about 0.15 V at ss_cold, which leaves at least 0.38 V across every cell tail.

The pairs run at less than 0.1 mA per Nx unit. At higher density the emitter resistance degenerates the pair that carries most of the current, its gain no longer follows its current, and the arctangent weights stop working. Every pair also carries a 200 uA keep-alive sink, so a pair whose side has been empty takes its first cell without a slow recovery. The sinks of a plus and a minus pair cancel at the output.

## Design failures met

**Pairs driven at full clock swing.** With the 400 mVppd clock straight on the pair bases the pairs limit, and a behavioural estimate of tanh-shaped I and Q vectors under arctangent weights gave 0.08 to 0.1 UI of INL. The capacitive divider brings the pair input to about 95 mVppd, where the same estimate gives under 0.02 UI.

**Gain not in step with current.** The first pairs were Nx=2 at 3.2 mA. The quadrant phase came out as an S-curve, with steps of 2.0 ps near the quadrant ends and 1.1 ps in the middle (1.57 ps ideal), because re degenerates the heavily loaded pair. Moving to Nx=10 at 1.6 mA brought the steps to between 1.4 and 2.0 ps at tt.

**Slow first cell.** When a cell entered an empty side, its own 75 uA had to pull the idle pair's emitter and the sum node down by about 0.5 V, and the phase took about 1 ns to arrive. The keep-alive sinks fixed this.

**Sign gates kicked off the rails.** When a side empties or fills, its pair emitter moves by up to 0.3 V, and the sign switch capacitance coupled that into the sign lines, which are driven through 1 kohm. The sign inverter saw |VGS| of 1.34 V at ff_hot. The sign switches are now driven by two strong inverters with 100 fF on each gate.

**Sign switches too narrow.** The sign switches have their sources near 0.4 V, so their overdrive at ss_cold is small. A 20 um switch dropped 0.26 V at 1.6 mA and left the cell tails near 0.25 V. They are now 80 um (0.12 V drop).

**Control inverter undershoot.** On a falling control edge the cell inverter output dipped 60 mV below ground, through its own Miller capacitance and through the I switch as the tail node fell, and the inverter PMOS saw 1.32 V at ff_cold. 20 fF on the inverter output holds the worst case to 1.30 V.

**Tail starved during hand-over.** With a weak cell inverter the I switch took 0.3 ns to turn on after the Q switch turned off at ss_cold, and the cell tail sat near 0.1 V for that time. The inverter PMOS is now 2 um, which shortens the dip to about 0.1 ns. Extra capacitance on the tail node also helped, but it loaded the sum nodes and lengthened the phase settling after each step, so we left it out.

**Buffer tail and VCE limits.** Worked out by hand with the common-mode shift in the loads alone, the stage 2 tail at ff_hot (1.32 V) and the stage 2 VCE at ss_cold (1.6 V) left about 20 mV of room. A resistor in series with each buffer tail now takes part of the drop. Later, with 250 ohm of shift in the core load, stage 1 reached a VCE of 1.604 V at ss_cold and its tail fell to 0.32 V, so the core shift is now 150 ohm. Both limits now keep more than 0.1 V of margin.

**Bench start-up.** A Q source that starts at its negative peak charges the coupling capacitors off centre, and the phase drifted for several nanoseconds. The Q sources now start a quarter period late, so every source sits at its common mode at the operating point.

**Sweep clock 100 ppm off.** The first sign-off sweep ran its sources at 4.977 GHz instead of 4.9765 GHz. The phase slid 7 ps over 70 ns and read as 0.073 UI of INL with a 5.5-step jump from code 0 to 1. The decks now run at half the bit rate, and `reference_time` fails on a source more than 10 ppm off.

**Real loads too slow for the sweep.** Four samplers and two dividers as loads cost 14 CPU s per ns against 6 with stand-in clock pairs, and stopped with "timestep too small" at a 5 ps cap. The interpolator and spacing benches use the stand-ins, and the ripple bench keeps its one real sampler at a 4 ps cap.

**Start-up drift read as ripple.** The clock phase settles from the operating point with about 1.2 ns (1.5 ps in all). Measured from 2.5 ns, the tail read as 0.0011 UIpp where the tone gives 0.0008. The ripple bench now measures from 5 ns, the sweep steps from 3 ns and reads code 0 after the wrap, and the spacing bench holds code 0 for 4 ns.

**Duty cycle under mismatch.** With the kit's mismatch models the data-to-edge spacing reached 0.22 UI in ten samples at tt (sigma 0.166 UI) against 0.006 UI without mismatch, so `data_edge_spacing` was missed. The rise and fall of each clock move apart. Each npn13G2 draws a 10% area offset whatever its Nx (about 2.5 mV of VBE), and at the 95 mVppd pair input that is worth a few picoseconds per pair. With the same seed, HBT mismatch alone gave 0.125 UI and MOS, resistor and capacitor mismatch alone 0.024 UI. HBT mismatch kept only in the interpolating pairs and the bias replica gave 0.17 UI, and kept only in the buffer stages and followers 0.05 UI, so the pairs set most of it.

A slow offset-cancelling loop does not fix this on the spacing bench. The offset that matters changes with the code, because a different pair carries the current at codes 0, 16, 32 and 48, and the bench holds each code for only 1.5 ns. By our estimate, a loop fast enough to follow that would have a small-signal loop gain of several hundred about the balanced operating point. We AC couple the core to stage 1 instead. The core output is close to a sinusoid, so its DC part is the pair offset and the coupling takes it out. The 0.3 ns time constant lets a code step's offset change die out before the bench reads the edges. The pairs compress their input, so an offset also leaves some even-order distortion, which the coupling cannot remove (about 30 to 60% of the original duty error, from a tanh estimate, at 95 to 200 mVppd). That is why the devices are split as well, to average the kit's per-instance area draw. The same estimate shows the residual does not grow with the pair swing above about 130 mVppd, because the larger signal makes each millivolt of offset count for less. The steps and their figures (schematic, bench spacing at tt, ten fixed-seed mismatch samples, 3 sigma about the mean) were:

| change | 3 sigma (UI) | samples |
|---|---|---|
| before | 0.433 | 10 |
| coupling alone, 95 mVppd at the pairs | 0.19 | 9 |
| and stage 1 in four units a side, stage 2 and followers in two, 130 mVppd | 0.078 | 9 |
| and pairs in five Nx=2 units, stage 1 in eight units a side | 0.062 | 10 |
| and 200 mVppd at the pairs, 250 fF coupling, 1 kohm of 2 um width (the design) | 0.067 | 9 |

Where a sample stopped (see below), the figure comes from the other nine, through the same gap measurement as the bench. All runs were made in scratch folders. The row is still missed. Without mismatch the deck gives 0.007 UI for the design, most of it the tail of the coupling transient after the 16-code jumps of the bench, which the loop never makes. In one isolation run of the third step, HBT mismatch in the pairs alone gave 0.005 to 0.011 UI and in the buffer alone 0.008 to 0.020 UI, the latter mostly stage 1 offset against the core swing. On top of the duty errors, the two clocks keep a skew of 0.005 to 0.01 UI in most samples, which follows the buffer delay.

**Random jitter of 0.43 ps.** The noise bench gave 0.432 ps at tt and 0.518 ps at ss_cold against 0.3 ps, of which 0.40 ps at tt came from this block. About 46% of the clock noise power came from the 3 kohm base resistors, most of it below 300 MHz, and 33% from the loaded interpolating pair. The coupling to stage 1 removes the core's noise below its 0.5 GHz corner, which took tt to 0.353 ps. The larger pair swing then lowers the share of the pairs and base resistors. The design gives 0.303 ps at tt and 0.358 ps at ss_cold (schematic, bench noise), so the row is still missed. At code 16 the clock path is now 0.25 ps at tt. In the step before (300 fF coupling capacitors) 46% of its noise power came from the two loaded pairs, 13% from the 1 kohm stage 1 bias resistors, 14% from the base resistors and 10% from the keep-alive pairs. A further step needs more pair current (lower input noise at the same swing), which means larger pairs, a new core load and new headroom checks.

**Noise bench linearised at balance.** The noise bench ran `.noise` about the DC point, where every pair and every buffer stage is balanced, and divided the noise at the sampler pins by the transient's slew there. At code 16 the loaded pairs see 69 mV each where their currents cancel, and the DAC and sink noise, which is common mode at balance, was left out. The larger error was in the buffer. Its two stages are bare pairs that limit, and at code 0 at tt the small-signal gain from the pair bases to the sampler pins at balance (25 at the clock frequency) predicted 76 mV/ps at the pins for the transient's 25 mV/ps. Below the 0.5 GHz coupling corner, where the 1 kohm stage 1 bias resistors put their noise, the buffer's full low-frequency gain applied to a voltage whose real effect is its size over the 4.4 mV/ps slew at the stage 1 input. Holding the pair bases at their crossing alone does not fix that. The bench now takes each stage at its own output crossing and adds the stages' jitter in power (see Random jitter below). At tt the row moved from 0.302 to 0.239 ps (schematic, bench noise).

**Numerical stops with the coupling.** With the coupling in place, one of ten mismatch samples of the spacing deck stopped with "timestep too small" in the `bias` cell's replica transistor (sample 8 of the design at 1.8 ns). In earlier versions the code sweep also stopped near 65 ns. The stop is deterministic for a given netlist and draw, but a change as small as 2% in the length of the stage 1 bias resistors removed it from the sample we tried. The bias line ripples by about 3 mV in both the old and the new design, so we found no circuit cause. The design's own code sweep at tt runs to the end.

**Pairs at 2.3 V of VCE during power-up.** The pair bases reach their bias through two RC stages, 1.2 kohm into 0.95 pF at `bias_base` and then 3 kohm into about 420 fF at each base, and every one of those capacitors went to ground. Both stages lag the lane's 4 ns rail ramp by a few nanoseconds, and the four base resistors load `bias_base` while they charge. In the power-up deck at tt the bases sat at 0.76 V (1.39 V final) when vcc passed 2.4 V at 3.5 ns. By then vbn was up, so the keep-alive sinks and the DAC cells pulled the pair emitters and sum nodes down to about 50 mV. The pairs carried almost no current, the loads dropped nothing, and the collectors sat at vcc. The deck gave 2.32 V of VCE at tt, 2.44 V at ss_cold and 2.31 V at ff_cold on the interpolating pairs, and still 1.56 V at tt from the first data bit (6.43 ns) on, because the bases took about 10 ns to settle. The lane gave 2.19 V at tt. Now 0.7 of the 0.95 pF at `bias_base` and 200 of the 300 fF shunt at each base go to vcc. Both nodes then follow the ramp capacitively at about the fraction of vcc that the bias divider sets, and the resistors only correct the rest. The total capacitance at each node is kept (the two shunt plates are sized to match one 14 um square with its edges), so the operating point, the 1:4 clock division and the kT/C noise at the base stay as they were. Base resistors of 1 kohm alone gave 2.18 V at tt, and 1.85 V with 0.55 pF of the bias capacitor on vcc as well. Moving 150 fF of each shunt to vcc on top gave 1.38 V at tt but 1.60 V at ss_cold (1.40 and 1.63 V with the 3 kohm kept), so the larger share was taken and the 3 kohm kept.

With the fix the interpolating pairs reach at most 1.32 V at tt, 1.39 V at ss_cold and 1.47 V at ff_cold from rails-up. At ff_cold with 125 C, where the stress bench runs, the deck gives 1.37 V against 2.05 V before, on the pairs in both cases. The largest VCE in the block is now in the buffer, 1.34 V at tt and 1.41 V at ss_cold (stage 2), and 1.53 V at ff_cold (stage 1, at 3.33 ns). At ff_cold vbn overshoots its final value by about 13% as it comes up, the pairs then pull the core nodes down to about 1.2 V, and the stage 1 emitters follow while its collectors are still near vcc. That stays within the 1.6 V rating but not within 1.5 V. Note that the deck's vcc rings up to 2.81 V at ff_cold, because the deck carries only this block's current and the lane's other blocks damp the package LC there. The steady behaviour did not move at tt. The code sweep gives 64 steps per UI, a smallest step of 0.0113 UI and an INL of 0.0123 UI (`build/signoff/pi_powerup/spec/interpolator/tt`), and the noise bench gives 0.4319 ps of random jitter, the same as the previous block run from the same deck in a scratch folder. The 2.5 V ripple bench at tt now reads 0.0019 UIpp (`build/signoff/pi_powerup_ripple/spec/ripple/tt`, with the shunt plates at 11.5 um), where the table below has 0.0009 UIpp, because the tone on vcc now reaches the bases through the capacitors as well as through the bias divider. That is still far inside the 0.05 UIpp limit. All of these figures come from the schematic, and the lane has not been rerun with the fix.

## Figures of the coupled design

All figures come from the schematic at tt unless a corner is named. The sign-off rows were run with `signoff sim` on a copy of the tree taken before the interpolator, ripple and noise benches moved under `bench/lane.py`, so those three ran as plain decks. The block decks ran from scratch folders with the kit's corner headers.

| figure | value | limit |
|---|---|---|
| `spacing.error_ui`, 3 sigma of 9 samples (sample 8 stopped) | 0.067 UI (mean 0.012, sigma 0.018) | -0.03 to 0.03 |
| `noise.rj_rms_ps`, each stage at its own crossing | 0.239 ps at tt, 0.296 ps at ss_hot (see Random jitter) | 0.3 or less |
| `interpolator.steps_per_ui` | 64 | 64 or more |
| `interpolator.min_step_ui` | 0.0079 UI | 0 or more |
| `interpolator.inl_ui` | 0.0192 UI | 0.08 or less |
| `interpolator.settle_ui` | 8.5 | |
| clk_d rise at code 0, after the source | 50.1 ps | |
| `ripple.phase_pp_ui`, `ripple.phase_pp_vdd_ui` | 0.0019, 0.0028 UIpp | 0.05 or less |
| pi_powerup, largest VCE from rails-up | 1.378 V tt, 1.403 V ss_cold, 1.524 V ff_cold (stage 1), 1.430 V ff_hot | 1.6 |
| pi_stress, largest VCE | 1.375 V tt, 1.457 V ss_cold, 1.504 V ff_cold, 1.405 V ff_hot | 1.6 |
| pi_stress, largest sg13_lv voltage | 1.245 V tt, 1.193 V ss_cold, 1.302 V ff_cold, 1.295 V ff_hot | 1.32 |
| pi_stress, smallest steady sink VDS | 0.491 V tt, 0.387 V ss_cold, 0.554 V ff_cold, 0.602 V ff_hot | |
| output swing and common mode, spacing deck without mismatch | 347 mVpp a side, 1.43 V | |

The output swing and common mode are those of the previous design within a few millivolts. The INL rose from 0.0125 to 0.019 UI with the larger pair swing, and the code 0 delay from 46.7 to 50.1 ps. The other corners of the sweep and ripple benches, and the lane, have not been rerun with this design.

## Random jitter

Random jitter is the noise at a crossing divided by the slew there. The clock path is a chain of limiting stages: the interpolating core, two bare CML pairs and the followers. A stage that limits hands the timing of its input edge on and adds the noise of its own devices at its output, so `bench/noise.sp` takes each stage at its own output crossing, divides the noise it adds there by the slew there, and adds the stages in power. The data path (both limiter stages) is treated the same way, and each code's figure is the root sum of squares of the data and clock parts. The row is the worse of codes 0 and 16.

The deck first runs a short transient with PRBS7 data and the quadrature clocks, and writes the waves from which `baltrack/noise.py` takes the slews (the rms of 1/slew over every crossing, both edges). It then holds the data interpolator's differentials at DC through a source and 100 H across each pair of nodes, which is open from 100 kHz up, and runs `.noise` at each stage's output. A stage's own noise is taken with its input shorted by 1 uF, because the noise before it is already counted at the earlier crossing.

| stage | noise taken at | held state | input shorted |
|---|---|---|---|
| core: pairs, DAC, sinks, sign switches, base bias, core loads, coupling | stage 1 input | pair bases at both ends of the core delay, noise power averaged | no (the clock sources are noiseless) |
| buffer stage 1 | stage 1 output | stage 1 input where it is when stage 1's output crosses | stage 1 input |
| buffer stage 2 | stage 2 output | stage 2 input where it is when stage 2's output crosses | stage 2 input |
| followers, sampler and divider clock inputs | sampler clock pins | follower input at zero, which puts the pins at their crossing | follower input |
| limiter stage 1, termination, channel | limiter midpoint | balanced | no |
| limiter stage 2, sampler data inputs | sampler data pins | balanced | limiter midpoint |

The core is the one stage with memory. It integrates the pair current on its load, so the stage 1 input crosses about 25 ps after the pair currents cancel, and no single state stands for it. The deck holds the bases once where the pair currents cancel (base_i at zero at code 0, base_i + base_q at zero at code 16) and once where the stage 1 input crosses, and the two noise powers are averaged. The two noise voltages differ by 5 to 25% over the corners (342 and 387 uV at code 16 at tt).

The deck checks its held point against the transient, and the bench fails when a check does not hold. At DC the sampler clock and data pins must sit within 1 mV of zero, and the core within 5 mV of zero where the pair currents cancel. A gain run at the clock frequency, driven by the base slews of the transient, must give the transient's ratio of slews across buffer stage 1 and across stage 2 within 10%. They agree within 6% and 8.5% at the four corners. The followers and the clock loads form a low-pass that crosses about 5 ps after stage 2, when the stage 2 edge has already slowed to 70% of its slew at its own crossing, so the ratio of the two crossing slews (0.57 at code 0, tt) is well below their small-signal gain (0.94). The bench uses no gain across them. For the core no held state can agree, because its slew is an integral of the pair current. With the pairs where the stage 1 input crosses, the gain predicts 2.1 mV/ps at the stage 1 input against the transient's 4.4 at code 0, and 3.1 against 2.7 at code 16 (tt). With the pairs where their currents cancel, a scratch run of the same deck with a gain run there gave 6.1 and 1.8 mV/ps. The first limiter stage agrees within 7.5%. The second limits and at balance shows 1.45 to 1.8 times the transient's ratio, so its own noise is counted high, which the bench allows in that direction only.

Contributions at tt by device group, before any device was changed (schematic, from the same noise runs with ngspice's per-device summary, scratch run `/tmp/noise/tt/contrib2`). Each entry is the group's part of the jitter in ps, with its share of the power of its column in brackets.

| group | clock, code 0 | clock, code 16 | data |
|---|---|---|---|
| interpolating pairs | 0.064 (32%) | 0.085 (29%) | |
| buffer stage 1 | 0.056 (25%) | 0.083 (27%) | |
| coupling resistors (5 kohm and 1 kohm) | 0.037 (11%) | 0.060 (14%) | |
| core loads | 0.028 (6%) | 0.045 (8%) | |
| buffer stage 2 | 0.029 (7%) | 0.040 (6%) | |
| sign switches and their buffers | 0.018 (3%) | 0.034 (5%) | |
| base and bias resistors, bias replica | 0.030 (7%) | 0.027 (3%) | |
| keep-alive sinks | 0.016 (2%) | 0.027 (3%) | |
| DAC cells | 0.012 (1%) | 0.026 (3%) | |
| bias cell (vbn) | 0.025 (5%) | 0.025 (2%) | |
| followers | 0.012 (1%) | 0.014 (1%) | |
| samplers (clock inputs, data inputs in the data column) | 0.003 | 0.004 | 0.004 |
| dividers and the edge interpolator | 0.003 | 0.003 | |
| limiter stage 1 | | | 0.160 (82%) |
| limiter stage 2 | | | 0.053 (9%) |
| termination and pads | | | 0.041 (5%) |
| channel | | | 0.035 (4%) |
| total | 0.113 | 0.160 | 0.177 |

The pairs, stage 1 and the coupling network carry about 70% of the clock part's power. The data part, mostly the first limiter stage's own devices, is now the larger of the two.

Figures of `signoff sim signoff/baltrack.toml noise --corner CORNER` (schematic, run folders `build/signoff/baltrack.sim.noise/spec/noise/CORNER`, one corner at a time, both codes in one ngspice process). CPU seconds are those of that process on this machine while other simulations shared the eight cores.

| figure | tt | ss_hot | ss_cold | ff_cold | limit |
|---|---|---|---|---|---|
| `noise.rj_rms_ps` (code 16 at every corner) | 0.239 | 0.296 | 0.223 | 0.211 | 0.3 or less |
| `rj_code0_ps` | 0.210 | 0.256 | 0.201 | 0.183 | |
| `rj_data_ps` | 0.177 | 0.204 | 0.162 | 0.159 | |
| `rj_clock_code0_ps` | 0.113 | 0.155 | 0.119 | 0.091 | |
| `rj_clock_code16_ps` | 0.160 | 0.215 | 0.153 | 0.138 | |
| of which the core, code 16 | 0.135 | 0.170 | 0.133 | 0.121 | |
| slew at the sampler clock pins, code 16 (mV/ps) | 21.5 | 14.1 | 20.6 | 31.4 | |
| deck CPU s | 193 | 226 | 169 | 336 | |
| the previous bench, balanced (earlier runs, not repeated) | 0.302 | 0.300 | 0.349 | 0.297 | |

Every corner meets the row, ss_hot by 1.3%, where the clock edges are slowest. With the core held only where the pair currents cancel, tt would read 0.234 ps, and held only where the stage 1 input crosses, 0.243 ps. No device was changed for this row.

## Interface notes

At code 0 the output follows the I clock, delayed by the block, and every code step delays it by a further 1/64 UI. The delay from the I input to the output at code 0 is 37.3 ps at tt (30.5 to 45.6 ps over the corners). The output common mode follows vcc less a load drop and one VBE, 1.45 V at tt, 1.27 V at ss_cold and 1.66 V at ff_hot, with at least 326 mVpp a side. The block draws 12.6 mA from vcc at tt (11.4 mA at ss_cold, 13.8 mA at ff_cold) and only leakage from vdd between code changes.

The block testbenches in `bench/blocks/` load the output with a master and a slave clock pair of Nx=4 per sampler and two Nx=1 pairs for the divider. The code sweep there applies one code every 2 ns and took 9 to 13 minutes of wall time a corner. The sign-off benches below replace it.

**Power-up deck.** `bench/blocks/pi_powerup.sp` runs one interpolator at code 0 from `tran uic` as the lane starts: both rails as a raised cosine over 4 ns through 0.5 ohm and 1 nH with the lane's on-die decoupling, the quadrature clocks at their full common mode from t = 0 through 50 ohm, vbn from `bias` with the rest of the lane's 1056 tail units and the MIM that brings the line to 110 pF, and the interpolator bench's stand-in clock pairs for two samplers and a divider with 40 fF of wire a side. It prints the largest VCE of every npn13G2 in the block from the moment both rails reach 90% (`hbt_vce_max_v`, with the device), the largest from the lane's first data bit on (`hbt_vce_running_v`) and the largest on the interpolating pairs (`pair_vce_max_v`). One corner takes about 25 CPU s.

## Layout

`layout/phase_interpolator.py` draws the block with KLayout's Python module (`make layout` writes `build/gds/phase_interpolator.gds`, which is never committed) from the kit's npn13G2 cell for Nx=1, its PCells for the Nx=2 and Nx=8 devices, the MOS, the rppd resistors and the MIM capacitors, and wires it by hand. The block measures 244.0 x 162.9 um (39,748 um^2).

![Layout](../img/phase_interpolator_layout.png)

The floorplan is symmetric about a vertical axis. The 32 DAC cells form the bottom row in code order at a 5.6 um pitch, so cell k and cell 31 - k, which carry the same weight, sit mirrored about the axis. Above them the steering row holds the I side left of the axis and the Q side right of it, mirrored: the sign switches, the keep-alive sinks, the sign buffers with their capacitors and, on the axis, the pair bias. The core's 40 Nx=2 devices sit in two rows above that, the plus pairs below and the minus pairs above, in an abbaabbaab order mirrored between I and Q, each inside a contacted p+ ring tied to ground. Substrate ties hold every part of N+ Activ within 12.5 um of a tie, where the kit's latch-up rule LU.b allows 20 um: the DAC row's tie under its inverter ground rail, the npn rings, a p+ strip along each side's steering nmos under the ground track, joined to it, and a p+ strip under the source bar of each tail half of stage 1 and stage 2. The kit's KLayout deck judges each shape of N+ Activ whole and passes one that comes within 20 um of a tie anywhere; `baltrack/latchup.py` measures every part, as the rule reads, and `tests/test_latchup.py` draws the block and fails if any part lies farther than 20 um. The input coupling, shunt and lift capacitors and the base resistors sit outside the ends of the core. The buffer then runs upwards towards the output pins: the core loads and the coupling to stage 1, stage 1 (eight devices a side around its emitter resistor), stage 2 and the followers, with out_p and out_n at the top edge. Every port is labelled on metal in the top cell.

Supply wires are sized for 1 mA per um of width on Metal1 to Metal5 and 2.5 mA per um on TopMetal1. The vcc rails and spines are 4 um of TopMetal1 and carry the whole 9 mA at 2.25 mA/um. Ground returns through Metal5 bands over the steering row and the buffer, kept under 30 um wide for the slit rule and cut 1.5 um clear of every buffer clock wire. These are our own figures for electromigration, and no tool checked them. The pair emitter tracks, the switch risers and the sum risers are 1.0 um wide and the core emitter bars 1.4 um, and they carry up to 1.8 mA when every cell is on one pair, which is above that figure. They are still to be widened.

Each differential pair on the clock path is laid as two tracks that swap heights at a twist point, so the two nets see the same neighbours. Magic's extraction (capacitance only, `signoff extract`) gives these loads, against the wire estimates that the schematic carried before the layout:

| net | extracted (fF), p / n | schematic estimate (fF) |
|---|---|---|
| base_i, base_q | 39.2 / 38.6 | 6 |
| core | 44.5 / 44.1 | 12 |
| stage1_in | 19.1 / 19.1 | 8 |
| stage1 | 23.0 / 23.4 | 6 |
| stage2 | 9.9 / 10.1 | 6 |
| out | 4.7 / 4.7 | 4 |
| sum_i / sum_q | 118.3 / 118.4 | 30 |
| vbn | 278.5 | 40 |

The block holds 1,705 fF of wiring in all. `signoff/phase_interpolator.toml` checks the drawn block alone: the kit's DRC deck, LVS against `spice/phase_interpolator.sp`, and `interpolator_inl` on `bench/interpolator_alone.sp`, a code sweep of one extracted interpolator under the two samplers and the divider that the data interpolator clocks in the lane. The schematic carries no wire estimates of its own any more, and in `signoff/baltrack.toml` the cell has its layout, so every bench that holds it, the lane among them, simulates the extracted netlist in both places of `clock_pair`.

The extracted netlist joins the eight Nx=1 stage 1 devices of each side into one npn13G2 with Nx=8, and the two of each stage 2 side and each follower into one with Nx=2. The kit's mismatch model draws one area offset per instance whatever its Nx, so a mismatch run of the extracted block sees one offset where the layout has eight, and the data-to-edge spacing reads high. The extracted MOS, on the other hand, come one finger a device (30 devices of 10 um for the stage 2 tail, 290 against 178 instances in the schematic). On the spacing deck at tt that cost 16% more CPU than the same netlist with its parallel fingers joined, and the 1,130 capacitors 6% (scratch runs outside the sign-off).

## Sign-off benches

Three decks in `bench/` judge the interpolator, on its extraction in `signoff/baltrack.toml`, and `bench/post.py` reads what each deck writes into its run folder, through `baltrack/interpolator.py`. The code sweep runs as two decks (codes 0 to 64, and 64 to 127 and back to 0) and the ripple deck as four, one case each, in parallel. Each deck feeds the quadrature clocks through 50 ohm a side as the lane does (ck_i rises through zero at t = 0, ck_q lags by 90 degrees, 4.9765 GHz), takes both rails through 0.5 ohm and 1 nH to a die node with MIM decoupling (150 pF on vcc, 60 pF on vdd), and makes vbn with the real `bias` cell from a 100 uA reference. The code lines are driven through 1 kohm with 50 ps edges, following the interpolator code table.

Every interpolator carries its lane load. The interpolator and spacing benches instantiate `clock_pair`, the lane's own parent of both interpolators with the four samplers and two dividers they clock, and the ripple bench four copies of `clock_path`, its data half, so each deck sees the lane's wiring.

| bench | what it runs | figures |
|---|---|---|
| interpolator | data and edge interpolators, codes 1 to 127 and back to 0, one cell line a step | `steps_per_ui`, `min_step_ui`, `inl_ui` (worst of the four edges), `max_step_ui`, `settle_ui` |
| spacing | both interpolators at codes 0, 16, 32 and 48, 1.5 ns each, ten mismatch samples at tt | `error_ui`, the worst of the four gaps D0 to E0, E0 to D1, D1 to E1 and E1 to D0, less 0.5 UI, with its sign |
| ripple | four copies of the data clock path (`clock_path`: the interpolator, samplers D0 and D1 and the divider): a 50 mVpp, 100 MHz tone on vcc or on vdd, at code 0 or 16 | `phase_pp_ui` (vcc), `phase_pp_vdd_ui` (vdd), the worse code |

The code sweep holds each code for 0.46 ns and each quadrant crossing (codes 32, 64, 96 and the wrap to 0) for 1.3 ns, after 3 ns at code 0, 64 ns in all, with a 7 ps step cap. Against a 5 ps cap that reads each phase within 0.17 of a step (0.1 of it common to every code) and saves about a fifth of the time. A code's phase is the last crossing of each edge in its window, which comes 0.26 to 0.46 ns after the step, and code 0 is read after the wrap from 127. INL is taken against the best straight line (least squares) through the 128 unwrapped phases. `steps_per_ui` counts the rising steps over the 128 steps of one turn, the wrap included, and divides by the turn in UI, so it is exactly 64 for a monotonic interpolator that turns once. `settle_ui` is the longest time from a step at the control pins to the first crossing from which the phase stays within a quarter step of its window's last crossing, over every edge that crosses at least three times in its window. It overstates the settling by up to one clock period.

The sweep order is the one the loop uses, so every step moves one cell line, and the quadrant crossings move a cell and a sign line together. In-quadrant steps settle to a quarter step in 0.2 to 0.3 ns at tt, but at the slow corners some are still half a step away after 0.26 ns, and the first step after a quadrant crossing inherits the crossing's tail. The smallest step therefore reads low at ss_hot (0.39 of a step, between codes 96 and 97, followed by 1.93). The phases for the integration model carry the same error, a few tenths of a step.

The spacing bench reads the phase of each edge as the circular mean of its last two crossings at each code. Mismatch enters through the kit's mismatch libraries, which signoff loads for a row with `samples`: every sg13_lv device draws its own threshold, mobility, width and length offsets (scaled by the square root of its area), every npn13G2 its own area factor (10% one sigma), the rppd resistors their own sheet resistance, width and length, and the MIM capacitors their own area (1% one sigma). The same draw holds for the whole run, so the four codes see one sample's devices.

The ripple bench puts the tone in series between the decoupled die node and the pins of every block, so the pins see exactly 50 mVpp. Sampler D0 gets data that toggles every clock period, placed 1 UI from its sampling edge, so each crossing of its output marks one decision. The sampling phase is measured against the ideal source grid at the sampler clock pins and at the sampler output, which adds the sampler's own delay modulation, and the worse of the two counts. The clock phase settles from the operating point with about 1.2 ns, so the bench measures one tone period from 5 ns, and takes a straight line out, fitted together with the tone.

The lane and model benches run the interpolator and ripple decks in their own run folders and call `phases(folder)` and `ripple(folder)` from `baltrack/interpolator.py`. The first reads `interpolator.raw` and returns the four phase lists (128 values each, UI modulo 2 from the source clock's rising zero crossing) and `settle_ui`. The second reads `ripple.raw` and returns UIpp per mVpp at codes 0 and 16 for each rail.

### Figures of the sign-off benches

These figures were taken before the core was AC coupled to the buffer and before the block was drawn. The section above gives the present design, and the README gives its figures on the extracted block from the CI run it names.

All figures come from the schematic, run by ngspice from `signoff sim` or from the same deck text in a scratch folder with the corner's model header (named below). CPU times are user seconds of one ngspice process on this machine while seven other simulations ran.

| figure | tt | ss_hot | ss_cold | ff_cold | limit |
|---|---|---|---|---|---|
| `interpolator.steps_per_ui` | 64 | 64 | 64 | 64 | 64 or more |
| `interpolator.min_step_ui` | 0.0117 | 0.0062 | 0.0069 | 0.0085 | 0 or more |
| `interpolator.max_step_ui` | 0.0242 | 0.0302 | 0.0304 | 0.0263 | |
| `interpolator.inl_ui` | 0.0125 | 0.0144 | 0.0186 | 0.0155 | 0.08 or less |
| `interpolator.settle_ui` | 7.9 | 10.8 | 12.5 | 9.7 | |
| clk_d rise at code 0, after the source (ps) | 46.7 | 55.4 | 52.0 | 39.3 | |
| `ripple.phase_pp_ui` (2.5 V rail, UIpp) | 0.0009 | 0.0016 | 0.0013 | 0.0015 | 0.05 or less |
| `ripple.phase_pp_vdd_ui` (1.2 V rail, UIpp) | 0.0013 | 0.0014 | 0.0011 | 0.0031 | 0.05 or less |
| `spacing.error_ui`, 3 sigma of 10 mismatch samples (UI) | 0.54 | | | | -0.03 to 0.03 |
| interpolator deck, wall minutes under `signoff sim` (7 ps cap) | 4.8 | 7.9 | 7.0 | 9.0 | |
| interpolator deck, CPU s with a 5 ps cap | 369 | 361 | 455 | 628 | |
| ripple deck, wall minutes under `signoff sim` | 5.1 | 4.6 | | 9.2 | |
| ripple deck, CPU s | 273 | | | | |
| spacing deck, CPU s a sample | about 45 | | | | |

The interpolator figures come from two runs of `signoff sim -j 1 --out build/signoff/pi7a signoff/baltrack.toml interpolator --corner tt,ss_hot` and of the same with `--out build/signoff/pi7b` and `--corner ss_cold,ff_cold`, whose run folders are `build/signoff/pi7a/spec/interpolator/CORNER` and `build/signoff/pi7b/spec/interpolator/CORNER`. The same deck with a 5 ps cap, run at all four corners just before, gave a smallest step of 0.0122, 0.0062, 0.0070 and 0.0100 UI and an INL of 0.0134, 0.0145, 0.0192 and 0.0146 UI (tt, ss_hot, ss_cold, ff_cold). The ripple figures come from `signoff sim` of bench ripple at ss_cold, then at tt, ss_hot and ff_cold (`build/signoff/baltrack.sim.ripple/spec/ripple/CORNER`), and the spacing figure from the ten samples in `build/signoff/baltrack.sim.spacing/spec/spacing/tt_sample_N`. The spacing samples ranged from -0.22 to +0.20 UI (sigma 0.166 UI), and the same deck without mismatch gave 0.006 UI. Wall minutes were taken while other simulations shared the eight cores. The CPU times come from runs of the same decks under `/usr/bin/time` in scratch folders, with the previous `bias` cell and, at tt and ss_cold, code stepping from 2 ns. A 13 ns piece of the sweep took 68 CPU s with the 7 ps cap against 85 s with 5 ps. The interpolator deck still costs more than the 5 minutes a corner it was meant to. The fast corner costs most, 43 ms a time point against 27 ms at tt for about the same number of points (14,445 and 13,624 with a 5 ps cap).

The interpolator's circuit fault, `tests/faults/clock_pair_sign_lines_crossed.patch`, crosses the two sign lines where `clock_pair` wires the data interpolator. On a copy of the tree with the patch applied, `signoff sim signoff/baltrack.toml interpolator --corner tt` on the extracted block ran to its figures and gave a smallest step of -0.997 UI, no rising steps per UI and an INL of 0.56 UI, so `interpolator_monotonic_tt` fails. It replaced a fault that wired DAC cell 5 with its sum ports exchanged in the interpolator's own schematic, which no bench would see once the benches simulate the drawn block. The layout's fault, `tests/faults/layout_dac_cell_neighbour_width.patch`, draws DAC cell 5 at cell 4's width, and LVS of `signoff/phase_interpolator.toml` reports its tail and both switches at 5.5 um where the schematic has 5.19 um.


## Measured figures

All figures come from the schematic of the design before the coupling change. The first six rows come from pi_code_sweep.sp read by pi_phase.py, the last three from pi_stress.sp read by pi_stress.py.

| figure | tt | ss_cold | ff_cold | ff_hot | ss_hot |
|---|---|---|---|---|---|
| steps_per_ui | 64.14 | 64.16 | 64.25 | 64.10 | 64.10 |
| min_step_ui | 0.0139 | 0.0132 | 0.0136 | 0.0144 | 0.0141 |
| max_step_ui | 0.0199 | 0.0206 | 0.0235 | 0.0186 | 0.0191 |
| inl_ui | 0.0112 | 0.0141 | 0.0126 | 0.0083 | 0.0106 |
| delay I to out at code 0 (ps) | 37.3 | 41.9 | 30.5 | 33.3 | 45.6 |
| output swing a side (mVpp) | 357 to 370 | 355 to 374 | 349 to 367 | 326 to 344 | 335 to 358 |
| largest npn13G2 VCE (V) | 1.392 | 1.478 | 1.512 | 1.411 | 1.339 |
| largest sg13_lv voltage (V) | 1.245 | 1.193 | 1.302 | 1.295 | 1.185 |
| smallest sink VDS, steady (V) | 0.486 | 0.384 | 0.549 | 0.596 | 0.422 |

**Half the sweep left out.** To save CI time we ran the code sweep with the data interpolator alone and took clk_e as clk_d plus 0.5 UI, since the two are one netlist under one load. The lane then voted late at every transition at the trained code. The two interpolators share the 50 ohm clock sources, and each one's input network loads them, so with one interpolator the sweep read clk_d 0.047 UI early (0.044 to 0.049 UI over the codes, tt). The sweep runs both interpolators again.
