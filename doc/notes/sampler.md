# Sampler

The sampler is a CML master-slave flip-flop built from two npn13G2 latches, each with a 4 mA sg13_lv tail (40 tail units) and 76 ohm rppd loads. The master is transparent while ck is low and the slave while ck is high, so d is captured on the rising edge and q changes about 10 ps after it. The data pairs are driven from collectors (the limiter for the master, the master for the slave) and the clock pairs directly by the lower-level clock, so no latch has a follower of its own. There is no offset trim.

The master sets the offset, so its data and hold pairs are built from separate Nx=1 units, five a side in the data pair and six a side in the hold pair, and its loads are 12 by 3.24 um where the slave's are 4 by 0.9 um. The kit draws one area spread per npn13G2 instance, so each side averages the spread of its units, and the larger loads match better. The units of both sides are meant to be drawn interleaved. The slave keeps single Nx=2 pairs, because it only ever sees the master's full swing.

The clock reaches the clock pairs through 600 fF MIM capacitors. A divider of 2 and 3 kohm on vcc holds both clock bases at 0.6 of vcc through 2 kohm each, so the tails sit one base-emitter drop under that level, whatever the common mode of the clock that drives the pins. The coupling corner is 120 MHz, far below the 4.977 GHz clock.

Each clock pair is 2:1, with the hold side (Nx=4) twice the track side (Nx=2). This moves each latch's switching threshold about 18 mV towards holding, so around every clock crossing there is a short time in which both latches hold. The same sizing leaves ck_p and ck_n with equal loads (Nx=6 each).

## Using it

| port | level | note |
|---|---|---|
| d_p, d_n | upper CML | 200 mV per side nominal, 100 mV per side still resolves |
| ck_p, ck_n | lower CML, coupled through capacitors | rising edge when ck_p goes above ck_n; any common mode the clock driver gives |
| q_p, q_n | upper CML | 270 to 310 mV per side, valid from about 10 ps after the rising edge until the next one |
| vcc, gnd, vbn | | 8.9 mA from vcc at tt, 0.5 mA of it in the clock bias divider |

D1 and E1 are the same subcircuit with ck_p and ck_n swapped, so they capture on the falling edge of their clock. With the interpolator's clock at the pins the effective sampling instant sits about 5 ps before the clock crossing at tt and 6.4 ps at ss_hot (the aperture in the sign-off table below). All four samplers share this lead, so the data-to-edge spacing is unchanged. Those figures come from the design with the clock on the bases directly. The coupling capacitors add a lead of about 1 ps, the same for all four samplers (the block window deck's setup limit moved from 12.0 to 13.2 ps at tt).

Each instance loads its clock net with about 59 fF per side at tt (66 fF at ss_hot). Most of this is the diffusion charge of the 4 mA clock pairs, seen through the coupling capacitors. The data input is about 42 fF per side (49 fF at ss_hot), where the single Nx=2 data pair gave 17 fF (21 fF). Most of it is the junction capacitance of the ten data units, which counts about twice on the side that is switched off, because the common emitter follows the side that conducts. Both figures are small-signal at 4.977 GHz with the other side driven in antiphase, the largest over six static clock and data states, and include the pin wire estimates inside the block.

## Window and sensitivity

`bench/sampler.sp` is the sign-off bench. The data interpolator, at code 0 and fed by quadrature clocks of 400 mVppd EMF through 50 ohm per side, clocks D0 and D1 with a divider and 40 fF of wire a side on its output, as in the lane. Each sampler's q carries 20 fF a side and a `demux_1to2` clocked by the divider. The data reaches both samplers through 50 ohm per side and 30 fF of wire, with raised-cosine edges of 40 ps from rail to rail at 350 mV per side, which is the shape of the lane's eye at the sampler input. Both rails come through 0.5 ohm and 1 nH with MIM decoupling on the die side.

