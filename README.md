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

Every figure below comes from one run of `.ci/run` on a clean clone of commit 5fa45db with an empty HOME, on eight cores (`signoff run signoff/baltrack.toml`, bench and corner as named). Figures marked "schematic" are ngspice on the schematic with the kit's models at the named corner (no layout is drawn yet), and figures marked "model" come from the integration model (`model/`) on the parameters that the same bench measured at that corner.

The lane bench measures the blocks at its corner, writes the model's parameter file, trains the RTL on the model (cocotb on Icarus) and then runs the transistor lane at the code that the logic found. The lane simulates 256 bits of PRBS7, starting 6.43 ns after a 4 ns rail ramp. That run ended in SIGNOFF FAIL, and the only failures that were not on the pending list were ten pending rows under which nothing failed any more. Those rows were then removed, so the same figures now end in SIGNOFF OPEN, with everything that fails listed in `signoff/pending`. A run of 256 bits proves no low error rate, and ngspice's devices are silent in transient, so "0 errors" means zero errors in the bits compared and nothing more.

| figure | source | tt | ss_hot | ss_cold | ff_cold | specification |
|---|---|---|---|---|---|---|
| PRBS7 bit errors, data and edge lines | schematic | 0 | 0 | 0 | 0 | 0 |
| data bits compared (of 256 sent) | schematic | 224 | 224 | 224 | 216 | 150 or more |
| edge bits compared | schematic | 109 | 109 | 109 | 104 |  |
| edge samples early / late at data transitions | schematic | 62 / 53 | 69 / 46 | 67 / 48 | 66 / 46 | |
| horizontal eye at the sampler input (UI) | schematic | 0.926 | 0.919 | 0.921 | 0.929 | 0.65 or more |
| model eye on the same pattern and threshold (UI) | model | 0.942 | 0.931 | 0.939 | 0.947 |  |
| model against lane eye (%) | model, schematic | 1.64 | 1.24 | 1.99 | 1.93 | 20 or less |
| sampler sensitivity used as the eye threshold (mV) | schematic | 1.33 | 4.92 | 3.58 | 0.26 |  |
| interpolator code trained by the logic on the model | model | 108 | 107 | 105 | 110 |  |
| clk_e after clk_d at the sampler pins, rising / falling (UI) | schematic | 0.4996 / 0.5008 | 0.5006 / 0.5008 | 0.5003 / 0.5004 | 0.5000 / 0.4989 | |
| power, both rails, with the sixteen demux_1to8 (mW) | schematic | 373 | 330 | 320 | 421 | 750 or less at tt |
| energy per bit (pJ) | schematic | 37.5 | 33.1 | 32.1 | 42.3 | 75 (stretch 50) at tt |
| largest npn13G2 VCE from rails-up (V) | schematic | 1.390 | 1.261 | 1.485 | 1.556 | 1.6 or less |
| largest sg13_lv \|VGS\|, \|VGD\|, \|VDS\| from rails-up (V) | schematic | 1.299 | **1.372** | 1.239 | **1.354** | 1.32 or less |
| smallest capture margin at the word clock (ps) | schematic | 338 | 360 | 290 | 323 |  |
| lane CPU seconds per bit | schematic | 3.61 | 1.86 | 2.81 | 4.01 |  |
| lane bench wall time (s) |  | **1763** | 1418 | **1686** | **2063** | 1500 or less (CI budget, not a row) |

The lane's sg13_lv figure misses at ss_hot and ff_cold on the word clock driver's first inverter during the power-up. It stands unmet in `signoff/pending`. The lane benches took longer than their 25 minutes of wall time at tt, ss_cold and ff_cold in this run, with every other bench sharing the eight cores, and the whole `.ci/run` took 60 minutes (413 CPU minutes) against the 45 it should. That is listed in `signoff/pending` too.

Levels in the tt lane of the same run, read from its waveforms after 12 ns (schematic):

| node | differential swing | common mode |
|---|---|---|
| pads (`rx`) | ±95 mV | 2.39 to 2.41 V |
| limiter output (`din`) | ±351 mV | 2.23 to 2.34 V |
| `clk_d`, `clk_e` at the samplers | ±338, ±340 mV, duty cycle 49.96 and 50.04 % | 1.37 to 1.40 V |
| sampler outputs (`sd0`, `se1`) | ±489, ±490 mV | 2.17 to 2.38 V |
| divider outputs (`c2i`, `c4q`) | ±307, ±304 mV | 1.36 to 1.46 V |
| demux_1to4 output (`d0q0`) | ±379 mV | 2.22 to 2.33 V |
| CMOS lines and `word_clk` | -0.03 to 1.24 V, and -0.03 to 1.25 V | |

The die's vcc sat at 2.43 V and its vdd at 1.19 to 1.21 V. The sixteen lines matched the PRBS7 sent in every compared bit.

Block benches and the model, from the same run:

