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

Every figure below comes from one run of `.ci/run` on a clean clone of commit e1dfcae with an empty HOME, on eight cores (`signoff run signoff/baltrack.toml`, bench and corner as named), called "the CI run" below. Figures marked "schematic" are ngspice on the schematic with the kit's models at the named corner (no layout is drawn yet), and figures marked "model" come from the integration model (`model/`) on the parameters that the same bench measured at that corner.

The lane bench measures the blocks at its corner, writes the model's parameter file, trains the RTL on the model (cocotb on Icarus) and then runs the transistor lane at the code that the logic found. The lane sends 256 bits of PRBS7 as two decks of 128 bits, the two halves of one sequence, each starting 6.43 ns after a 4 ns rail ramp, and its eye is folded over both. A run of 256 bits proves no low error rate, and ngspice's devices are silent in transient, so "0 errors" means zero errors in the bits compared and nothing more.

| figure | source | tt | ss_hot | ss_cold | ff_cold | specification |
|---|---|---|---|---|---|---|
| PRBS7 bit errors, data and edge lines | schematic | 0 | 0 | 0 | 0 | 0 |
| data bits compared (of 256 sent) | schematic | 192 | 192 | 192 | 176 | 150 or more |
| edge bits compared | schematic | 88 | 90 | 90 | 81 |  |
| edge samples early / late at data transitions | schematic | 60 / 44 | 68 / 34 | 58 / 44 | 49 / 46 | |
| horizontal eye at the sampler input (UI) | schematic | 0.924 | 0.910 | 0.918 | 0.930 | 0.65 or more |
| model eye on the same pattern and threshold (UI) | model | 0.927 | 0.915 | 0.928 | 0.934 |  |
| model against lane eye (%) | model, schematic | 0.37 | 0.52 | 1.01 | 0.51 | 20 or less |
| sampler sensitivity used as the eye threshold (mV) | schematic | 2.59 | 4.36 | 5.61 | 0.14 |  |
| interpolator code trained by the logic on the model | model | 109 | 108 | 107 | 112 |  |
| clk_e after clk_d at the sampler pins, rising / falling (UI) | schematic | 0.5002 / 0.5007 | 0.5001 / 0.5009 | 0.5022 / 0.4989 | 0.5005 / 0.5001 | |
| power, both rails, with the sixteen demux_1to8 (mW) | schematic | 375 | 330 | 321 | 424 | 750 or less at tt |
| energy per bit (pJ) | schematic | 37.7 | 33.1 | 32.2 | 42.6 | 75 (stretch 50) at tt |
| largest npn13G2 VCE from rails-up (V) | schematic | 1.375 | 1.271 | 1.436 | 1.547 | 1.6 or less |
| largest sg13_lv \|VGS\|, \|VGD\|, \|VDS\| from rails-up (V) | schematic | 1.253 | 1.266 | 1.209 | **1.337** | 1.32 or less |
| smallest capture margin at the word clock (ps) | schematic | 341 | 367 | 336 | 326 |  |
| lane CPU seconds per bit, both decks and power-ups | schematic | 3.58 | 2.98 | 4.00 | 5.34 |  |
| lane bench wall time (s) |  | **1761** | **1779** | **1933** | **2148** | 1500 or less (CI budget, not a row) |

The lane's sg13_lv figure misses at ff_cold only, on the word clock driver's third inverter (`xm3pn`) at 4.0 ns of the power-up, while the die's 1.2 V rail rings up to 1.296 V after the ramp. A damped decoupling branch on the rail, tried outside CI, made the ringing higher and was taken out again (`doc/design_notes.md`). The row stands unmet in `signoff/pending` with the attempts made. The CI run took 53.5 minutes on eight cores (348 CPU minutes; sign-off rows 45.5 minutes, faults 8, the 397 tests beside them) and ended in SIGNOFF OPEN, exit 0, with both planted faults caught. That is more than the 45 minutes it should take, and each lane bench took longer than its 25 minutes, so `ci_wall_time` stays in `signoff/pending` too.

Levels in the tt lane of the CI run, read from the waveforms of both decks after 12 ns (schematic): each swing is half the peak-to-peak of the differential, overshoot included, and the two decks agree within 5 mV.

| node | differential swing | common mode |
|---|---|---|
| pads (`rx`) | ±91 mV | 2.39 to 2.40 V |
| limiter output (`din`) | ±339 to ±340 mV | 2.23 to 2.33 V |
| `clk_d`, `clk_e` at the samplers | ±336, ±337 mV, duty cycle 49.99 to 50.00 and 49.97 % | 1.37 to 1.41 V |
| sampler outputs (`sd0`, `se1`) | ±481 to ±486 mV | 2.17 to 2.37 V |
| divider outputs (`c2i`, `c4q`) | ±307, ±304 mV | 1.36 to 1.46 V |
| demux_1to4 output (`d0q0`) | ±379 to ±380 mV | 2.22 to 2.33 V |
| CMOS lines and `word_clk` | -0.03 to 1.24 V, and -0.03 to 1.25 V | |

The die's vcc sat at 2.43 V and its vdd at 1.19 to 1.21 V. The sixteen lines matched the PRBS7 sent in every compared bit (0 errors in 192 data and 88 edge bits).

Block benches and the model, from the CI run:

