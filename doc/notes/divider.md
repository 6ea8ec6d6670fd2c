# Divider

## Design

The divider is a static CML divide-by-two built from two npn13G2 latches, a master and a slave, in a loop with one inversion. Each latch has a data pair, a cross-coupled hold pair and a clock pair over a 0.6 mA tail (six tail units), with 500 ohm rppd loads that give 300 mV per side at the upper level. The master is transparent while ck is high and takes the slave's inverted output. The slave is transparent while ck is low and takes the master's output. The clock pairs are driven directly by the lower-level clock, and the data pairs directly by the other latch's collectors.

Four npn13G2 followers (Nx=1) turn the latch outputs into lower-level clocks. Each sinks about 1 mA into a 1.45 kohm rppd, so the outputs sit one base-emitter drop under the upper level (1.49 V at tt). The followers take 4 of the 5.4 mA the block draws at tt, and they set the falling edge, since a follower that turns off leaves only its resistor to discharge the load.

In each clock pair the hold-side transistor is Nx=3 and the track side Nx=1. At a balanced clock the hold side then carries three quarters of the current, so each latch holds for about 30 mV either side of the crossing, and there is a short time around every crossing in which neither latch is transparent. Since ck_p drives the master's track side and the slave's hold side (and ck_n the reverse), both clock pins see the same load.

## Using it

| port | level | note |
|---|---|---|
| ck_p, ck_n | lower CML | 200 mV per side or more, about 29 fF per side at tt |
| i_p, i_n | lower CML | master output, changes after every rising ck crossing |
| q_p, q_n | lower CML | slave output, changes after every falling ck crossing |
| vcc, gnd, vbn | | 5.4 mA from vcc at tt, 4.5 to 6.4 mA over the corners |

q is i delayed by half an input period, which is 90 degrees of the output (100.5 ps at 4.977 GHz in, 201 ps at 2.488 GHz in). At tt with the full bench load, i crosses 48 ps after the rising clock crossing at the pins and q 149 ps after it, at 4.977 GHz in.

The divider has no reset, so the state it starts in is not defined. Every output is then either in phase with its nominal waveform or inverted, and i and q always flip together, so the lane's bit map sees a uniform rotation of the word. In simulation the symmetric operating point is metastable. Our benches start one latch off balance with an `.ic` so that every run begins in the same state, although at tt a deck without it also starts within 0.3 ns.

The clock input is the same with or without output load (28.9 fF loaded against 29.0 fF unloaded at tt), so the dummy divider on clk_e matches the real one whatever its outputs drive.

When a demux_1to4 takes its ck2 from the first divider's i, the second divider's q crosses 250 ps after the ck2 rising edge at tt, close to the 220 ps ck4 window centre in the demux notes (Clock phase of ck4). Its i crosses only 48 ps after that edge, about 29 ps after the demultiplexer's capture instant. Either state of the second divider lands on the same point of the ck2 period.

## Design problems met

**Race-through at slow clock edges.** The first cut had equal Nx=1 clock pairs. With a sine clock of 200 mV per side both latches are partly transparent near each crossing, and the slave's new output reached the master before it had gone into hold. At 2.488 GHz in this made i and q sag by up to 70 mV differential each time their latch went into hold, and at ff_hot with a 1 GHz input the loop ran through several times per clock and the output came out at 1.6 times the input frequency (0.5 GHz failed the same way). Making the hold side of each clock pair Nx=3 gives the dead band described above. The divider now divides from 0.5 to 8 GHz at every corner, and the sag is gone. The cost is about 9 fF more input capacitance per side and 6 ps more delay.

**Output load heavier than planned.** The lane hangs eight demux_1to2 clock inputs (38 fF per side at tt, 43 fF at ss_hot, each including its wire) and 300 um of wire on the second divider's i, about 400 fF per side, twice the 240 fF first assumed. The benches now put that load on every output of both dividers. With the 1 mA followers the edges grow to 65 ps at tt and 77 ps at ss_hot (20 to 80 percent), and the swing stays above 280 mV per side at 2.488 GHz out. The nets in the lane that toggle at 2.488 GHz carry at most about 170 fF per side, so we kept 1 mA per follower.

**Edge measurement caught the sag.** The 20 to 80 percent edge was first measured from the clock crossing forward. The clock pair starts to steer before the crossing, and with the old sag the 80 percent level was crossed twice, which gave a 208 ps fall time at ff_hot. The transient bench now searches back from the crossing of i for the last crossing of the start level.

**Kit messages.** The rppd models print a `vmax` warning and the HBT model a NaN temperature note while the operating point is found by gmin stepping. Neither appears once the transient starts.

## Measured figures

