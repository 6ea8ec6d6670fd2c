# Integration model

The model takes the block figures that the lane and model benches simulate at one corner (the parameter file, whose keys are given in the "Model parameter file" section of `doc/blocks.md`), builds the eye at the sampler input from the pulse response, and closes the logic's loop around a bit-level plant. It prints the narrow-mode jitter tolerance and transfer, the eye, and the phase budget behind them. The same plant stands for the analog lane in the logic bench. Every figure it prints comes from the model, and the parameter file says which corner, which source (schematic or extracted) and which bench run its block figures came from.

## Running it

```
python3 -m model build/.../model_params.json --out DIR [--no-plots] [--eye-only]
```

The command prints comment lines starting with `#` and one `name = value` line per figure, and writes `figures.json` to DIR with the same figures, the file they came from, what they assume and notes on what was charged. With plots it also writes `eye.png`, `tolerance.png`, `transfer.png` and `training.png` (each well under 100 kB). It exits with status 1 and an `error:` line on any failure, for example a missing or garbled parameter file, a closed eye or a transfer that never falls 3 dB within the measured frequencies. From Python, `model.run(params_path, out_dir, plots=True, eye_only=False)` returns the figures as a dict. The parameter file may nest its keys (`{"pulse": {"dt_ui": ...}}`) or spell them dotted (`"pulse.dt_ui"`), but not both for one key.

The noise and ripple sections of the parameter file are optional, because the lane bench writes its file for training the logic and for the eye alone. On such a file the tolerance and transfer are refused with an error, because they would rest on assumed noise and ripple. `--eye-only` gives the eye figures and the static charges without them, and figures.json then says that 0.3 ps rms random jitter was assumed and no ripple.

| figure | meaning |
|---|---|
| `eye_width_ui` | the model's horizontal eye: `pulse_eye_width_ui` less `eye_deficit_ui`, so never wider than the source waveform's own eye |
| `pulse_eye_width_ui` | horizontal eye of PRBS7 from the pulse response, at the threshold plus or minus the sampler sensitivity, no jitter |
| `eye_deficit_ui` | how much wider the pulse's eye is than `pulse.source_eye_ui`, or 0 |
| `eye_width_worst_ui` | the pulse's eye for every pattern (peak distortion), without the deficit |
| `jtol_10mhz_uipp` | narrow-mode sinusoidal jitter tolerance at 10 MHz with 100 ppm and 50 mVpp of 100 MHz ripple on the 2.5 V rail, estimated 1e-12 |
| `jtran_bw_khz`, `jtran_peak_db` | narrow-mode jitter transfer at 0.15 UIpp: the highest -3 dB frequency and the highest peaking against the 1 kHz gain over the start codes, each from the code that gives it (`jtran_bw_start_code`, `jtran_peak_start_code`) |
| `jtran_bw_code<N>_khz`, `jtran_peak_code<N>_db` | the same from start code N |
| `jtran_gain_<f>khz_db` | transfer gain at each measured frequency, from the start code with the highest bandwidth |
| `budget_*_ui` | the terms of the 10 MHz budget in UIpp (each static term counted twice): pulse eye, eye deficit, sampler window, random jitter at 1e-12, spacing, sampler offset, and the loop's own loss |
| `crossing_slope_mv_per_ps` | mean slope of the PRBS7 transitions at the threshold |
| `rj_charged_ps`, `spacing_charged_ui`, `loop_latency_updates`, `limiter_fit_rms_mv`, `model_cpu_s` | what was assumed and charged, and the CPU time of the run |

## Eye

The waveform at the sampler input is `v(y) = offset_v + sum_j a_j h(y - j)`, with y in UI from the start of bit 0 at the source and `a_j` = +1 or -1. We fold it over one period of the pattern for every bit j at `y = j + theta`, and the eye is the run of theta around the main lobe of h over which every bit clears zero by the sampler sensitivity. Its width is the definition the lane uses on the transistor waveform, so the two can be compared. As an example, a rectangular pulse of 0.2 V with edges 0.1 UI wide (10 to 90 percent over 0.08 UI) gives 1 UI at zero sensitivity and 0.990 UI at 20 mV.

