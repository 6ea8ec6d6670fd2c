# Input channel

The lane's input crosses a module trace and package that we model as one 100 mm RLGC line per side, 50 ohm, with 4.0 dB of loss at 4.977 GHz (the Nyquist frequency of 9.953 Gb/s). The differential channel is two identical uncoupled lines, one per side. The physical parameters live in `bench/channel.toml`, and `baltrack/channel.py` builds the line in scikit-rf and writes the ngspice ladder `bench/channel_ladder.sp`.

Both loss mechanisms are causal in the model. The skin term is R_s sqrt(f)(1 + j) per metre, so its internal inductance comes with it, and the dielectric follows the Djordjevic-Sarkar law, which keeps tan delta nearly flat across its band and lets the capacitance fall slowly with frequency. We need this because the ladder is made of R, L and C and is causal by construction. A line with constant C and G proportional to f has no dispersion to go with its loss, so an RLC ladder could not follow its phase.

![Channel loss](../img/channel_loss.png)

## Parameters

| key | value | meaning |
|---|---|---|
| length | 100 mm | one side of the pair |
| resistance_dc | 8.0 ohm/m | copper DC resistance |
| skin_coefficient | 3.5 mohm/m per sqrt(Hz) | R = 3.5e-3 sqrt(f) per metre, plus the same reactance |
| inductance | 318 nH/m | external inductance |
| capacitance | 130 pF/m | at 4.977 GHz |
| loss_tangent | 0.0202 | at 4.977 GHz, set so the loss there is 4.0 dB |
| dielectric_low, dielectric_high | 1 MHz, 100 GHz | Djordjevic-Sarkar band |
| sections | 12 | ladder sections per side |
| delay | 52 ps | delay kept in the ladder |
| skin_branches, dielectric_branches | 3, 4 | parallel R-L and series R-C branches per section |

The line has a characteristic impedance of 50.07 ohm and a delay of 651 ps at 4.977 GHz. Its loss is 6.58 dB at 10 GHz and 10.85 dB at 20 GHz (model).

## Ladder

Each side is a symmetric ladder of 12 sections followed by a lossless `T` line (`rel=10`) of 599 ps. A section holds a series L, the DC resistance and three parallel R-L branches for the skin effect, then a shunt C and four series R-C branches for the dielectric loss. The end shunts carry half values. The whole subcircuit has 428 elements. The ladder keeps only 52 ps of the delay, so its sections are 4.3 ps long and it stays accurate far above 10 GHz.

The fit starts from linear fits of the skin and dielectric terms by branches with fixed corners, then refines every element value with a least-squares fit of the complex S21 of ladder and T line against the model, from 2 MHz to 20 GHz. The DC resistance is pinned to the line's 0.8 ohm. `write` refuses to produce a ladder that misses the model by more than 0.05 dB below 10 GHz, or one with a branch that the fit has shrunk to nothing or pushed out of band.

| port | use |
|---|---|
| in_p, in_n | from the 50 ohm source, one per side |
| out_p, out_n | to the pads (the 150 fF per side is added by the lane, not by `channel`) |
| gnd | reference of both lines |

The first lines of the generated file name the command and the SHA-256 of `bench/channel.toml`. A test checks that digest, so a parameter change without a new `write` fails.

To regenerate and check:

```
python3 -m baltrack.channel write bench/channel_ladder.sp
python3 -m baltrack.channel plot doc/img/channel_loss.png
python3 -m baltrack.channel check
python3 -m pytest -q tests/test_channel.py
```

## Results

The pulse is a 1 V trapezoid of 100.47 ps width at half height with 10 ps edges, driven through 50 ohm into a 50 ohm load. The model's pulse response comes from an FFT of its S21 with 0.5 ps steps over 8.2 ns. The ngspice transient runs 3 ns with a 0.5 ps step. Agreement is the largest difference in the first 3 ns divided by the model's peak.

| figure | value | source and run |
|---|---|---|
| loss at 4.977 GHz | 3.997 dB | model, `check` |
| loss at 4.977 GHz, p and n sides | 3.996 dB | ngspice `.ac` of the ladder, `check` |
| largest loss difference, 1 kHz to 10 GHz | 0.009 dB | ngspice `.ac` of the ladder, 401 points through `simulate_ac` |
| largest loss difference, 10 to 20 GHz | 0.039 dB | same run |
| largest phase difference up to 20 GHz | 0.12 deg | same run |
| pulse response peak | 0.409 V at 782 ps | model, FFT |
| pulse response difference | 1.4% of peak | ngspice transient of the ladder against the model, `check` |
| ngspice against the fitted ladder's own FFT | 0.1% of peak | same transient |
| 26 ns PRBS7 transient of the channel alone with pads | 2.2 s | ngspice, 1 ps step, scratch deck |

Almost all of the pulse difference is ringing at the pulse edges from the ladder above 20 GHz, because ngspice agrees with the fitted ladder's own FFT to 0.1%. With 20 ps edges the difference falls to 0.5%.

The test limits are 0.02 dB at 4.977 GHz, 0.1 dB up to 10 GHz and 3% of peak for the pulse. To show that the pulse measure is tight enough, the test also compares the ngspice response with wrong references, all of which must exceed twice the limit:

| wrong reference | difference |
|---|---|
| model with R_dc, skin coefficient and tan delta doubled (7.98 dB) | 36.5% |
| response shifted by +5 ps and -5 ps | 17.7%, 16.6% |
| inverted response | 199% |

## Failures and fixes

The first linear branch fits had one branch per decade and weighted their error against the whole series impedance and shunt admittance. A 1% error there is as large as the loss terms themselves, so even with 200 sections the ladder missed the model by 0.3 to 0.4 dB at 10 GHz. We now weight the linear fits against the loss terms alone and refine all element values against the model's complex S21, which brings the miss below 0.01 dB.

Before the refinement, the share of delay kept in the ladder also mattered. With 15% of it (98 ps) in 20 sections of 6 branches each, the ladder missed by 0.10 dB at 10 GHz and 0.5 dB at 20 GHz, because its sections were 4.9 ps long. We keep 52 ps (8%), which the refined fit handles with 12 to 24 sections. With 80 ps in 12 sections, or with 10 sections, the fit has to give up a branch and `write` stops.

Leaving the DC resistance free let the fit put 1.54 ohm at DC instead of 0.8 ohm, a 0.06 dB error at low frequency that the 20 MHz fit band did not see. The DC resistance is now pinned and the fit band starts at 2 MHz.

With four skin branches the fit drove the top one to 1 micro-ohm in parallel with 2e-18 H, a branch that does nothing but put tiny elements into the netlist. Three skin branches fit as well (0.009 dB below 10 GHz), and the fit now refuses any branch that carries less than 0.1% of its group or whose corner lies outside 100 kHz to 1 THz.