All figures come from the schematic (`spice/divider.sp`). The clock is a sine of 200 mV per side (peak to peak) through 50 ohm per side, with its common mode taken from an npn13G2 follower whose base sits at vcc - 0.2 V (1.45 V at tt). The first divider's i and q each drive a real divider, and every output of both dividers carries 344 fF (eight demux_1to2 clock inputs at 43 fF) and 60 fF of wire per side. Swing is per side, peak to peak. Delays run from the rising clock crossing at the divider's pins.

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | deck |
|---|---|---|---|---|---|---|
| output frequency at 4.977 GHz in, GHz | 2.488 | 2.488 | 2.488 | 2.488 | 2.488 | divider_tran |
| smallest swing, 4.977 GHz in, mV | 307 | 280 | 287 | 316 | 312 | divider_tran |
| smallest swing, 2.488 GHz in, mV | 328 | 327 | 341 | 311 | 315 | divider_tran |
| output common mode, V | 1.49 | 1.33 | 1.44 | 1.58 | 1.70 | divider_tran |
| duty cycle of i, percent | 49.96 | 49.94 | 49.92 | 49.98 | 50.00 | divider_tran |
| edge of i, 20 to 80 percent, 4.977 GHz in, ps | 65 | 76 | 77 | 55 | 54 | divider_tran |
| edge of i, 20 to 80 percent, 2.488 GHz in, ps | 70 | 88 | 87 | 56 | 56 | divider_tran |
| smallest differential level, 4.977 GHz in, mV | 206 | 180 | 188 | 219 | 224 | divider_tran |
| smallest differential level, 2.488 GHz in, mV | 263 | 250 | 269 | 246 | 263 | divider_tran |
| clock to i, 4.977 GHz in, ps | 48.5 | 56.1 | 62.8 | 37.3 | 42.8 | divider_tran |
| clock to q, 4.977 GHz in, ps | 148.9 | 156.5 | 163.2 | 137.8 | 143.3 | divider_tran |
| clock to i, 2.488 GHz in, ps | 51.9 | 59.4 | 68.4 | 39.4 | 46.7 | divider_tran |
| clock to q, 2.488 GHz in, ps | 252.7 | 260.3 | 269.2 | 240.4 | 247.7 | divider_tran |
| second divider, its clock to i, ps | 47.8 | 56.0 | 63.4 | 36.2 | 42.1 | divider_tran |
| second divider, its clock to q, ps | 249.5 | 257.5 | 264.9 | 237.8 | 243.4 | divider_tran |
| vcc current, mA | 5.38 | 4.51 | 4.77 | 6.17 | 6.42 | divider_tran |
| clock input, 4.977 GHz, fF per side | 28.9 | 30.9 | 32.1 | 25.5 | 26.7 | divider_tran |
| clock input, 2.488 GHz, fF per side | 30.3 | 32.5 | 34.0 | 26.4 | 27.7 | divider_tran |
| divides by two from 0.5 to 8 GHz in | yes | yes | yes | yes | yes | divider_range |
| smallest swing at 6 GHz in, mV | 282 | 252 | 258 | 302 | 299 | divider_range |
| smallest tail voltage, V | 0.539 | 0.311 | 0.585 | 0.558 | 0.843 | divider_stress |
| largest HBT VCE, V | 1.23 | 1.27 | 1.15 | 1.27 | 1.15 | divider_stress |
| largest HBT VBE, V | 0.98 | 1.03 | 0.91 | 1.01 | 0.89 | divider_stress |
| largest sg13_lv VDS, V | 0.74 | 0.51 | 0.78 | 0.76 | 1.04 | divider_stress |
| largest sg13_lv VGD, V | 0.27 | 0.20 | 0.27 | 0.34 | 0.62 | divider_stress |
| largest sg13_lv VGS, V | 0.47 | 0.51 | 0.51 | 0.42 | 0.42 | divider_stress |

The smallest differential level is taken from 0.3 to 0.75 of a half period after each crossing of i and q. At 4.977 GHz in with this heavy load the start of that span still holds the end of the edge, which sets the lower figures at the slow corners. The clock input capacitance is the large-signal value at the fundamental, taken from the pin voltage and the current through the 50 ohm, and it includes the 6 fF of pin wire inside the block. The stress deck runs the clock at 200 and 400 mV per side and reports the worse case over both dividers, from 2 ns on. Its rail comes through the package path (0.5 ohm, 1 nH, 150 pF of decoupling) with a DC sink on the die side of the package resistor for the rest of the lane's current (130, 150 and 168 mA at 2.375, 2.5 and 2.625 V, less 16 mA for the three dividers), so the die rail sits 65 to 84 mV under the supply as in the lane. Without that current the smallest tail voltage at ss_cold was 0.370 V. The largest VBE comes from the followers while they charge the 400 fF load on a rising edge. It lies above the 0.96 V to which the npn13G2 model is fitted at ss_cold and ff_cold.

## Running the decks

Each deck includes `header.spice` from the folder it is run in, so copy the corner header there first, beside the kit's `.spiceinit`.

```
cp /tmp/headers/spiceinit .spiceinit
cp /tmp/headers/ss_cold.spice header.spice
PDK=ihp-sg13g2 PDK_ROOT=/opt/pdk ngspice -b $ROOT/bench/blocks/divider_tran.sp
PDK=ihp-sg13g2 PDK_ROOT=/opt/pdk ngspice -b $ROOT/bench/blocks/divider_range.sp
PDK=ihp-sg13g2 PDK_ROOT=/opt/pdk ngspice -b $ROOT/bench/blocks/divider_stress.sp
```

A deck prints a line starting with `error:` and leaves out its figures when a measurement did not run.