| figure | source | tt | ss_hot | ss_cold | ff_cold | specification |
|---|---|---|---|---|---|---|
| demux bit errors | schematic | 0 | 0 | 0 | 0 | 0 |
| demux bits compared | schematic | 256 | 256 | 256 | 384 | 128 or more |
| demux largest sg13_lv voltage (V) | schematic | 1.283 | 1.218 | 1.252 | **1.333** | 1.32 or less (own row) |
| sampler setup plus hold window (ps) | schematic | 0.92 | 2.18 | 1.33 | 0.62 | 20 or less |
| interpolator steps per UI | schematic | 64 | 64 | 64 | 64 | 64 or more |
| interpolator smallest step (UI) | schematic | 0.0079 | 0.0062 | 0.0049 | 0.0056 | 0 or more |
| interpolator INL (UI) | schematic | 0.0188 | 0.0173 | 0.0255 | 0.0230 | 0.08 or less |
| ripple phase, 50 mVpp at 100 MHz on 2.5 V (UIpp) | schematic | 0.0021 | 0.0021 | 0.0019 | 0.0032 | 0.05 or less |
| ripple phase, same on 1.2 V (UIpp) | schematic | 0.0028 | 0.0012 | 0.0017 | 0.0084 | 0.05 or less (own row) |
| random jitter at the sampler (ps rms) | schematic | **0.302** | **0.3003** | **0.349** | 0.297 | 0.3 or less |
| jitter tolerance at 10 MHz, estimated 1e-12 (UIpp) | model | 0.741 | 0.710 | 0.713 | 0.739 | 0.2 or more (stretch 0.3) |
| jitter transfer bandwidth, narrow mode (kHz) | model | 78.8 | 80.5 | 78.4 | 79.1 | 120 or less |
| jitter transfer peaking, narrow mode (dB) | model | 0.050 | 0.053 | 0.054 | 0.052 | 0.1 or less |

The mismatch rows ran ten fixed-seed samples at tt on the schematic. The sampler's input-referred offset came to 8.06 mV at three sigma against 10 mV, met since the master's data and hold pairs are built from separate unit devices. The data-to-edge spacing came to 0.064 UI at three sigma against 0.03 UI and stands unmet in `signoff/pending`, with the random jitter. The stress bench (ff with 2.625 V, 1.26 V and 125 C, 64 bits) gave 1.366 V of largest VCE and 1.312 V of largest sg13_lv voltage, both met. The logic bench (RTL on the model, Icarus) ran 13 cases with 0 failures and 0 unknown outputs after reset. Both planted faults were caught. The jitter tolerance is an estimate at 1e-12 that assumes 0.3 ps rms of Gaussian random jitter, or the noise bench's figure where that is larger.

Each block's shortest testbench also ran at seven crossed corners outside CI (`make crossed`, `doc/notes/crossed_corners.md`), and the decks of the blocks changed since ran again. The misses there are listed in `signoff/pending`: an sg13_lv rating in `demux_1to8` with slow cold MOS and a 1.26 V rail, tails under 0.3 V at ss_cold_split, and the sampler's window and stress decks, whose operating point does not converge at the three hot crossings.

The pictures come from the CI run at tt: the eye at the sampler input folded against the bits sent (bench lane, first deck, schematic), and the model's eye with its bathtub, its tolerance and transfer curves and a training trace at 100 ppm (bench model, model on that corner's block figures).

![Eye at the sampler input, tt](doc/img/eye_tt.png)
![Model eye and bathtub, tt](doc/img/model_eye_tt.png)
![Jitter tolerance, tt](doc/img/tolerance_tt.png)
![Jitter transfer, tt](doc/img/transfer_tt.png)
![Training trace, tt](doc/img/training_tt.png)

The lane runs every npn13G2 without self-heating (`selft=0`), because with the kit's self-heating network the power-up stops in NaN. The block runs keep it on. The front-end block run of the CI run at tt (128 bits at a 3 ps step cap) gave 0.849 UI of eye at the zero threshold with it, and the same deck with `selft=0`, run outside CI on the same commit, 0.913 UI (schematic). The layout of the interpolator and the logic's OpenROAD flow are not built yet, so their rows and faults stand in `signoff/pending`.

## Running it

Two commands set up and run the lane at the typical corner, and run the tests:

```
make setup lane
make test
```

`make lane CORNER=ss_hot` runs another corner, `make model`, `make demux` and `make logic` their benches, `make crossed` the block testbenches at the crossed corners, and `make signoff` the whole sign-off. `.ci/run` does all of it as CI does. Every bench simulates what it reports in its own run folder under `build/signoff/`, and no run is kept for another bench, corner or copy of the project. `make clean` empties `build/`.

The project needs these tools on the machine: ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT` (its OSDI models are loaded from the kit), Python 3 with the packages in `requirements.txt`, GNU make, Icarus Verilog (the logic bench runs it under cocotb, and `.ci/run` installs Debian's if none is on the PATH), and `signoff`, the sign-off command. `signoff run signoff/baltrack.toml` judges every row of the specification at the four corners. Only its last line SIGNOFF PASS means the design is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which CI prints.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one hand-written subcircuit per block, and the parents `limiter`, `clock_pair` (both interpolators with the samplers and dividers they clock), `demux_1to4` and `lane` |
| `bench/` | the lane, model and block benches (`lane.py`, with the block decks and `post.py`, which reads their figures), the demux bench, the channel ladder and its parameters, loads that stand for blocks outside the lane, and each block's own testbenches in `bench/blocks/` |
| `baltrack/` | Python: channel model, measurements, raw-file and netlist readers |
| `model/` | the integration model: statistical eye, the bit-level plant, the loop with the RTL's arithmetic, tolerance and transfer (`doc/model.md`) |
| `rtl/` | the logic in SystemVerilog, with its cocotb bench and the training entry point (`doc/logic.md`) |
| `tests/` | tests of the channel model, the model, the logic bench's helpers and every measurement; the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | block interfaces, bit map, design review, design notes and block notes |
