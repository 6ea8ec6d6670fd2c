# Sampler

The sampler is a CML master-slave flip-flop built from two identical npn13G2 latches, each with a 4 mA sg13_lv tail (40 tail units) and 76 ohm rppd loads. The master is transparent while ck is low and the slave while ck is high, so d is captured on the rising edge and q changes about 10 ps after it. The data pairs are driven from collectors (the limiter for the master, the master for the slave) and the clock pairs directly by the lower-level clock, so no latch has a follower of its own. There is no offset trim.

Each clock pair is 2:1, with the hold side (Nx=4) twice the track side (Nx=2). This moves each latch's switching threshold about 18 mV towards holding, so around every clock crossing there is a short time in which both latches hold. The same sizing leaves ck_p and ck_n with equal loads (Nx=6 each).

## Using it

| port | level | note |
|---|---|---|
| d_p, d_n | upper CML | 200 mV per side nominal, 100 mV per side still resolves |
| ck_p, ck_n | lower CML | rising edge when ck_p goes above ck_n |
| q_p, q_n | upper CML | 270 to 310 mV per side, valid from about 10 ps after the rising edge until the next one |
| vcc, gnd, vbn | | 8.4 mA from vcc at tt |

D1 and E1 are the same subcircuit with ck_p and ck_n swapped, so they capture on the falling edge of their clock. The effective sampling instant sits 7 to 9 ps before the clock crossing at the pins (the midpoint between the setup and hold limits below). All four samplers share this offset, so the data-to-edge spacing is unchanged.

Each instance loads its clock net with about 60 fF per side at tt (70 fF at ss_hot). Most of this is the diffusion charge of the 4 mA clock pairs. The data input is about 17 fF per side (21 fF at ss_hot). Both figures are small-signal at 4.977 GHz with the other side driven in antiphase, the largest over six static clock and data states, and include the pin wire estimates inside the block.

## How the window is measured

`bench/blocks/sampler_window.sp` runs three samplers on one sine clock of 200 mV per side and data of 200 mV per side with 35 ps edges through 50 ohm. A reference sampler sets the nominal clock-to-q delay. The setup sampler sees one data edge at a chosen offset from the test clock edge. The hold sampler sees data that changed half a period earlier change back at a chosen offset. A capture counts as clean when q crosses zero no later than 5 ps after the nominal delay and keeps at least half the reference swing until just before the next rising edge. Both offsets are found by bisection (0.31 ps resolution) and are read as the data crossing at the sampler's pins less the clock crossing at the reference sampler's pins. Setup plus hold is the window.

The criterion sets the number. Using modified copies of the same deck at tt and ss_hot, a 2 ps push-out limit gives 5.2 and 9.9 ps, and a 10 ps limit gives 3.4 and 4.0 ps. With 100 mV per side of data and the 5 ps limit, the window is 5.2 ps at tt and 7.7 ps at ss_hot.

## Design problems met

**Race into the slave at the falling edge.** The first cut had even clock pairs (Nx=4 on both sides). A sine clock of 200 mV per side takes about 20 ps to steer a pair, so near the falling crossing both latches were partly open together. When the next bit was already at d, the master flipped during that time and the slave followed it. q then dropped by more than 100 mV in the hold phase at tt. At ss_hot, halving the hold pairs or lowering the master swing made q take the new bit outright, and the window bench then found no clean hold offset at all. The fix is the 2:1 clock pair described above. At the minimum clock amplitude (6.3 mV/ps at the crossing) this gives about 6 ps in which both latches hold. It also cut the window at ss_hot from 11.7 to 6.2 ps, because the master now regenerates before the slave opens. The cost is about 5 ps more clock-to-q.

**Output ripple at twice the clock rate.** The common emitter of each clock pair follows the rectified clock, about 80 mV at 200 mV per side. The tail's drain capacitance (0.29 pF for 40 units) draws its charging current through the pairs, so the current into the loads swings with it. At tt a steady q moves between about 255 and 370 mV differential over each clock period, lowest near the clock crossings. The tail unit fixes the ratio of capacitance to current, so a different tail current does not help. We kept the ripple and sized the swing so that the lowest differential level, from 25 ps after the edge until 20 ps before the next, stays above 250 mV at every corner.

