# baltrack

baltrack is a 9.953 Gb/s clock-and-data-recovery receive slice in IHP SG13G2. It sits on the electrical side of an optical module. The data path is npn13G2 CML on a 2.5 V rail, and sg13_lv CMOS on a 1.2 V rail carries bias, interpolator control and the slow demultiplexing. Clocking is half rate: two phase interpolators share one code, four samplers form an Alexander phase detector, and each sampler's stream is demultiplexed down to 1.244 Gb/s CMOS lines for the static 1:8 demultiplexers and the RTL.

What sets it apart is the interpolator's DAC. Its 32 cells are weighted to the arctangent law, so equal code steps give equal phase steps with the near-sinusoidal quadrature clocks, and one cell line moves per step, the sign toggling with the cell that empties or fills its side.

```
 source 400 mVppd EMF, 50 ohm/side, 35 ps
   -> channel (4 dB at 4.977 GHz, RLGC ladder) -> pads + ESD (150 fF/side)
   -> termination -> limiter_stage -> limiter_stage --+--> sampler D0 (clk_d rise) -> demux_1to4 -> 4 x cml_to_cmos
                                                      +--> sampler D1 (clk_d fall) -> demux_1to4 -> 4 x cml_to_cmos
                                                      +--> sampler E0 (clk_e rise) -> demux_1to4 -> 4 x cml_to_cmos
                                                      +--> sampler E1 (clk_e fall) -> demux_1to4 -> 4 x cml_to_cmos
 ck_i, ck_q 4.977 GHz -> phase_interpolator (data) -> clk_d -> D0, D1, divider -> divider -> demultiplexer clocks
                      -> phase_interpolator (edge, inputs turned 90 deg) -> clk_e -> E0, E1, dummy divider
 divider (1.244 GHz) -> word_clock_driver -> word_clk
 iref -> bias -> every tail
 16 CMOS lines at 1.244 Gb/s -> 16 x demux_1to8 + word_divider (own bench) -> RTL (cdr_logic, 155.52 MHz)
   -> bang-bang vote -> loop filter -> code[6:0] -> phase_code -> both interpolators
```

## Results

Every figure below comes from one run of `.ci/run` on a clean clone of commit fdf0cd7 with an empty HOME, on eight cores (`signoff run signoff/baltrack.toml`, bench and corner as named), called "the CI run" below. That commit drew the interpolator's substrate ties (see the drawn interpolator below), which added 2.3 fF to its extracted wiring. Against the clean-clone CI runs of 8a1f56c, 8e8908f and 5ef6a80 before it, which printed the same figures to every digit, seven figures in the tables below moved by one in their last digit: the power at ss_hot (350 to 349 mW), the frame latency at ss_cold (17.0 to 16.9 UI), the interpolator's smallest step at ff_cold (0.0091 to 0.0092 UI) and its INL at tt (0.0181 to 0.0182 UI), the ripple phase on 1.2 V at ff_cold (0.0052 to 0.0051 UIpp), and the drawn block's INL alone at ss_cold and ff_cold (0.0247 to 0.0248 and 0.0208 to 0.0209 UI). So did the sampler's setup time at ff_cold in its note (5.11 to 5.10 ps). Every other figure of a circuit printed is the same. Figures marked "extracted" are ngspice with both interpolators simulated from the drawn block's extraction (Magic, capacitance only) and every other block from its schematic, with the kit's models at the named corner. Figures marked "schematic" come from benches that hold no interpolator, and figures marked "model" from the integration model (`model/`) on the parameters that the named bench measured at that corner. Every bench simulates what it reports in its own run folder: no run is shared between benches, corners or the copies that the sign-off makes for faults. The levels and the line decoding of the tt lane below were read by a scratch script outside the project from the waveforms of the CI run's lane bench at tt, duty cycles taken between crossings over 35 clock periods a deck.

