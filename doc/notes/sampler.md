# Sampler

The sampler is a CML master-slave flip-flop built from two npn13G2 latches, each with a 4 mA sg13_lv tail (40 tail units) and 76 ohm rppd loads. The master is transparent while ck is low and the slave while ck is high, so d is captured on the rising edge and q changes about 10 ps after it. The data pairs are driven from collectors (the limiter for the master, the master for the slave) and the clock pairs directly by the lower-level clock, so no latch has a follower of its own. There is no offset trim.

The master sets the offset, so its data and hold pairs are built from separate Nx=1 units, five a side in the data pair and six a side in the hold pair, and its loads are 12 by 3.24 um where the slave's are 4 by 0.9 um. The kit draws one area spread per npn13G2 instance, so each side averages the spread of its units, and the larger loads match better. The units of both sides are meant to be drawn interleaved. The slave keeps single Nx=2 pairs, because it only ever sees the master's full swing.

Each clock pair is 2:1, with the hold side (Nx=4) twice the track side (Nx=2). This moves each latch's switching threshold about 18 mV towards holding, so around every clock crossing there is a short time in which both latches hold. The same sizing leaves ck_p and ck_n with equal loads (Nx=6 each).

## Using it

| port | level | note |
|---|---|---|
| d_p, d_n | upper CML | 200 mV per side nominal, 100 mV per side still resolves |
| ck_p, ck_n | lower CML | rising edge when ck_p goes above ck_n |
| q_p, q_n | upper CML | 270 to 310 mV per side, valid from about 10 ps after the rising edge until the next one |
| vcc, gnd, vbn | | 8.4 mA from vcc at tt |

D1 and E1 are the same subcircuit with ck_p and ck_n swapped, so they capture on the falling edge of their clock. With the interpolator's clock at the pins the effective sampling instant sits about 5 ps before the clock crossing at tt and 6.4 ps at ss_hot (the aperture in the sign-off table below). All four samplers share this lead, so the data-to-edge spacing is unchanged.

Each instance loads its clock net with about 59 fF per side at tt (69 fF at ss_hot). Most of this is the diffusion charge of the 4 mA clock pairs. The data input is about 42 fF per side (49 fF at ss_hot), where the single Nx=2 data pair gave 17 fF (21 fF). Most of it is the junction capacitance of the ten data units, which counts about twice on the side that is switched off, because the common emitter follows the side that conducts. Both figures are small-signal at 4.977 GHz with the other side driven in antiphase, the largest over six static clock and data states, and include the pin wire estimates inside the block.

## Window and sensitivity

`bench/sampler.sp` is the sign-off bench. The data interpolator, at code 0 and fed by quadrature clocks of 400 mVppd EMF through 50 ohm per side, clocks D0 and D1 with a divider and 40 fF of wire a side on its output, as in the lane. Each sampler's q carries 20 fF a side and a `demux_1to2` clocked by the divider. The data reaches both samplers through 50 ohm per side and 30 fF of wire, with raised-cosine edges of 40 ps from rail to rail at 350 mV per side, which is the shape of the lane's eye at the sampler input. Both rails come through 0.5 ohm and 1 nH with MIM decoupling on the die side.

One transient run is a row of frames of two clock periods each. The first rising edge of a frame drives q low, and the second is the test edge. A reference frame raises d one UI ahead of the test edge and sets the nominal clock-to-q and the reference swing. A setup frame raises d at a swept offset from the test edge, and a hold frame drops d at a swept offset after raising it half a period earlier. A capture counts as clean when q is low at the test edge, crosses zero no later than 5 ps after the nominal clock-to-q, and holds at least half the reference swing at 0.45 and 0.9 of a period after the edge. This is the criterion of the older sine-clock deck with one condition added, because a first edge that did not resolve would otherwise let the test pass for free.

Offsets are read at the pins, as the data crossing less the clock crossing of the same test edge. The setup limit is the latest clean setup offset below the earliest failing one, and the hold limit is the earliest clean hold offset above the latest failing one. The window is the hold limit less the setup limit, and the aperture is how far their midpoint leads the clock crossing. For example, at tt the setup limit lies at -5.53 ps and the hold limit at -4.73 ps, which gives a window of 0.80 ps and an aperture of 5.13 ps.

Sensitivity frames send one high bit of 1 UI among low bits of the same level, centred on the aperture found in the first run, with the same edges. The level is read as the differential voltage at the pins at the sampling instant, so it includes the kickback of both samplers. The sensitivity is the smallest clean level above the largest failing one, by the same criterion. The lane's eye measurement takes it as its threshold.