One transient run is a row of frames of two clock periods each. The first rising edge of a frame drives q low, and the second is the test edge. A reference frame raises d one UI ahead of the test edge and sets the nominal clock-to-q and the reference swing. A setup frame raises d at a swept offset from the test edge, and a hold frame drops d at a swept offset after raising it half a period earlier. A capture counts as clean when q is low at the test edge, crosses zero no later than 5 ps after the nominal clock-to-q, and holds at least half the reference swing at 0.45 and 0.9 of a period after the edge. This is the criterion of the older sine-clock deck with one condition added, because a first edge that did not resolve would otherwise let the test pass for free.

Offsets are read at the pins, as the data crossing less the clock crossing of the same test edge. The setup limit is the latest clean setup offset below the earliest failing one, and the hold limit is the earliest clean hold offset above the latest failing one. The window is the hold limit less the setup limit, and the aperture is how far their midpoint leads the clock crossing. For example, at tt the setup limit lies at -5.53 ps and the hold limit at -4.73 ps, which gives a window of 0.80 ps and an aperture of 5.13 ps.

Sensitivity frames send one high bit of 1 UI among low bits of the same level, centred on the aperture found in the first run, with the same edges. The level is the differential step of the data sources, which the pins reach on the bit's plateau. The sensitivity is the smallest clean level above the largest failing one, by the same criterion, so the kickback of both samplers at the clock edge counts against it. The deck first read the level at the pins at the sampling instant, where that kickback sits, and with the extracted interpolators at ss_cold a clean frame read -0.17 mV there. A frame passes only when the low bits before it are decided low and the high bit high, so both polarities are tested at the level given. The lane's eye measurement takes it as its threshold.

Every frame leaves a line in the log (`sampler_window setup|hold|level RUN X Q_BEFORE Q_DEADLINE Q_LATE Q_END`), and `baltrack/sampler.py` grades the record and prints the figures. The deck itself only steers. Its first run sweeps setup offsets from -56 to +4 ps and hold offsets from -20 to +40 ps in 15 ps steps, and levels from 1.5 to 122 mV per side in steps of three. Each of the next two runs puts five tests between the last pass and the first failure of the run before, which leaves a resolution of 0.42 ps and about 3% in level. A sweep that finds no pass or no failure is widened by one step, and the record then shows the missing bracket, which fails the measurement.

The older `bench/blocks/sampler_window.sp` stays as a block testbench. It clocks three samplers from a sine of 200 mV per side (6.3 mV/ps at the crossing) and gives a window of 2.1 ps at tt. The interpolator's clock crosses at 15 to 36 mV/ps, so the sign-off window is several times smaller.

## Offset with mismatch

`bench/sampler_offset.sp` runs one sampler with its lane load, clocked by a 4.977 GHz sine of 300 mVpp a side through 50 ohm on a follower's level. The interpolator is left out here, because its mismatch only moves the clock phase and its transient would make ten samples cost several minutes each. Each run sends a large high bit, a small level a, a large low bit and a small level b, one bit a clock period. Two bisections (ten halvings from plus and minus 60 mV) move a and b until the decision flips. The threshold after a high history and the one after a low history differ by the sampler's hysteresis, under 1 mV, and their mean is printed as `offset_mv`. A positive offset means the sampler needs a positive differential input to decide high. Levels are read at the pins 30 ps before the clock crossing, where they have settled.

With `samples` set, the sign-off command loads the kit's mismatch libraries (`hbt_typ_mismatch`, `mos_tt_mismatch`, `res_typ_mismatch`, `cap_typ_mismatch`) with a fixed seed per sample. In them every npn13G2 instance takes a Gaussian emitter area factor of 1 with a sigma of 10%, whatever its Nx, which scales its saturation current, junction capacitances and resistances together. An sg13_lv device varies its threshold (3.9 mV um for NMOS) and mobility with 1/sqrt(W L m), and its width and length by a few nm. An rppd resistor varies its sheet resistance (1.5%), width and length (0.01 um each). This leaves out any mismatch of current gain or Early voltage on its own, gradients and layout effects, and any gain in matching from a larger HBT, because the area factor does not shrink with Nx. A single npn13G2 pair thus has a VBE mismatch of about 3.7 mV rms at 25 C in this model, whatever its size. Separate instances draw separately, so a side built from N units in parallel averages its spread down by about the square root of N. The rppd spread shrinks with the square root of the area.

## Random jitter

