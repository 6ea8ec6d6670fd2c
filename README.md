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

Every figure below comes from ngspice on the schematic (no layout is drawn yet), with the kit's models at the named corner. The lane figures come from bench `lane` of `signoff run signoff/baltrack.toml` in CI, which simulates 256 bits of PRBS7 after a 14 ns power-up. A run of 256 bits proves no low error rate, and ngspice's devices are silent in transient, so "0 errors" means zero errors in the bits compared and nothing more.

LANE_TABLE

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