Every frame leaves a line in the log (`sampler_window setup|hold|level RUN X Q_BEFORE Q_DEADLINE Q_LATE Q_END`), and `baltrack/sampler.py` grades the record and prints the figures. The deck itself only steers. Its first run sweeps setup offsets from -56 to +4 ps and hold offsets from -20 to +40 ps in 15 ps steps, and levels from 1.5 to 122 mV per side in steps of three. Each of the next two runs puts five tests between the last pass and the first failure of the run before, which leaves a resolution of 0.42 ps and about 3% in level. A sweep that finds no pass or no failure is widened by one step, and the record then shows the missing bracket, which fails the measurement.

The older `bench/blocks/sampler_window.sp` stays as a block testbench. It clocks three samplers from a sine of 200 mV per side (6.3 mV/ps at the crossing) and gives a window of 2.1 ps at tt. The interpolator's clock crosses at 15 to 36 mV/ps, so the sign-off window is several times smaller.

## Offset with mismatch

`bench/sampler_offset.sp` runs one sampler with its lane load, clocked by a 4.977 GHz sine of 300 mVpp a side through 50 ohm on a follower's level. The interpolator is left out here, because its mismatch only moves the clock phase and its transient would make ten samples cost several minutes each. Each run sends a large high bit, a small level a, a large low bit and a small level b, one bit a clock period. Two bisections (ten halvings from plus and minus 60 mV) move a and b until the decision flips. The threshold after a high history and the one after a low history differ by the sampler's hysteresis, under 1 mV, and their mean is printed as `offset_mv`. A positive offset means the sampler needs a positive differential input to decide high. Levels are read at the pins 30 ps before the clock crossing, where they have settled.

With `samples` set, the sign-off command loads the kit's mismatch libraries (`hbt_typ_mismatch`, `mos_tt_mismatch`, `res_typ_mismatch`, `cap_typ_mismatch`) with a fixed seed per sample. In them every npn13G2 instance takes a Gaussian emitter area factor of 1 with a sigma of 10%, whatever its Nx, which scales its saturation current, junction capacitances and resistances together. An sg13_lv device varies its threshold (3.9 mV um for NMOS) and mobility with 1/sqrt(W L m), and its width and length by a few nm. An rppd resistor varies its sheet resistance (1.5%), width and length (0.01 um each). This leaves out any mismatch of current gain or Early voltage on its own, gradients and layout effects, and any gain in matching from a larger HBT, because the area factor does not shrink with Nx. A single npn13G2 pair thus has a VBE mismatch of about 3.7 mV rms at 25 C in this model, whatever its size. Separate instances draw separately, so a side built from N units in parallel averages its spread down by about the square root of N. The rppd spread shrinks with the square root of the area.

## Random jitter

`bench/noise.sp` builds the lane's front end (source, channel, 100 fF pads, termination and both limiter stages) loaded by four samplers and 30 fF a side, and two interpolators, one at code 0 and one at code 16, each loaded by two samplers, a divider and 40 fF a side. The bench's own source and control resistors are noiseless (`noisy=0`), so the noise comes from the IP, the bias and the channel.

A transient with 40 bits of PRBS7 gives the slew at every zero crossing after 1 ns, and the median magnitude is taken for the data and for each clock. Then `.noise` runs at the DC point with the data source at its common mode and every clock source at its mean, and writes the differential output noise at the sampler pins (data input, clock at code 0, clock at code 16) from 100 kHz to 100 GHz. The noise is integrated over that band. Below 100 kHz the loop follows the phase, and at 100 GHz every spectrum has fallen by more than a decade. Each path's jitter is its integrated noise over its slew, and data and clock are combined as a root sum of squares for each code. `rj_rms_ps` is the worse code.

The DC point is an approximation of the crossing. The limiter stages and the interpolator's buffer stages are balanced, as they are at a crossing. The interpolating pairs sit at their AC-coupled bias, so at code 0 the I pairs are balanced as at the real crossing, but the Q pairs are balanced too where at the real crossing they are steered fully and carry only their 200 uA bleeds. The differential noise of those bleeds is then missed, which we estimate at under 5% of the clock noise power. At code 16 both pairs are partly steered at the real crossing, and the share of the DAC tail noise that reaches the output is missed, under 5% of the power by the same estimate. The samplers and dividers sit at their balanced points, which is how their clock pairs stand at the crossing. The samplers' own decision noise is not in the figure.