The noise bench and its method are described in the "Random jitter" section of `doc/notes/phase_interpolator.md`. The samplers' own noise, at their clock and data inputs, is a few hundredths of a picosecond there, against about 0.16 ps from the limiter's first stage and 0.1 to 0.2 ps from the interpolator.

## Sign-off figures

Every figure below comes from the sampler deck that bench `model` runs, in the CI run named in the README, with the sampler and every block on its schematic and both interpolators in `clock_pair` from the drawn block's extraction, the sampler clocked by the data interpolator through its coupling capacitors.

| figure | tt | ss_hot | ss_cold | ff_cold | bench |
|---|---|---|---|---|---|
| window (setup + hold), ps | 0.70 | 2.12 | 1.03 | 0.46 | sampler |
| setup, ps | 6.19 | 8.92 | 7.32 | 5.10 | sampler |
| hold, ps | -5.49 | -6.80 | -6.29 | -4.65 | sampler |
| aperture (lead on the clock crossing), ps | 5.84 | 7.86 | 6.81 | 4.88 | sampler |
| sensitivity, mV differential step of the sources | 3.00 | 3.83 | 2.58 | 1.73 | sampler |
| clock-to-q, ps | 7.39 | 9.91 | 8.46 | 5.46 | sampler |
| clock slew at the pins, code 0, mV/ps | 22.9 | 14.9 | 20.9 | 32.4 | sampler |

The window is the distance between the last clean setup offset and the first clean hold offset, so it is an upper bound within two steps (0.84 ps) of the true value. Every corner meets the 20 ps row by far. The split master had moved the aperture from about 1.3 to 5.1 ps at tt, the same for all four samplers. With the clock coupled through capacitors and the real clock pair in the bench, the aperture at tt was 5.70 ps and the sensitivity, then read at the pins, 0.89 mV, against 5.13 ps and 0.56 mV before (runs of `bench/sampler.sp` with the sign-off command on a copy of the tree, schematic interpolators). The deck now runs at a 3 ps step cap, which moves the window by up to two steps of its sweeps (`doc/design_notes.md`).

The offset bench ran ten samples at tt (the sign-off command sets the seed of each sample) in `build/signoff/baltrack.sim.sampler_offset/spec/sampler_offset/tt_sample_1` to `tt_sample_10`, with the coupled clock. The offsets were -2.80, -0.09, 2.81, -2.73, 1.41, 3.21, -6.55, 2.06, -0.88 and 1.44 mV for samples 1 to 10. Their mean is -0.2 mV and their sigma 3.1 mV, so the row's worse end, mean less three sigma, is -9.4 mV against 10 mV. With the clock on the bases directly the same bench gave -0.8, 0.8, -1.4, 2.7, -2.4, -0.6, 5.1, -0.2, 3.7 and -1.7 mV, a sigma of 2.5 mV and 8.1 mV for the row. A sigma from ten samples is itself uncertain by about a quarter, and the six new instances may also change which spreads each sample draws for the others. We have not separated the two. The margin to the row is now 0.6 mV.

## Design problems met

**Race into the slave at the falling edge.** The first cut had even clock pairs (Nx=4 on both sides). A sine clock of 200 mV per side takes about 20 ps to steer a pair, so near the falling crossing both latches were partly open together. When the next bit was already at d, the master flipped during that time and the slave followed it. q then dropped by more than 100 mV in the hold phase at tt. At ss_hot, halving the hold pairs or lowering the master swing made q take the new bit outright, and the window bench then found no clean hold offset at all. The fix is the 2:1 clock pair described above. At the minimum clock amplitude (6.3 mV/ps at the crossing) this gives about 6 ps in which both latches hold. It also cut the window at ss_hot from 11.7 to 6.2 ps, because the master now regenerates before the slave opens. The cost is about 5 ps more clock-to-q.

**Output ripple at twice the clock rate.** The common emitter of each clock pair follows the rectified clock, about 80 mV at 200 mV per side. The tail's drain capacitance (0.29 pF for 40 units) draws its charging current through the pairs, so the current into the loads swings with it. At tt a steady q moves between about 255 and 370 mV differential over each clock period, lowest near the clock crossings. The tail unit fixes the ratio of capacitance to current, so a different tail current does not help. We kept the ripple and sized the swing so that the lowest differential level, from 25 ps after the edge until 20 ps before the next, stays above 250 mV at every corner.