The lane bench runs the front end, the sampler deck and a sweep of every fourth interpolator code at its corner, writes the model's parameter file, trains the RTL on the model (cocotb on Icarus) and then runs the transistor lane at the code that the logic found. The lane sends 256 bits of PRBS7 as two decks of 128 bits, the two halves of one sequence, each starting 6.43 ns after a 4 ns rail ramp, and its eye is folded over both. A run of 256 bits proves no low error rate, and ngspice's devices are silent in transient, so "0 errors" means zero errors in the bits compared and nothing more.

| figure | source | tt | ss_hot | ss_cold | ff_cold | specification |
|---|---|---|---|---|---|---|
| PRBS7 bit errors, data and edge lines | extracted | 0 | 0 | 0 | 0 | 0 |
| data bits compared (of 256 sent) | extracted | 192 | 192 | 176 | 192 | 150 or more |
| edge bits compared | extracted | 88 | 90 | 79 | 88 |  |
| edge samples early / late at data transitions | extracted | 71 / 33 | 95 / 7 | 80 / 17 | 69 / 35 |  |
| horizontal eye at the sampler input (UI) | extracted | 0.923 | 0.912 | 0.921 | 0.928 | 0.65 or more |
| model eye on the same pattern and threshold (UI) | model | 0.915 | 0.908 | 0.914 | 0.916 |  |
| model against lane eye (%) | model, extracted | 0.89 | 0.50 | 0.77 | 1.27 | 20 or less |
| sampler sensitivity used as the eye threshold (mV) | extracted | 3.00 | 3.83 | 2.58 | 1.73 |  |
| interpolator code trained by the logic on the model | model | 105 | 104 | 103 | 107 |  |
| clk_e after clk_d at the sampler pins, rising / falling (UI) | extracted | 0.5003 / 0.5006 | 0.5032 / 0.4988 | 0.5049 / 0.4965 | 0.5000 / 0.4998 |  |
| power, both rails, with the sixteen demux_1to8 (mW) | extracted | 399 | 349 | 342 | 453 | 750 or less at tt |
| energy per bit (pJ) | extracted | 40.1 | 35.1 | 34.4 | 45.5 | 75 (stretch 50) at tt |
| largest npn13G2 VCE from rails-up (V) | extracted | 1.393 | 1.309 | 1.441 | 1.539 | 1.6 or less |
| largest sg13_lv \|VGS\|, \|VGD\|, \|VDS\| from rails-up (V) | extracted | 1.248 | 1.181 | 1.203 | 1.307 | 1.32 or less |
| smallest capture margin at the word clock (ps) | extracted | 328 | 352 | 342 | 316 |  |
| frame latency, sampling to word_clk (UI) | extracted | 15.9 | 17.0 | 16.9 | 15.1 |  |
| lane CPU seconds per bit, both decks and power-ups | extracted | 1.85 | 1.50 | 2.14 | 2.87 |  |

The sensitivity is now the smallest differential step of the sampler deck's data sources that the sampler resolves, with the kickback of both samplers counting against it. It used to be read at the pins at the sampling instant, which gave 0.32 to 2.26 mV in the CI run of c5c775d and a value below zero with the extracted interpolators at ss_cold (`doc/design_notes.md`).

Both sides of the agreement row leave the kit's self-heating out: the lane deck runs every npn13G2 at `selft=0`, and the lane bench builds its model eye from its own front end at `selft=0`. With self-heating on, the lane's power-up runs through, but at tt the first deck stopped 3.7 ns after it took its trained code, in "timestep too small" at the word clock driver's input pair (schematic, `signoff sim lane --corner tt` outside CI, `doc/design_notes.md`), so `lane_self_heating` stays in `signoff/pending`. Every block run keeps self-heating on, and so does the model bench's front end. Its eye at the sampler's sensitivity is narrower than the eye of the linear pulse fitted to it, and the model charges the difference (`eye_deficit_ui` below) on its eye and its tolerance, so the model never sees a wider eye than the transistors it came from.