At tt 39% of the clock noise power at code 0 lies below 300 MHz and 51% between 300 MHz and 10 GHz. The low part is the thermal noise of the 3 kohm rppd resistors that bias each interpolating pair's bases, filtered by the 120 fF coupling and 300 fF shunt capacitors (kT/C of about 0.1 mV rms per base) and amplified by the interpolator's DC gain. At 1 MHz the two I-pair base resistors give 0.26 uV/rtHz each at the output, out of 0.39 uV/rtHz in all. The upper part comes from the interpolating pairs, the core loads and the buffer stages.

## Sign-off figures

Every figure below comes from the schematic (kit models and the estimated wire loads), run with `signoff sim signoff/baltrack.toml BENCH --corner CORNER`.

| figure | tt | ss_hot | ss_cold | ff_cold | bench |
|---|---|---|---|---|---|
| window (setup + hold), ps | 0.80 | 2.59 | 1.09 | 0.58 | sampler |
| setup, ps | 5.53 | 7.73 | 6.77 | 4.86 | sampler |
| hold, ps | -4.73 | -5.14 | -5.68 | -4.28 | sampler |
| aperture (lead on the clock crossing), ps | 5.13 | 6.43 | 6.22 | 4.57 | sampler |
| sensitivity, mV differential | 0.56 | 4.02 | 5.58 | 0.54 | sampler |
| clock-to-q, ps | 7.70 | 10.26 | 8.64 | 5.82 | sampler |
| clock slew at the pins, code 0, mV/ps | 24.3 | 15.4 | 22.3 | 37.1 | sampler |
| random jitter, worse code, ps rms | 0.432 | 0.436 | 0.518 | 0.430 | noise |
| random jitter at code 0 and code 16, ps rms | 0.431, 0.432 | 0.409, 0.436 | 0.518, 0.491 | 0.421, 0.430 | noise |
| data path part, ps rms | 0.171 | 0.183 | 0.157 | 0.162 | noise |
| clock path part at code 0 and code 16, ps rms | 0.396, 0.397 | 0.366, 0.396 | 0.494, 0.466 | 0.388, 0.398 | noise |
| data noise, mV rms / slew, mV/ps | 4.15 / 24.2 | 3.09 / 16.9 | 4.29 / 27.3 | 5.35 / 32.9 | noise |
| clock noise at code 0, mV rms / slew, mV/ps | 9.03 / 22.8 | 5.48 / 15.0 | 10.05 / 20.4 | 14.10 / 36.3 | noise |
| clock noise at code 16, mV rms / slew, mV/ps | 7.88 / 19.9 | 4.89 / 12.4 | 8.79 / 18.9 | 12.11 / 30.4 | noise |
| CPU time of the deck, s | 87 | 93 | 94 | 105 | noise |

The window is the distance between the last clean setup offset and the first clean hold offset, so it is an upper bound within two steps (0.84 ps) of the true value. Every corner meets the 20 ps row by far. The split master moved the aperture from about 1.3 to 5.1 ps at tt, the same for all four samplers, and moved the clock-to-q by about 0.1 ps at most. The sensitivity fell at tt and ss_hot and rose at ss_cold, from 3.6 to 5.6 mV, and at ff_cold, from 0.25 to 0.54 mV. The sampler rows come from runs of `bench/sampler.sp` with the sign-off command on a copy of the tree, and the noise rows from the design with single Nx=2 master pairs, which has not been rerun.

The offset bench ran ten samples at tt (the sign-off command sets the seed of each sample) in `build/signoff/baltrack.sim.sampler_offset/spec/sampler_offset/tt_sample_1` to `tt_sample_10`. The offsets were -0.8, 0.8, -1.4, 2.7, -2.4, -0.6, 5.1, -0.2, 3.7 and -1.7 mV, with 0.6 to 0.9 mV of hysteresis between the two thresholds of each sample. Their mean is 0.5 mV and their sigma 2.5 mV, so the row's mean plus three sigma is 8.1 mV against 10 mV.

## Design problems met

**Race into the slave at the falling edge.** The first cut had even clock pairs (Nx=4 on both sides). A sine clock of 200 mV per side takes about 20 ps to steer a pair, so near the falling crossing both latches were partly open together. When the next bit was already at d, the master flipped during that time and the slave followed it. q then dropped by more than 100 mV in the hold phase at tt. At ss_hot, halving the hold pairs or lowering the master swing made q take the new bit outright, and the window bench then found no clean hold offset at all. The fix is the 2:1 clock pair described above. At the minimum clock amplitude (6.3 mV/ps at the crossing) this gives about 6 ps in which both latches hold. It also cut the window at ss_hot from 11.7 to 6.2 ps, because the master now regenerates before the slave opens. The cost is about 5 ps more clock-to-q.