**Clock edge reference.** The clock crossing at each sampler's own pins moved by about 1 ps with its latch state, because the clock input capacitance depends on which pairs conduct. The window bench therefore reads every data offset against the clock pins of the reference sampler, whose data is quiet at the test edge.

**Random jitter above its row.** The noise bench gives 0.43 ps at tt and up to 0.52 ps at ss_cold against 0.3 ps. About 0.4 to 0.5 ps of it is the clock path, that is the interpolator's own noise described above. The sampler cannot fix it. A trial on a scratch copy of the interpolator with both input capacitors 2.5 times larger (the same 1:3.5 divider) cut the clock noise at code 0 from 9.0 to 7.7 mV rms and the total to 0.396 ps at tt, because the pairs' own noise then takes over. Meeting the row needs less low-frequency gain or noise in the interpolator itself, which is that block's design. The row stays open.

**Offset three times its row.** With single Nx=2 pairs, ten samples at tt gave a mean of 0.1 mV and a sigma of 10.5 mV, so mean plus three sigma was 31.7 mV against 10 mV. The kit gives every npn13G2 instance one 10% area spread whatever its Nx, about 3.7 mV of VBE for one pair, and the same factor scales the emitter resistance, which drops about 29 mV at 2 mA in an Nx=2 device. We found the share of each part with the same ten seeds on scratch copies that set `mm_ok=0` on all but some devices. The master's data pair alone gave a sigma of 7.4 mV and its hold pair alone 5.5 mV, because the hold pair takes over the tail while the data pair still conducts and so counts at nearly full weight. Every device but those two gave 2.8 mV, and the master loads alone 2.3 mV. The fix splits the master's data and hold pairs into Nx=1 units and makes its loads ten times larger in area at the same 76 ohm. Six data units and six hold units a side gave 1.8 mV of sigma over nine samples, but the tenth sample's operating point did not converge. Four data units a side gave a sigma of 3.2 mV and 9.8 mV for the row, too close to its limit. Five data units a side give 2.5 mV and 8.1 mV. The cost is the data input, 42 fF per side where it was 17 fF, which the limiter sees four times over in the lane. Tail currents and the slave are unchanged.

**Window deck without an operating point at ss_hot.** With the split master the operating point of `bench/blocks/sampler_window.sp` at ss_hot did not converge from its balanced start, also with gmin stepping from the start (`noopiter`). The deck now gives ngspice a starting guess with q low in every sampler, as the data starts low, and converges at all four locked corners. The figures at tt are the same with and without the guess. The capacitance deck got the same guess, because at ff_cold its state with a balanced clock did not converge either. With the coupled clock the window deck's guess made the operating point fail at tt, while without any guess every master settles low at all four corners, so the window deck has none now. The stress deck's guess was lowered by 0.1 V (m_p 1.9 V, m_n 2.2 V), which converges at all four corners. The split master is sensitive to this in other decks as well. In a scan of the offset deck's operating point over mismatch seeds 1 to 30, six data and six hold units a side failed at seed 4, and the present sizes converged at all thirty.

**Tails under 0.3 V at ss_cold.** With the clock straight on the clock pairs, each tail sat one base-emitter drop under the clock's lower level, and that level is itself a follower's drop under the interpolator's collectors. At ss_cold both drops are largest and the rail is lowest. The interpolator's output common mode is about 1.27 V there, which left 0.311 V on the tails with the lane's IR drop (`bench/blocks/sampler_powerup.sp`), and the stress deck's case with the clock 0.1 V lower gave 0.236 V. Raising the clock's common mode belongs to the interpolator, whose followers cannot gain a drop. The fix couples the clock through 600 fF MIM capacitors and sets the clock bases at 0.6 of vcc from a 2 and 3 kohm divider, through 2 kohm each. The tails then sit at 0.425 V at ss_cold in the stress deck and at 0.427 V behind the real interpolator, whatever level the clock arrives at. A higher ratio gains tail voltage and costs clock pair VCE, which is 0.70 V at its smallest (ss_cold). The bases follow vcc through the divider while the rails ramp, and the power-up deck finds at most 1.15 V of VCE and 0.97 V on a tail unit from rails-up. The cost is 0.5 mA from vcc for the divider, 1.2 mW a sampler, and a lead of about 1 ps on the clock. The window widened from 2.13 to 2.45 ps at tt and from 4.88 to 5.81 ps at ss_hot in the block window deck, most likely because the capacitors pass only about 90% of the clock swing.