A linear pulse cannot carry what the limiter does that depends on the pattern's history, such as the thermal memory of the HBTs. In the front end's schematic block run at tt, with self-heating, the waveform reads 0.846 UI of eye at the sampler's 2.59 mV, while the model on the pulse fitted from that waveform reads 0.927 UI, and the fit leaves 18 mV rms. The bench therefore folds the front end's own waveform against the bits sent, at the sampler sensitivity and with the definition above, and writes that eye as `pulse.source_eye_ui`. The model charges the difference as the eye deficit:

```
deficit = max(0, pulse eye of PRBS7 at the sensitivity - source_eye_ui)
```

The printed `eye_width_ui` is the pulse's eye less the deficit, so the model never sees a wider eye than the transistors. A source eye wider than the pulse's gives no credit. In the tolerance runs the deficit is a static loss, half on each side of the eye. The bathtub in `eye.png` puts Gaussian random jitter on both edges of the pulse's eye (dashed) and of that eye less the deficit (solid).

## Plant

The plant is bit level. Each 155.52 MHz word holds 32 clock periods of four samples in time order: D1, E1, D0, E0. With the unwrapped code U (`turns = U // 128`, `k = U mod 128`), the sample of sampler s in clock period r of the word lands at

```
t = 2 (r + turns) + phase_s(k) - aperture + ripple_s(k) sin(2 pi f_r t + phi_r) + n,    n ~ N(0, rj)
y = (t - bit_start - (A/2) sin(2 pi f_sj t + phi_sj)) (1 + ppm 1e-6)
```

where `phase_s` comes from the four interpolator tables (D0 from `clk_d_rise_ui`, D1 from the fall before it, E0 and E1 from the edge clock that follows), so duty-cycle error and each sampler's own error are charged. The ripple amplitude is half the UIpp per mVpp figure at code k, the listed codes repeated every 32 and interpolated. The sampler decides 1 when `v(y)` exceeds its offset, which also gives an edge sample near a crossing the earlier or the later bit. A dead input has v = 0, so every sampler reads the sign of its own offset. Times are kept as a whole number of UI plus a fraction, so the phase stays exact over millions of bits (a test checks 64 million).

For PRBS7 and other short patterns the waveform is computed once over one pattern period on a grid of 1/2048 UI, and a sample reads the nearest point. PRBS31 convolves the pulse with the bits at each sample. A word takes about 45 us of Python in lock and up to 100 us with offset, sinusoidal jitter and ripple.

The code given to `word(code)` is the one the logic puts out during that word. The logic registers its interpolator lines on the rising edge of `wclk` and captures the word on the falling edge, so the code is at the control pins half a word (32 UI) before that word's capture, and it moves the samples `settle_ui` later. The samples of word w are captured `latency.analog_ui` after its first sample. A sample therefore sees the code of call `w + floor((u + 32 - analog - settle) / 64)`, u being its time in UI from the first sample of its word. The plant refuses an analog latency and settling shorter than 32 UI together, which would need a code not yet asked for. Without ripple figures in the parameter file the plant has no ripple and refuses a request for it. The returned integer has `lines[i]` in bit i, in the order of the "Logic ports and word order" section.

`phase_error_ui` is the phase of the last D0 sample of the word from the nearest eye centre, without random jitter, and `errors(data_bits)` counts data decisions that differ from the bit whose eye centre is nearest, over the last `data_bits` bits (all bits without an argument).

## Loop