**Output ripple at twice the clock rate.** The common emitter of each clock pair follows the rectified clock, about 80 mV at 200 mV per side. The tail's drain capacitance (0.29 pF for 40 units) draws its charging current through the pairs, so the current into the loads swings with it. At tt a steady q moves between about 255 and 370 mV differential over each clock period, lowest near the clock crossings. The tail unit fixes the ratio of capacitance to current, so a different tail current does not help. We kept the ripple and sized the swing so that the lowest differential level, from 25 ps after the edge until 20 ps before the next, stays above 250 mV at every corner.

**Clock edge reference.** The clock crossing at each sampler's own pins moved by about 1 ps with its latch state, because the clock input capacitance depends on which pairs conduct. The window bench therefore reads every data offset against the clock pins of the reference sampler, whose data is quiet at the test edge.

**Random jitter above its row.** The noise bench gives 0.43 ps at tt and up to 0.52 ps at ss_cold against 0.3 ps. About 0.4 to 0.5 ps of it is the clock path, that is the interpolator's own noise described above. The sampler cannot fix it. A trial on a scratch copy of the interpolator with both input capacitors 2.5 times larger (the same 1:3.5 divider) cut the clock noise at code 0 from 9.0 to 7.7 mV rms and the total to 0.396 ps at tt, because the pairs' own noise then takes over. Meeting the row needs less low-frequency gain or noise in the interpolator itself, which is that block's design. The row stays open.

**Offset three times its row.** With single Nx=2 pairs, ten samples at tt gave a mean of 0.1 mV and a sigma of 10.5 mV, so mean plus three sigma was 31.7 mV against 10 mV. The kit gives every npn13G2 instance one 10% area spread whatever its Nx, about 3.7 mV of VBE for one pair, and the same factor scales the emitter resistance, which drops about 29 mV at 2 mA in an Nx=2 device. We found the share of each part with the same ten seeds on scratch copies that set `mm_ok=0` on all but some devices. The master's data pair alone gave a sigma of 7.4 mV and its hold pair alone 5.5 mV, because the hold pair takes over the tail while the data pair still conducts and so counts at nearly full weight. Every device but those two gave 2.8 mV, and the master loads alone 2.3 mV. The fix splits the master's data and hold pairs into Nx=1 units and makes its loads ten times larger in area at the same 76 ohm. Six data units and six hold units a side gave 1.8 mV of sigma over nine samples, but the tenth sample's operating point did not converge. Four data units a side gave a sigma of 3.2 mV and 9.8 mV for the row, too close to its limit. Five data units a side give 2.5 mV and 8.1 mV. The cost is the data input, 42 fF per side where it was 17 fF, which the limiter sees four times over in the lane. Tail currents and the slave are unchanged.

**Window deck without an operating point at ss_hot.** With the split master the operating point of `bench/blocks/sampler_window.sp` at ss_hot did not converge from its balanced start, also with gmin stepping from the start (`noopiter`). The deck now gives ngspice a starting guess with q low in every sampler, as the data starts low, and converges at all four locked corners. The figures at tt are the same with and without the guess. The capacitance deck got the same guess, because at ff_cold its state with a balanced clock did not converge either. The split master is sensitive to this in other decks as well. In a scan of the offset deck's operating point over mismatch seeds 1 to 30, six data and six hold units a side failed at seed 4, and the present sizes converged at all thirty.

**The model-row fault does not reach the tolerance row.** We ran two tail slips. A master tail of 10 units where 40 are meant still leaves a working flip-flop. At tt it widens the window from 0.63 to 4.8 ps, raises the sensitivity from 1.3 to 27 mV and the clock-to-q from 7.7 to 12.6 ps (schematic, bench sampler, on a scratch copy of the tree with `tests/faults/sampler_master_tail_quarter.patch` applied). On the hand-made tt parameter file of the model tests (`tests/cases/model_params_tt.json`, an estimate and not a simulation), with these figures and 0.43 ps of random jitter, the model gives 0.62 UIpp against 0.68 UIpp with the good sampler. With 4 units the master's loop gain falls below one and it no longer holds its decision, q settles only after the falling edge, and the window deck finds no clean capture at all. The bench would then end with an error, which is no catch. On the same file a window of 50 ps still leaves 0.22 UIpp, while a sensitivity of 200 mV closes the eye altogether, so a fault on this row needs a sampler that has all but stopped working.