**The model-row fault does not reach the tolerance row.** We ran two tail slips. A master tail of 10 units where 40 are meant still leaves a working flip-flop. At tt it widens the window from 0.63 to 4.8 ps, raises the sensitivity from 1.3 to 27 mV and the clock-to-q from 7.7 to 12.6 ps (schematic, bench sampler, on a scratch copy of the tree with `tests/faults/sampler_master_tail_quarter.patch` applied). On the hand-made tt parameter file of the model tests (`tests/cases/model_params_tt.json`, an estimate and not a simulation), with these figures and 0.43 ps of random jitter, the model gives 0.62 UIpp against 0.68 UIpp with the good sampler. With 4 units the master's loop gain falls below one and it no longer holds its decision, q settles only after the falling edge, and the window deck finds no clean capture at all. The bench would then end with an error, which is no catch. On the same file a window of 50 ps still leaves 0.22 UIpp, while a sensitivity of 200 mV closes the eye altogether, so a fault on this row needs a sampler that has all but stopped working.

**Bench slips.** ngspice took a sum of integer parameters as slightly larger than the integer it equals, so `j < nref + ntest` held for the first hold frame and the frame took the setup branch. Frame bounds are now half-integers. In the control language `let d = q > 0` redirects the output to a file named `0`, so the first offset bisection never moved. The decisions are now made in `if` blocks. Vectors made after the first analysis live in that run's plot and vanish at the next run, so every vector that spans runs is made before the first analysis. The balanced DC point of the noise bench and the operating point of the window deck at ss_hot needed gmin stepping from the start (`noopiter`). With a coarse hold edge at +55 ps, it reached the pins just after +60 ps at ss_cold, outside the first search window for its crossing, which now reaches +100 ps.

## Block testbench figures

All figures come from the schematic (`spice/sampler.sp`) with the lane load on q: 20 fF of wire per side and one npn13G2 Nx=2 pair on a 2 mA tail standing in for a demux_1to2 data input. In the window, transient and capacitance decks the rail comes through 0.5 ohm and 1 nH with 30 pF of MIM decoupling. The stress deck has the lane's 150 pF and a DC sink on the die side of the package resistor for the rest of the lane's current, so the sampler sees the lane's IR drop. The clock comes from an npn13G2 follower (Nx=2, 1.5 mA) from vcc - 0.2 V, which gives 1.44 V at tt. The power-up deck clocks D0 and D1 from the real interpolator at code 0, with the real bias and divider, and ramps both rails over 4 ns through the package path as the lane does. Its figures are read from the moment both rails reach 90% (about 3.5 ns), and the tail voltage from the lane's first data bit (6.43 ns).