**Clock edge reference.** The clock crossing at each sampler's own pins moved by about 1 ps with its latch state, because the clock input capacitance depends on which pairs conduct. The window bench therefore reads every data offset against the clock pins of the reference sampler, whose data is quiet at the test edge.

## Measured figures

All figures come from the schematic (`spice/sampler.sp`) with the lane load on q: 20 fF of wire per side and one npn13G2 Nx=2 pair on a 2 mA tail standing in for a demux_1to2 data input. The rail comes through 0.5 ohm and 1 nH with 30 pF of MIM decoupling. The clock's common mode is made by an npn13G2 follower (Nx=2, 1.5 mA) from vcc - 0.2 V, which gives 1.44 V at tt.

| figure | tt | ss_hot | ss_cold | ff_cold | ff_hot | deck |
|---|---|---|---|---|---|---|
| window (setup + hold), ps | 3.7 | 6.2 | 3.7 | 2.8 | 4.6 | sampler_window |
| setup, ps | 9.4 | 11.5 | 9.8 | 8.2 | 9.6 | sampler_window |
| hold, ps | -5.7 | -5.4 | -6.1 | -5.4 | -5.0 | sampler_window |
| clock-to-q at the pins, ps | 9.6 | 11.5 | 10.8 | 7.8 | 8.0 | sampler_tran |
| q per side at 0.4 period after the edge, mV | 284 | 307 | 282 | 269 | 279 | sampler_tran |
| q lowest level, 25 ps after the edge to 20 ps before the next, mV | 280 | 253 | 274 | 259 | 268 | sampler_tran |
| bit errors, 200 and 100 mV per side (21 bits each) | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | sampler_tran |
| vcc current, mA | 8.35 | 8.18 | 7.67 | 8.66 | 8.84 | sampler_tran |
| smallest tail VDS, nominal levels, V | 0.570 | 0.582 | 0.329 | 0.615 | 0.879 | sampler_stress |
| smallest tail VDS, clock 0.1 V low, V | 0.476 | 0.489 | 0.236 | 0.520 | 0.785 | sampler_stress |
| largest HBT VCE, V | 1.25 | 1.18 | 1.31 | 1.29 | 1.16 | sampler_stress |
| largest sg13_lv VDS, V | 0.80 | 0.80 | 0.55 | 0.85 | 1.10 | sampler_stress |
| largest sg13_lv VGD, V | 0.33 | 0.29 | 0.27 | 0.42 | 0.68 | sampler_stress |
| largest sg13_lv VGS, V | 0.47 | 0.51 | 0.51 | 0.43 | 0.43 | sampler_stress |
| data input, fF per side | 17.3 | 21.2 | 19.3 | 14.4 | 14.3 | sampler_cin |
| clock input, fF per side | 60.0 | 70.3 | 61.7 | 54.0 | 56.8 | sampler_cin |

The stress deck runs three level cases. The first uses nominal levels. The second puts the clock's upper level at vcc - 0.3 V under data at vcc - 0.1 V, and the third puts the clock at vcc - 0.1 V with 300 mV per side and data at vcc - 0.3 V with 300 mV per side. Every case decides every bit correctly at every corner, checked in both the transparent and the hold phase.

## Running the decks

Each deck includes `header.spice` from the folder it runs in and the subcircuit by a path relative to the deck. From a run folder holding the kit's `.spiceinit`:

```
cp /tmp/headers/ss_hot.spice header.spice
PDK=ihp-sg13g2 PDK_ROOT=/opt/pdk ngspice -b $ROOT/bench/blocks/sampler_window.sp
```

The window deck takes about 40 s a corner, the transient and stress decks about 20 to 30 s, and the capacitance deck a few seconds.