**Bench slips.** ngspice took a sum of integer parameters as slightly larger than the integer it equals, so `j < nref + ntest` held for the first hold frame and the frame took the setup branch. Frame bounds are now half-integers. In the control language `let d = q > 0` redirects the output to a file named `0`, so the first offset bisection never moved. The decisions are now made in `if` blocks. Vectors made after the first analysis live in that run's plot and vanish at the next run, so every vector that spans runs is made before the first analysis. The balanced DC point of the noise bench and the operating point of the window deck at ss_hot needed gmin stepping from the start (`noopiter`). With a coarse hold edge at +55 ps, it reached the pins just after +60 ps at ss_cold, outside the first search window for its crossing, which now reaches +100 ps.

## Block testbench figures

All figures come from the schematic (`spice/sampler.sp`) with the lane load on q: 20 fF of wire per side and one npn13G2 Nx=2 pair on a 2 mA tail standing in for a demux_1to2 data input. The rail comes through 0.5 ohm and 1 nH with 30 pF of MIM decoupling. The clock's common mode is made by an npn13G2 follower (Nx=2, 1.5 mA) from vcc - 0.2 V, which gives 1.44 V at tt.

| figure | tt | ss_hot | ss_cold | ff_cold | deck |
|---|---|---|---|---|---|
| window (setup + hold), ps | 2.1 | 4.9 | 2.1 | 1.5 | sampler_window |
| setup, ps | 12.0 | 15.9 | 12.6 | 9.7 | sampler_window |
| hold, ps | -9.9 | -11.0 | -10.5 | -8.2 | sampler_window |
| clock-to-q at the pins, ps | 9.6 | 11.6 | 10.8 | 7.8 | sampler_tran |
| q per side at 0.4 period after the edge, mV | 284 | 307 | 282 | 269 | sampler_tran |
| q lowest level, 25 ps after the edge to 20 ps before the next, mV | 280 | 255 | 274 | 259 | sampler_tran |
| bit errors, 200 and 100 mV per side (21 bits each) | 0, 0 | 0, 0 | 0, 0 | 0, 0 | sampler_tran |
| vcc current, mA | 8.35 | 8.18 | 7.67 | 8.66 | sampler_tran |
| smallest tail VDS, nominal levels, V | 0.570 | 0.583 | 0.329 | 0.615 | sampler_stress |
| smallest tail VDS, clock 0.1 V low, V | 0.476 | 0.490 | 0.236 | 0.520 | sampler_stress |
| largest HBT VCE, V | 1.26 | 1.21 | 1.32 | 1.30 | sampler_stress |
| largest sg13_lv VDS, V | 0.80 | 0.80 | 0.55 | 0.85 | sampler_stress |
| largest sg13_lv VGD, V | 0.33 | 0.29 | 0.27 | 0.42 | sampler_stress |
| largest sg13_lv VGS, V | 0.47 | 0.51 | 0.51 | 0.43 | sampler_stress |
| data input, fF per side | 41.8 | 48.9 | 47.3 | 35.8 | sampler_cin |
| clock input, fF per side | 58.6 | 69.0 | 59.9 | 52.7 | sampler_cin |

The ff_hot column of the design with single Nx=2 master pairs has not been rerun. With those pairs the data input was 17.3 fF per side at tt and 21.2 fF at ss_hot, and the clock input 60.0 and 70.3 fF. At ff_cold the capacitance deck prints one ngspice error (`inf, -0.1 out of range`) in the state with the clock high and the data positive, and that state still gives the same figures as its mirror state.

The stress deck runs three level cases. The first uses nominal levels. The second puts the clock's upper level at vcc - 0.3 V under data at vcc - 0.1 V, and the third puts the clock at vcc - 0.1 V with 300 mV per side and data at vcc - 0.3 V with 300 mV per side. Every case decides every bit correctly at every corner, checked in both the transparent and the hold phase.

## Running the decks

Each deck includes `header.spice` from the folder it runs in and the subcircuit by a path relative to the deck. From a run folder holding the kit's `.spiceinit`:

```
cp /tmp/headers/ss_hot.spice header.spice
PDK=ihp-sg13g2 PDK_ROOT=/opt/pdk ngspice -b $ROOT/bench/blocks/sampler_window.sp
```

The window deck takes about 40 to 130 CPU s a corner, the transient and stress decks about 10 to 20 s, and the capacitance deck about 10 s.