`model/loop.py` holds the logic's arithmetic of `doc/blocks.md` (vote, 7.20 phase register, saturating frequency register, wide and narrow gains) and the logic's own pipeline as one constant, `LOGIC_PIPELINE_UPDATES`. It is 1, as `doc/logic.md` gives it: the register value after update u is put out during the words of update u + 2, so it reaches the pins 2.5 `wclk` cycles after the falling edge that captures the last word of update u, as in the RTL. The half cycle comes from the capture on the falling edge. The plant then adds its analog latency and settling. The vote pairs straddle updates, using the previous update's last data and edge bits.

The tolerance and transfer runs start as a long lock leaves the loop: the frequency register holds the offset (`-ppm 1e-6 x 128 x 64` steps an update, 0.8192 for 100 ppm), the codes in the pipeline follow it, and E0 sits half a UI from the eye centre. We preset rather than acquire because a narrow loop under large jitter has so little gain that any start-up error takes thousands of updates to decay. The training trace shows acquisition separately: from code 0 and a cleared frequency register at 100 ppm, wide mode for 3,072 updates, then the gear shift to narrow mode for 2,048 more.

## Jitter tolerance

A run of the bit-level loop passes when the worst distance of any data sample from the closing edge of the PRBS7 eye, without random jitter, stays above the static charges:

```
min_i min(theta_i - left, right - theta_i) > deficit/2 + window/2 + 7.034 sigma + spacing + 10 mV / slope
```

left and right are the edges of the pulse's eye. sigma is the larger of 0.3 ps and the noise deck's `rj_rms_ps`, and 7.034 sigma is the one-sided Gaussian tail at 1e-12, so the error rate is an estimate that assumes Gaussian random jitter and nothing else unbounded. The spacing charge is the larger of the spacing row's limit (0.03 UI) and the spacing bench's three-sigma figure with mismatch (`spacing.mismatch_ui`), or the limit where the file has no such figure, and figures.json says which one was charged. It and the sampler offset row's limit (10 mV, through the crossing slope) are charged against each side, so a static offset costs twice its size in UIpp, which a test checks both on the charge and on data samplers moved by 0.05 UI. The eye deficit is split over the two sides, so the tolerance falls by the deficit itself. Everything else (code quantisation, dither, interpolator nonlinearity as the code turns under the offset, duty-cycle error, ripple and the loop's response to the jitter) comes from the run itself.

Each run starts locked at 100 ppm with 50 mVpp of 100 MHz ripple on the 2.5 V rail, runs 300 updates, then starts the sinusoidal jitter at a zero crossing. The ripple phase is set so that the ripple moves the samplers against the data at the jitter's positive peak, the worst case for one side of the eye. After one jitter period the margin is taken over 4,000 updates (about 26 turns of the code at 100 ppm) or two jitter periods, whichever is longer. The worst coincidence of jitter peak, ripple, code error and code grid takes that long to turn up: on the hand-made file the worst margin at 0.6 UIpp falls from 0.038 UI over 900 updates to 0.023 UI over 3,600 and 0.021 UI over 7,200. The tolerance is found by bisection over 0 to 1 UIpp in ten steps (0.001 UIpp). The curve in `tolerance.png` repeats this at 0.1, 0.3, 1 and 3 MHz with runs of 1,800 updates and eight steps (0 to 4 UIpp below 1 MHz), so those points read up to about 0.02 UIpp high, and adds the 10 MHz figure.

## Jitter transfer

Transfer needs runs of many periods at 1 kHz, so it uses a phase-only loop with the same integer registers, once an update. The vote comes from the edge samplers' phase error against the crossings of one PRBS7 period (their spread from inter-symbol interference is taken from the pulse response), smeared by the random jitter, as the sign of early minus late over 64 transitions in a normal approximation of the counts. The code moves the edge samplers by the mean of the E0 and E1 tables. The code made by update u is in place from update u + 1 + L, where L is `LOGIC_PIPELINE_UPDATES + (analog + settle - 32) / 128` rounded up, the updates from the end of update u until the code has settled. For 120 UI of analog latency and 8 UI of settling L is 2 (1.75 rounded up), so the phase-only loop uses the code from update u + 3, where the bit-level loop has it from 96 UI into update u + 2. There is no frequency offset or ripple.

