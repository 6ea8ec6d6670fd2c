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
 16 CMOS lines at 1.244 Gb/s -> 16 x demux_1to8 + word_divider (own bench) -> RTL (not built yet)
```

## Results

Every figure below comes from ngspice on the schematic (no layout is drawn yet), with the kit's models at the named corner. The lane figures come from bench `lane` of `signoff run signoff/baltrack.toml`, in a run of `.ci/run` on a clean clone of commit f297eb7 (43.5 minutes on eight cores). The bench simulates 256 bits of PRBS7 after a 14 ns power-up. A run of 256 bits proves no low error rate, and ngspice's devices are silent in transient, so "0 errors" means zero errors in the bits compared and nothing more.

| figure | tt | ss_hot | ss_cold | ff_cold | specification |
|---|---|---|---|---|---|
| PRBS7 bit errors (data and edge lines) | 0 | 0 | 0 | 0 | 0 |
| data bits compared (of 256 sent) | 216 | 216 | 216 | 216 | 150 or more |
| edge bits compared (where the data does not change) | 104 | 103 | 103 | 105 | |
| horizontal eye at the sampler input (UI) | 0.904 | 0.903 | 0.898 | 0.905 | 0.65 or more |
| power, both rails, with the sixteen demux_1to8 (mW) | 392 | 341 | 321 | 459 | 750 or less at tt |
| energy per bit (pJ) | 39.4 | 34.2 | 32.2 | 46.1 | 75 (stretch 50) at tt |
| largest npn13G2 VCE (V) | 1.33 | 1.27 | 1.47 | 1.42 | 1.6 or less |
| largest sg13_lv \|VGS\|, \|VGD\|, \|VDS\| (V) | 1.27 | 1.20 | 1.26 | **1.33** | 1.32 or less |
| smallest capture margin at the word clock (ps) | 360 | 378 | 332 | 348 | |
| interpolator code chosen | 98 | 32 | 32 | 100 | |
| lane CPU seconds per bit (power-up included) | 5.0 | 4.6 | 6.1 | 6.9 | |
| bench wall time (s) | 1946 | 1774 | 2307 | 2596 | |

The largest sg13_lv voltage at ff_cold (1.331 V) misses its limit, on the device that stands for a `demux_1to8` data input, because the converter's output overshoots the 1.26 V rail. It stands unmet in `signoff/pending`. The demux bench (sixteen `demux_1to8` and the `word_divider`, clocked through the `word_clock_driver`) gave 0 errors in 256 bits at tt, 0 in 384 at ff_cold, and 53 and 59 errors in 256 bits at ss_hot and ss_cold, which stand unmet in `signoff/pending`. The stress bench at ff with 2.625 V, 1.26 V and 125 C gave 1.31 V of largest VCE and 1.30 V of largest sg13_lv voltage over 64 bits. The lane CPU seconds and wall times were measured in the CI run with eight benches sharing eight cores, so they are figures of that run, not limits.

![Eye at the sampler input](doc/img/eye_tt.png)


The lane runs every npn13G2 without self-heating (`selft=0`), because with the kit's self-heating network the power-up stops in NaN; the block testbenches in `bench/blocks/` keep it on. The interpolator code comes from the lane script's own phase measurement, because the logic that will train it on the model is not built yet. The integration model, the interpolator, ripple, noise, spacing and sampler-offset benches, the logic and its flow, and the drawn interpolator are not built yet, so their rows stand unmet in `signoff/pending`.

## Running it

Two commands set up and run the lane at the typical corner, and run the tests:

```
make setup lane
make test
```

`make lane CORNER=ss_hot` runs another corner, `make demux` the demultiplexer bench and `make signoff` the whole sign-off. `.ci/run` does all of it as CI does.

The project needs these tools on the machine: ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT` (its OSDI models are loaded from the kit), Python 3 with the packages in `requirements.txt`, GNU make, and `signoff`, the sign-off command. `signoff run signoff/baltrack.toml` judges every row of the specification at the four corners. Only its last line SIGNOFF PASS means the design is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which CI prints.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one hand-written subcircuit per block, and the parents `limiter`, `demux_1to4` and `lane` |
| `bench/` | the lane and model bench (`lane.py`), the demux bench, the channel ladder and its parameters, loads that stand for blocks outside the lane, and each block's own testbenches in `bench/blocks/` |
| `baltrack/` | Python: channel model, measurements, raw-file and netlist readers |
| `tests/` | tests of the channel model and of every measurement |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | block interfaces, bit map, design review, design notes and block notes |