| figure | tt | ss_hot | ss_cold | ff_cold | deck |
|---|---|---|---|---|---|
| window (setup + hold), ps | 2.45 | 5.81 | 2.15 | 1.55 | sampler_window |
| setup, ps | 13.2 | 17.1 | 13.8 | 10.9 | sampler_window |
| hold, ps | -10.8 | -11.3 | -11.7 | -9.4 | sampler_window |
| clock-to-q at the pins, ps | 9.0 | 10.8 | 10.6 | 7.2 | sampler_tran |
| q per side at 0.4 period after the edge, mV | 291 | 307 | 302 | 274 | sampler_tran |
| q lowest level, 25 ps after the edge to 20 ps before the next, mV | 281 | 255 | 288 | 271 | sampler_tran |
| bit errors, 200 and 100 mV per side (21 bits each) | 0, 0 | 0, 0 | 0, 0 | 0, 0 | sampler_tran |
| vcc current, mA | 8.89 | 8.51 | 8.44 | 9.30 | sampler_tran |
| smallest tail VDS, V (`tail_vds_min_v`) | 0.554 | 0.489 | 0.425 | 0.604 | sampler_stress |
| its margin to 0.3 V, V (`tail_margin_v`) | 0.254 | 0.189 | 0.125 | 0.304 | sampler_stress |
| largest HBT VCE, V | 1.15 | 1.17 | 1.18 | 1.17 | sampler_stress |
| smallest HBT VCE, V (a data pair) | 0.351 | 0.247 | 0.405 | 0.424 | sampler_stress |
| smallest clock pair VCE, V | 0.745 | 0.782 | 0.696 | 0.757 | sampler_stress |
| largest sg13_lv VDS, V | 0.68 | 0.61 | 0.55 | 0.73 | sampler_stress |
| largest sg13_lv VGD, V | 0.21 | 0.10 | 0.08 | 0.31 | sampler_stress |
| largest sg13_lv VGS, V | 0.47 | 0.51 | 0.51 | 0.43 | sampler_stress |
| largest HBT VCE from rails-up, V | 1.14 | 1.15 | 1.14 | 1.15 | sampler_powerup |
| largest sg13_lv voltage from rails-up, V | 0.85 | 0.82 | 0.63 | 0.97 | sampler_powerup |
| smallest tail VDS from the first data bit, V | 0.563 | 0.516 | 0.427 | 0.623 | sampler_powerup |
| data input, fF per side | 41.0 | 46.8 | 46.6 | 35.4 | sampler_cin |
| clock input, fF per side | 58.9 | 65.7 | 61.3 | 53.2 | sampler_cin |

With the clock on the bases directly the same decks gave a window of 2.13, 4.88, 2.13 and 1.52 ps (tt, ss_hot, ss_cold, ff_cold), and the older stress deck, without the lane's IR drop, gave smallest tail voltages of 0.476, 0.490, 0.236 and 0.520 V, the ss_hot figure from two of its three cases. The power-up deck gave 0.311 V at ss_cold. The ff_hot column of the design with single Nx=2 master pairs has not been rerun. With those pairs the data input was 17.3 fF per side at tt and 21.2 fF at ss_hot, and the clock input 60.0 and 70.3 fF. At ff_cold the capacitance deck prints one ngspice error (`inf, -0.1 out of range`) in the state with the clock high and the data positive, and that state still gives the same figures as its mirror state.

The smallest HBT VCE belongs to an upper data pair, whose on device has its base at the data's high level and its collector one swing under vcc. It does not depend on the clock and was 0.231 to 0.253 V at ss_hot before the coupled clock as well, under the 0.4 V at which the npn13G2 model's stated range ends.

The stress deck runs three level cases. The first uses nominal levels. The second puts the clock's upper level at vcc - 0.3 V under data at vcc - 0.1 V, and the third puts the clock at vcc - 0.1 V with 300 mV per side and data at vcc - 0.3 V with 300 mV per side. Every case decides every bit correctly at every corner, checked in both the transparent and the hold phase, and a case that stops before its figures makes the deck print an error and no figures. The power-up deck sends four ones and four zeros at a time and checks that each sampler's q crosses zero as often as the data after the first data bit, give or take one (`samplers_decide`).

At the hot crossings with fast npn13G2 (ff_hot_low, ff_hot_split, ff_slow_passives and sf_hot_low) one case of the stress deck stops at its operating point in the deck's own clock follower (`xqckref`), so the deck reports itself incomplete there, as it did at three of them before. At the locked ss_hot the older deck stopped the same way in its third case, and the present deck completes.

## Running the decks

Each deck includes `header.spice` from the folder it runs in and the subcircuit by a path relative to the deck. From a run folder holding the kit's `.spiceinit`:

```
cp /tmp/headers/ss_hot.spice header.spice
PDK=ihp-sg13g2 PDK_ROOT=/opt/pdk ngspice -b $ROOT/bench/blocks/sampler_window.sp
```

The window deck takes about 50 to 100 CPU s a corner, the power-up deck 75 to 95 s, the transient and stress decks about 15 to 35 s, and the capacitance deck about 10 to 20 s.