The 1/64 UI code grid moves the gain of a bang-bang loop by more than 0.1 dB with the input's place between two codes. Each frequency is therefore run eight times with the input 1/16, 3/16 and so on of a step past a code, and the complex transfer (the output's Fourier coefficient at the tone over the input's) is averaged over the eight before taking its magnitude. A run settles for two periods or 50,000 updates, whichever is shorter, and is measured over 20 whole periods, or over as many whole periods as fit in 300,000 updates (3 at 1 kHz, 11 at 3 kHz). On the hand-made file the shorter runs move no gain by more than 0.002 dB from runs of 20 periods and 2 periods of settling. Peaking is the largest gain above the 1 kHz gain, and the bandwidth is where the gain first falls 3 dB below it, interpolated on a log frequency axis between the measured points (1, 3, 10, 30, 50, 60, 72, 85, 100, 120, 150 and 300 kHz).

The interpolator's error repeats within each quadrant but not exactly from one quadrant to the next, and the loop's gain follows the table's local slope. Transfer is therefore taken from eight start codes, 0, 16, 32, 48, 64, 80, 96 and 112, which put the loop at each quadrant crossing and in the middle of each quadrant, and each row reports its worst code: the highest bandwidth and the highest peaking. On the hand-made file codes 16, 48, 80 and 112 give 62.4 kHz and the crossings 80.7 kHz. The 64 runs of one frequency (eight codes of eight offsets) go as lanes of one array that step together, because the time goes into the per-update overhead of Python and numpy, not into the lanes. Eight codes therefore cost little more than one, and we keep all eight. The reference sits at 1 kHz because the integral path's zero lies near 3 kHz and the gain peaks near 10 kHz. A test checks the bandwidth of a proportional-only loop against 0.57 Kp step / (A T) within 10 % at two gains and two amplitudes.

## Results on the hand-made parameter file

`tests/cases/model_params_tt.json` is written by `tests/cases/model_params_tt.py` from estimates in the block notes (0.33 V levels, 22 ps edges, a 35 % slow tail, 0.01 UI of interpolator error, a 4 ps window at 20 mV, a source eye of 0.85 UI over 128 bits and 0.064 UI of spacing with mismatch). It is not a simulation, and these figures only show what the model does with such a file.

| figure | value |
|---|---|
| eye_width_ui (pulse eye less deficit) | 0.850 (0.927 less 0.077) |
| jtol_10mhz_uipp | 0.498 |
| jtran_bw_khz | 80.8 (start code 0; 62.4 at codes 16, 48, 80 and 112) |
| jtran_peak_db | 0.056 (start code 48) |
| budget, UIpp: deficit, window, random, spacing, offset, loop | 0.077, 0.040, 0.042, 0.128, 0.010, 0.095 |
| tolerance curve, UIpp at 0.1, 0.3, 1, 3 and 10 MHz | 0.52, 0.55, 0.52, 0.53, 0.50 |
| CPU with plots | about 160 s, of which about 85 s is the transfer, measured while other jobs loaded the eight cores |

## What it assumes and leaves out

The model assumes the limiter is linear to within the pulse fit's residual, which it prints as `limiter_fit_rms_mv`. What the fit misses of the eye is charged through the source eye, which is taken over the front end's own run of `pulse.source_bits` bits and so sees only the patterns of that run. The lane's model agreement row measures what is left, and the model adds a note when the residual exceeds the sampler sensitivity. Random jitter is Gaussian and white at the value charged. No mismatch is simulated: the spacing and sampler offset limits stand in for it. Ripple is a single 100 MHz tone, on vdd only when asked for (`ripple_vdd_mvpp`). The plant applies a code step at once after the settling time, with no phase transient on the way. It leaves out the demultiplexers' capture timing, sampler metastability, crosstalk, the sequencer (which the logic bench covers) and any noise other than the jitter and ripple named here.