| figure | source | tt | ss_hot | ss_cold | ff_cold | specification |
|---|---|---|---|---|---|---|
| demux bit errors | schematic | 0 | 0 | 0 | 0 | 0 |
| demux bits compared | schematic | 256 | 256 | 256 | 384 | 128 or more |
| demux largest sg13_lv voltage (V) | schematic | 1.315 | 1.218 | 1.253 | **1.425** | 1.32 or less (own row) |
| sampler setup plus hold window (ps) | schematic | 0.65 | 1.55 | 0.76 | 0.55 | 20 or less |
| interpolator steps per UI | schematic | 64 | 64 | 64 | 64 | 64 or more |
| interpolator smallest step (UI) | schematic | 0.0117 | 0.0062 | 0.0069 | 0.0091 | 0 or more |
| interpolator INL (UI) | schematic | 0.0125 | 0.0144 | 0.0186 | 0.0153 | 0.08 or less |
| ripple phase, 50 mVpp at 100 MHz on 2.5 V (UIpp) | schematic | 0.0019 | 0.0018 | 0.0019 | 0.0017 | 0.05 or less |
| ripple phase, same on 1.2 V (UIpp) | schematic | 0.0013 | 0.0014 | 0.0011 | 0.0031 | 0.05 or less (own row) |
| random jitter at the sampler (ps rms) | schematic | **0.432** | **0.436** | **0.518** | **0.438** | 0.3 or less |
| jitter tolerance at 10 MHz, estimated 1e-12 (UIpp) | model | 0.748 | 0.718 | 0.722 | 0.751 | 0.2 or more (stretch 0.3) |
| jitter transfer bandwidth, narrow mode (kHz) | model | 82.3 | 82.7 | 84.8 | 82.1 | 120 or less |
| jitter transfer peaking, narrow mode (dB) | model | 0.051 | 0.052 | 0.050 | 0.051 | 0.1 or less |
| model bench wall time (s) |  | 880 | 932 | 920 | 1012 |  |


The mismatch rows ran ten fixed-seed samples at tt on the schematic. The sampler's input-referred offset came to 31.7 mV at three sigma (sigma 10.5 mV) against 10 mV, and the data-to-edge spacing to 0.433 UI at three sigma (sigma 0.143 UI) against 0.03 UI. Both are set by the kit's 10% area spread on every npn13G2 instance and stand unmet in `signoff/pending`, with the random jitter. The stress bench (ff with 2.625 V, 1.26 V and 125 C, 64 bits) gave 1.368 V of largest VCE and 1.389 V of largest sg13_lv voltage, the latter unmet. The logic bench (RTL on the model, Icarus) ran 13 cases with 0 failures and 0 unknown outputs after reset. The jitter tolerance is an estimate at 1e-12 that assumes 0.3 ps rms of Gaussian random jitter, or the noise bench's figure where that is larger (it was, at every corner).

Each block's shortest testbench also ran once at seven crossed corners outside CI (`make crossed`, `doc/notes/crossed_corners.md`). Two sg13_lv ratings fail only there, in `demux_1to8` and `word_clock_driver` with slow cold MOS and a 1.26 V rail, and they are listed in `signoff/pending`.

The pictures come from the same CI run at tt: the eye at the sampler input folded against the bits sent (bench lane, schematic), and the model's eye with its bathtub, its tolerance and transfer curves and a training trace at 100 ppm (bench model, model on that corner's block figures).

![Eye at the sampler input, tt](doc/img/eye_tt.png)
![Model eye and bathtub, tt](doc/img/model_eye_tt.png)
![Jitter tolerance, tt](doc/img/tolerance_tt.png)
![Jitter transfer, tt](doc/img/transfer_tt.png)
![Training trace, tt](doc/img/training_tt.png)

The lane runs every npn13G2 without self-heating (`selft=0`), because with the kit's self-heating network the power-up stops in NaN. The block runs keep it on, and the front end alone at tt shows 0.848 UI of eye with it against 0.914 UI without. The layout of the interpolator and the logic's OpenROAD flow are not built yet, so their rows and faults stand in `signoff/pending`.

## Running it

Two commands set up and run the lane at the typical corner, and run the tests:

```
make setup lane
make test
```

`make lane CORNER=ss_hot` runs another corner, `make model`, `make demux` and `make logic` their benches, `make crossed` the block testbenches at the crossed corners, and `make signoff` the whole sign-off. `.ci/run` does all of it as CI does. The lane, model, sampler, noise, interpolator and ripple benches share their block runs at a corner through `build/block_runs/`, where each run is kept under a key made from the content of its deck, cells and corner, so a bench that finds a finished run of the same inputs reads it rather than simulating it again. `make clean` empties it.

The project needs these tools on the machine: ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT` (its OSDI models are loaded from the kit), Python 3 with the packages in `requirements.txt`, GNU make, Icarus Verilog (the logic bench runs it under cocotb, and `.ci/run` installs Debian's if none is on the PATH), and `signoff`, the sign-off command. `signoff run signoff/baltrack.toml` judges every row of the specification at the four corners. Only its last line SIGNOFF PASS means the design is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which CI prints.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one hand-written subcircuit per block, and the parents `limiter`, `demux_1to4` and `lane` |
| `bench/` | the lane, model and block benches (`lane.py`, with the block decks and `post.py`, which reads their figures), the demux bench, the channel ladder and its parameters, loads that stand for blocks outside the lane, and each block's own testbenches in `bench/blocks/` |
| `baltrack/` | Python: channel model, measurements, raw-file and netlist readers |
| `model/` | the integration model: statistical eye, the bit-level plant, the loop with the RTL's arithmetic, tolerance and transfer (`doc/model.md`) |
| `rtl/` | the logic in SystemVerilog, with its cocotb bench and the training entry point (`doc/logic.md`) |
| `tests/` | tests of the channel model, the model, the logic bench's helpers and every measurement; the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | block interfaces, bit map, design review, design notes and block notes |