The lane's largest sg13_lv voltage, 1.307 V at ff_cold, is on `xlane.xwcd.xmkpp` of the word clock driver. With the extracted interpolators it had been 1.323 V on the inverter of DAC cell 31, whose c_b node the trained code kicked below ground when it arrived as a 10 ps edge. The code lines from the logic now carry their 200 um of wire (40 fF each) in the lane bench. The damper on the die's 1.2 V rail (3.8 ohm of rppd in series with 800 pF of sg13_lv MOS capacitance, sized from the package's 0.5 ohm and 1 nH) holds the rail's ringing. The capture margin is the smallest setup or hold time of the sixteen lines at the word clock, over both decks.

The CI run took 41.4 minutes on eight cores (AMD EPYC) and 285 CPU minutes (user and system time of `.ci/run` and everything it started, from `/usr/bin/time`), and ended in SIGNOFF OPEN for `signoff/baltrack.toml`, exit 0, with all three planted faults caught, and SIGNOFF PASS for `signoff/phase_interpolator.toml`. The sign-off rows of the lane's configuration took 33.6 minutes and its faults 7.7, and the 555 tests ran beside them. The model bench runs every block deck that feeds the model in full at its corner and prints those blocks' figures, so the sampler, interpolator, ripple and noise benches, which repeated its decks (about 100 CPU minutes in the CI runs of a58db14 and b106535), are gone. Every simulation of both configurations holds one of as many slots as cores (`baltrack/slots.py`): each ngspice run, the lane decks while they simulate, the decks of the demux, spacing, offset and interpolator-alone benches (run through `bench/lane.py deck`), the logic bench's Icarus groups, the training and the model run. In the clean-clone CI run of 8a1f56c, sampled every 2 s by a scratch script that read the kernel's lock table and the process table, at most eight slots were held and at most eight ngspice processes were running at once; the CI run was not sampled so. The slots are one queue: a free slot goes to the waiter at its head, the lane bench's runs ahead of the rest, because a lane bench is one chain of runs and the others are runs side by side, and each kind in the order it came. Two clean-clone runs on the way there show why (`doc/design_notes.md`): in that of 95c9512, where every waiter polled alike, the lane benches at tt and ff_cold took 28.6 and 29.3 minutes against the 25 that a lane bench may take (36.7 minutes and 266 CPU minutes in all); in that of 7f3264c, with the lane's runs first but the rest alike and four busy processes on the eight cores for the first 35 minutes, the run took 49.7 minutes and ended green with every figure the same, but the interpolator-alone sweep at ss_hot waited 35.8 minutes for its slot, most of its 60-minute time-out. What each bench cost in the CI run:

| bench | runs | wall minutes of each run, tt / ss_hot / ss_cold / ff_cold (or by sample) | CPU minutes of each run | CPU minutes in all |
|---|---|---|---|---|
| lane | 4 | 15.1 / 12.5 / 12.7 / 16.0 | 17.1 / 15.4 / 21.4 / 23.8 | 78 |
| model, with the block rows | 4 | 20.5 / 19.7 / 25.1 / 22.3 | 20.3 / 20.4 / 28.4 / 29.7 | 99 |
| demux | 4 | 6.2 / 5.7 / 6.2 / 6.3 | 6.0 / 5.5 / 5.9 / 6.1 | 23 |
| spacing (10 samples at tt) | 10 | 2.1 / 1.8 / 1.7 / 2.6 / 1.6 / 2.9 / 1.7 / 1.6 / 1.7 / 2.2 | 1.4 to 2.5 | 17 |
| sampler_offset (10 samples at tt) | 10 | 12.1 / 12.1 / 9.9 / 9.1 / 0.7 / 0.7 / 0.6 / 0.8 / 0.8 / 0.7 | 0.3 to 0.4 | 3 |
| stress (ff_cold, 125 C) | 1 | 4.8 | 4.3 | 4 |
| logic (no corner) | 1 | 1.5 | not recorded | not recorded |
| interpolator alone (`signoff/phase_interpolator.toml`) | 4 | 15.6 / 12.7 / 16.0 / 12.2 | 3.1 / 3.1 / 3.8 / 4.0 | 14 |
| faults: model at tt with the sign lines crossed, and with one sign lost | 2 | 5.3 / 7.7 | 18.6 / 19.9 | 38 |
| fault: logic with the frequency register wrapping | 1 | 4.1 | not recorded | not recorded |

Every bench is a command of `bench/lane.py` but the logic bench, and prints its own wall and CPU seconds (ngspice, Icarus and Python processes) and the seconds its threads waited for slots. Wall times include those waits: the model benches waited while the lane benches' runs went first, the first four offset samples and the four interpolator-alone sweeps (8.1 to 12.5 minutes each) waited behind the decks that had come before them. In the terms of the plan's CPU table: lane 78 CPU minutes (planned 99), model 99 (100), the repeating block benches 0 (0), demux, offset, spacing and stress 47 with the logic bench not recorded (60), the drawn interpolator alone 14 with DRC, LVS and extraction in 22 s of wall time (45), the faults 38 with the logic fault not recorded (25), and no flow yet (30); with the tests, the installs and the sign-off itself, 285 CPU minutes in all against the 260 planned. The clean-clone run of 8a1f56c took 39.0 minutes and 269 CPU minutes. The clean-clone run of 8bebcf5, the same benches with the lane's runs first but no queue, took 37.9 minutes and 264 CPU minutes. The CPU of the same work varies from run to run: the model benches took 88 CPU minutes in the run of 8bebcf5, 96 in that of 8a1f56c and 99 here, and the one-deck stress bench 3.8, 4.5 and 4.3 in those runs and 5.0 in the run of a58db14 (407 CPU minutes, 55.8 minutes, when the benches ran more simulations than cores). The time-outs allow at least twice each bench's wall time on a machine at half this speed, waits included: 100 minutes for the lane and model benches, 60 for demux, stress and the interpolator alone, 40 for each spacing sample, 30 for each offset sample and 20 for the logic bench.

The clean-clone CI runs of 8e8908f and 5ef6a80, two days before on another machine with eight cores (a 2.0 GHz Xeon), took 78.7 and 71.7 minutes and 534 and 489 CPU minutes, exit 0, with the same verdicts, all three faults caught and every figure of a circuit the same as in the run of 8a1f56c. There every bench that they share with that run cost 1.4 to 2.3 times the CPU (the lane at tt 28.0 CPU minutes against 17.1, or 3.19 CPU s a bit against 1.94, and the demux bench at tt 6.7 against 4.8), and the lane benches took up to 26.9 minutes against the 25 that a lane bench may take. The CI run met the 45 minutes, but its 285 CPU minutes are over the plan's 260 and the same work took 72 to 79 minutes on that machine, so `ci_wall_time` stays in `signoff/pending`.

Levels in the tt lane of the CI run, read from the waveforms of both decks after 12 ns by a scratch script outside the project (extracted): each swing is half the peak-to-peak of the differential, overshoot included, and the two decks agree within 4 mV.

| node | differential swing | common mode |
|---|---|---|
| pads (`rx`) | ±91 mV | 2.39 to 2.40 V |
| limiter output (`din`) | ±338 to ±339 mV | 2.23 to 2.33 V |
| `clk_d`, `clk_e` at the samplers | ±321, ±322 mV, mean duty cycle 49.99 and 49.98 % | 1.37 to 1.40 V |
| sampler outputs (`sd0`, `se1`) | ±465 to ±471 mV | 2.18 to 2.37 V |
| divider outputs (`c2i`, `c4q`) | ±310, ±302 mV | 1.35 to 1.46 V |
| demux_1to4 output (`d0q0`) | ±379 to ±380 mV | 2.22 to 2.33 V |
| CMOS lines and `word_clk` | -0.03 to 1.23 V, and -0.03 to 1.25 V | |

The die's vcc sat at 2.43 V and its vdd at 1.19 to 1.20 V. The bench's own compare found 0 errors in 192 data and 88 edge bits. Taken at the word clock's rising edges after 10 ns by a scratch script, with no bit map, each of the eight data lines of both decks matched the PRBS7 sent in all 12 of its samples a deck, at eight consecutive offsets (16 to 23 bits). Each edge line, judged only where the two bits around its edge are equal (3 to 9 samples a line and deck), matched in both decks with its edge just before the bit of the data line with the same number, one interleave that fits all eight edge lines; the edge just after that bit fits those samples as well, so they do not tell the two apart. Where the two bits differ an edge sample may go either way, so those samples were not judged.

The block rows, from the blocks' decks that the model bench runs at each corner, and the model, from the CI run:

| figure | source | tt | ss_hot | ss_cold | ff_cold | specification |
|---|---|---|---|---|---|---|
| demux bit errors | schematic | 0 | 0 | 0 | 0 | 0 |
| demux bits compared | schematic | 256 | 256 | 256 | 256 | 128 or more |
| demux largest sg13_lv voltage (V) | schematic | 1.275 | 1.209 | 1.243 | **1.328** | 1.32 or less (own row) |
| sampler setup plus hold window (ps) | extracted, bench model | 0.70 | 2.12 | 1.03 | 0.46 | 20 or less |
| interpolator steps per UI | extracted, bench model | 64 | 64 | 64 | 64 | 64 or more |
| interpolator smallest step (UI) | extracted, bench model | 0.0100 | 0.0032 | 0.0040 | 0.0092 | 0 or more |
| interpolator INL (UI) | extracted, bench model | 0.0182 | 0.0167 | 0.0249 | 0.0214 | 0.08 or less |
| ripple phase, 50 mVpp at 100 MHz on 2.5 V (UIpp) | extracted, bench model | 0.0019 | 0.0022 | 0.0018 | 0.0020 | 0.05 or less |
| ripple phase, same on 1.2 V (UIpp) | extracted, bench model | 0.0020 | 0.0016 | 0.0014 | 0.0051 | 0.05 or less (own row) |
| random jitter at the sampler (ps rms) | extracted, bench model | 0.246 | **0.314** | 0.232 | 0.213 | 0.3 or less |
| eye deficit: fitted pulse's eye less the self-heating front end's own (UI) | model, extracted | 0.079 | 0.061 | 0.079 | 0.091 |  |
| model eye with that deficit charged (UI) | model | 0.852 | 0.854 | 0.852 | 0.843 |  |
| jitter tolerance at 10 MHz, estimated 1e-12 (UIpp) | model | 0.426 | 0.410 | 0.408 | 0.408 | 0.2 or more (stretch 0.3) |
| jitter transfer bandwidth, narrow mode (kHz) | model | 80.9 | 81.8 | 81.7 | 83.7 | 120 or less |
| jitter transfer peaking, narrow mode (dB) | model | 0.055 | 0.056 | 0.057 | 0.056 | 0.1 or less |

Random jitter misses at ss_hot, at code 16, and stands in `signoff/pending`. The data path gives 0.205 ps of it and the clock path the rest. On the schematic's interpolators with their wire estimates it was 0.297 ps there (CI run of c5c775d).

The model's rows come from bench `model`, which runs every block deck in full at its corner (front end with self-heating, the sampler deck, both halves of the code sweep, the four ripple decks and the noise deck), prints the figures of the sampler, sweep, ripple and noise runs with the measurements of `bench/post.py` (the block rows take them), trains the logic on the model and then runs the model. The jitter tolerance is an estimate at 1e-12 that assumes 0.3 ps rms of Gaussian random jitter, or the noise deck's figure where that is larger, and charges the eye deficit, the ripple and a data-to-edge spacing error of 0.148 UI, the spacing bench's three-sigma figure on the extracted interpolators in the CI run of c849762. In the CI run of c5c775d, with the schematic's interpolators and 0.066 UI charged, it was 0.565 to 0.584 UIpp. Transfer is the worst of eight start codes.

The mismatch rows ran ten fixed-seed samples at tt. The sampler's input-referred offset came to 9.44 mV at three sigma against 10 mV (mean -0.21 mV, sigma 3.07 mV, schematic). The data-to-edge spacing came to 0.130 UI at three sigma against 0.03 UI (mean 0.001 UI, sigma 0.043 UI, extracted, bench spacing with both interpolators in `clock_pair` under their real samplers and dividers) and stands unmet in `signoff/pending`. The extracted netlist joins the eight Nx=1 stage 1 devices of each buffer side into one Nx=8 device, and the kit draws one mismatch offset per instance, so this figure does not average that offset over eight devices as the layout does. The schematic gave 0.066 UI. The stress bench (ff with 2.625 V, 1.26 V and 125 C, 64 bits at a 2 ps step cap, extracted) gave 1.365 V of largest VCE and 1.291 V of largest sg13_lv voltage, both met. The logic bench (RTL on the model, Icarus) ran 14 cases with 0 failures and 0 unknown outputs after reset in the clean-clone CI run of 8e8908f. In its case `recovered_data`, 199 of 199 updates after lock (25,472 data bits and 25,472 edge samples) left the logic at `rx_data` and `rx_edges` in time order, each steady at the rising edge of the 77.76 MHz `rx_clock` (`doc/logic.md`).

Three planted faults, each a patch that the sign-off applies to a copy, were caught in the CI run: the loop filter's frequency register without its saturation, so that it wraps (`logic_failures`, 1 failure), the data interpolator's two sign lines crossed in `clock_pair` (`interpolator_monotonic_tt`, smallest step -0.997 UI, through the model bench, which printed the sweep's figures and, since that sweep gives the model no sampling instants, no figures of the model), and the edge interpolator's quadrature inputs with one sign lost in `clock_pair` (`jitter_tolerance_tt`, 0 UIpp, through the model bench). The drawn block has a fault of its own, DAC cell 5 drawn at its neighbour's width in the layout script, which LVS of `signoff/phase_interpolator.toml` caught.

Each block's shortest testbench also ran at seven crossed corners outside CI (`make crossed`, `doc/notes/crossed_corners.md`). Two misses there stand in `signoff/pending`: `demux_1to8` puts 1.383 V on one sg13_lv device with slow cold MOS and a 1.26 V rail, and the sampler's stress deck finds no operating point for some of its level cases at the four crossings with fast npn13G2 at 125 C. Every other figure there meets its limit, and the tails at ss_cold_split, under 0.3 V before, are now 0.425, 0.371 and 0.411 V. Those runs used the interpolator's schematic.

The pictures come from the CI run at tt: the eye at the sampler input folded against the bits sent (bench lane, first deck, extracted), and the model's eye with its bathtub, its tolerance and transfer curves and a training trace at 100 ppm (bench model, model on that corner's block figures).

![Eye at the sampler input, tt](doc/img/eye_tt.png)
![Model eye and bathtub, tt](doc/img/model_eye_tt.png)
![Jitter tolerance, tt](doc/img/tolerance_tt.png)
![Jitter transfer, tt](doc/img/transfer_tt.png)
![Training trace, tt](doc/img/training_tt.png)

### The drawn interpolator

`layout/phase_interpolator.py` draws one `phase_interpolator` with its clock buffer from the kit's npn13G2 cell and PCells, and `make layout` writes its GDS, which is built in CI and never committed. The block measures 244.0 x 162.9 um (39,748 um^2) and carries 1,705 fF of extracted wiring. Every part of its N+ Activ lies within 12.5 um of a substrate tie, against the 20 um of the kit's latch-up rule LU.b, which the kit's KLayout deck judges shape by shape (`python3 -m baltrack.latchup build/gds/phase_interpolator.gds`, which measures it part by part, on the GDS that `make layout` draws from fdf0cd7 and every later commit here, outside CI). In CI, `tests/test_latchup.py` draws the block and fails if any part lies farther than 20 um. The floorplan, the current density of its rails and its extracted loads are in `doc/notes/phase_interpolator.md`. In `signoff/baltrack.toml` the cell has its layout, so every bench that holds it simulates its extraction, and its schematic carries no wire estimates of its own. `signoff/phase_interpolator.toml` checks the drawn block alone, and in the CI run it ended in SIGNOFF PASS: no DRC violation in the kit's deck, LVS matched 318 devices and 44 ports, the layout fault was caught, and the code sweep of the extracted block alone, under the two samplers and the divider that the data interpolator clocks in the lane (`bench/interpolator_alone.sp`, run through `bench/lane.py deck` in a slot), gave:

| figure | source | tt | ss_hot | ss_cold | ff_cold | specification |
|---|---|---|---|---|---|---|
| steps per UI | extracted | 64 | 64 | 64 | 64 |  |
| smallest step (UI) | extracted | 0.0099 | 0.0023 | 0.0023 | 0.0089 |  |
| INL, both edges of its output (UI) | extracted | 0.0177 | 0.0172 | 0.0248 | 0.0209 | 0.08 or less |
| settling after a code step (UI) | extracted | 9.4 | 9.2 | 10.2 | 8.7 |  |

![Layout of the phase interpolator](doc/img/phase_interpolator_layout.png)

The logic's OpenROAD flow is not built yet, so its rows stand in `signoff/pending`.

## Running it

Two commands set up and run the lane at the typical corner, and run the tests:

```
make setup lane
make test
```

`make lane CORNER=ss_hot` runs another corner, `make model`, `make demux` and `make logic` their benches, `make crossed` the block testbenches at the crossed corners, and `make signoff` the whole sign-off. Each of them first draws the interpolator (`make layout`), whose extracted netlist the benches simulate, and `make layout-picture` redraws its picture. `.ci/run` does all of it as CI does. Every bench simulates what it reports in its own run folder under `build/signoff/`, and no run is kept for another bench, corner or copy of the project. `make clean` empties `build/`.

The project needs these tools on the machine: ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT` (its OSDI models are loaded from the kit), Python 3 with the packages in `requirements.txt` (KLayout's Python module among them, with the kit's KLayout PCells), GNU make, Icarus Verilog (the logic bench runs it under cocotb, and `.ci/run` installs Debian's if none is on the PATH), and `signoff`, the sign-off command. `signoff run signoff/baltrack.toml` judges every row of the specification at the four corners, and `signoff run signoff/phase_interpolator.toml` the drawn interpolator alone (DRC, LVS and extraction, which the sign-off runs with the kit's decks). Only its last line SIGNOFF PASS means the design is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which CI prints.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one hand-written subcircuit per block, and the parents `limiter`, `clock_pair` (two `clock_path`, each an interpolator with the samplers and the divider it clocks), `demux_1to4` and `lane` |
| `bench/` | the lane, model and block benches (`lane.py`, with the block decks and `post.py`, which reads their figures), the demux bench, the channel ladder and its parameters, loads that stand for blocks outside the lane, and each block's own testbenches in `bench/blocks/` |
| `layout/` | the layout script of the phase interpolator (KLayout) |
| `baltrack/` | Python: channel model, measurements, raw-file and netlist readers, the layout's distance to substrate ties, and the simulation slots that every bench shares |
| `model/` | the integration model: statistical eye, the bit-level plant, the loop with the RTL's arithmetic, tolerance and transfer (`doc/model.md`) |
| `rtl/` | the logic in SystemVerilog, with its cocotb bench and the training entry point (`doc/logic.md`) |
| `tests/` | tests of the channel model, the model, the logic bench's helpers and every measurement; the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations of the lane and of the drawn interpolator, the locked limits and the pending list |
| `doc/` | block interfaces, bit map, design review, design notes and block notes |
