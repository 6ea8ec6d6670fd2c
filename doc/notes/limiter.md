# Limiter

The limiter is two identical `limiter_stage` cells in series, with 10 fF of wire per side between them. Each stage buffers its inputs with npn13G2 followers (Nx=2, about 2 mA each into 780 ohm of rppd) and drives an Nx=6 switching pair from a tail of 60 tail units. The pair's collectors reach the 53 ohm rppd loads through an Nx=4 cascode whose base sits at about vcc - 0.1 V, set by a 1 k / 24 k rppd divider and held to vcc by 150 fF of MIM. Both stages are non-inverting, so `out_p` follows `in_p`.

The cascode is there for the ratings, not for speed. With followers in front of the pair, the pair's common emitter sits two base-emitter drops under an input that is close to vcc, so without the cascode the device that is switched off carries almost that whole difference as VCE.

| port | use |
|---|---|
| in_p, in_n | upper-level data, common mode vcc - 0.05 V (termination) or about vcc - 0.16 V (first stage) |
| out_p, out_n | upper-level data, common mode 0.155 to 0.175 V below vcc, 315 to 340 mV per side |
| vcc | 2.5 V rail, 10.2 mA per stage at tt (0.1 mA of it in the cascode divider) |
| gnd | ground and substrate |
| vbn | tail gate, 60 tail units per stage |

## Design problems met

**Gain was 3.4 dB in the first cut.** The first cut had an Nx=3 pair with 20 ohm of emitter degeneration between split tails, aiming at 9 dB. The npn13G2 emitter resistance is 7.13 ohm x 4/Nx (28.5 ohm at Nx=1), and the follower adds its own emitter resistance and 1/gm in series with the pair's input, so the degeneration was not needed at all. We removed it, went to one tail and an Nx=6 pair, and the stage now gives 10.7 dB at tt. Raising the follower current from 2 to 3 mA gained only 0.1 dB, so the followers stay at 2 mA.

**The off pair device reached 1.92 V VCE at ff_cold without the cascode.** We ran the headroom deck on a copy of the stage with the cascodes shorted out and saw 1.82 V in the first stage and 1.93 V in the second. Adding the cascode brings the largest VCE to 1.23 V at ff_cold, and the pair's own VCE stays between 0.64 and 1.25 V at every corner.

**Gain fell at the hot corners.** With an Nx=5 pair and 47 ohm loads the limiter gave 18.1 dB at tt but 14.7 dB at ss_hot, because the gain scales with swing over kT/q. With 100 mVppd at the pads the output eye height at ss_hot was only 441 mVppd. We went to Nx=6 and 53 ohm (340 mV swing) at the same current, which gives 17.7 dB and 566 mVppd at ss_hot. Each stage is therefore above the 9 dB aim at tt (10.5 to 10.7 dB).

**An Nx=2 dummy sampler pair loads 23 fF.** The first bench load modelled each sampler data input as an Nx=2 pair at 1 mA per device, which measured 23 fF per side, well above the 10 to 15 fF expected. The benches now use an Nx=1 pair at the same bias (11 fF at tt) plus a 4 fF stub, so each sampler input is 15 fF and the whole load is 90 fF per side with the 30 fF of wire.

**The falling output undershoots by about 115 mV for 20 to 30 ps.** At every crossing the second stage's common emitter dips by about 0.1 V, because its input swing is large. The drain capacitance of the 60 tail units then recharges through the device that has just turned on, and that extra current shows up on the output that is falling. An ideal tail current source in a copy of the stage removes it completely. It does not close the eye (the crossing spread stays under 5 ps), so we left it, since fixing it needs either a different tail device or a series resistor that would cost the headroom we need at ss_cold.

**The operating point needs gmin stepping.** Every deck with the PSP tail and the self-heating HBT model prints "The temperature limiting function received NaN" once, after which ngspice falls back to gmin stepping and converges. With an ideal tail current source the message goes away. The solution it finds matches the hand estimate, so we take the message as a Newton-iteration artefact of the first step.

## Measured figures

Every figure below comes from the schematic (kit models, estimated wire loads). Each deck was run from a folder holding the kit's `.spiceinit` and the named corner header copied to `header.spice`.

Gain and bandwidth come from `bench/blocks/limiter_ac.sp`. The stage 1 figures are measured from the pads to the first stage's output, with the second stage as its load. The stage 2 and limiter figures are measured with four sampler inputs and 30 fF of wire on the output. The input capacitance is per side at 5 GHz with differential drive, including 2 fF of wire.

| corner | stage 1 gain dB / BW GHz | stage 2 gain dB / BW GHz | limiter gain dB / BW GHz | input capacitance fF | limiter supply mA | output CM below vcc V |
|---|---|---|---|---|---|---|
| tt | 10.68 / 51.3 | 10.46 / 24.1 | 21.14 / 21.8 | 6.5 | 20.48 | 0.163 |
| ss_hot | 8.99 / 36.0 | 8.69 / 19.2 | 17.68 / 16.7 | 7.8 | 19.22 | 0.174 |
| ss_cold | 11.24 / 44.1 | 11.00 / 21.3 | 22.24 / 19.1 | 6.9 | 18.05 | 0.163 |
| ff_cold | 12.27 / 71.2 | 12.07 / 29.6 | 24.35 / 27.6 | 5.6 | 22.27 | 0.155 |
| ff_hot | 9.24 / 58.9 | 9.04 / 27.2 | 18.28 / 24.7 | 6.1 | 23.07 | 0.159 |

Swing and eye come from `bench/blocks/limiter_tran.sp`. It sends 147 bits of PRBS7 at 9.953 Gb/s from a 50 ohm per side source with 35 ps edges into two 50 ohm rppd resistors to vcc, writes a raw file, and measures the last 126 bits with `limiter_eye.py`, which reads it with `baltrack.raw`. "Full" is 400 mVppd of EMF (200 mVppd at the pads). "Small" is 200 mVppd of EMF (100 mVppd at the pads), which stands in for the isolated bits after the channel. Swing is per side, between the medians of the ones and zeros at the bit centres. Eye width is one UI less the spread of the zero crossings, and eye height is the smallest differential value at the bit centres.

| corner | swing mV full / small | eye width ps full / small | eye height mVppd full / small |
|---|---|---|---|
| tt | 330 / 318 | 97.8 / 96.6 | 655 / 623 |
| ss_hot | 341 / 295 | 98.4 / 97.5 | 673 / 566 |
| ss_cold | 334 / 324 | 97.8 / 96.6 | 661 / 639 |
| ff_cold | 317 / 312 | 97.4 / 95.6 | 630 / 619 |
| ff_hot | 314 / 277 | 98.1 / 96.9 | 624 / 530 |

The tt row was rerun after the reader moved to raw files and `baltrack`, and gave the same figures to the last digit shown.

Headroom comes from `bench/blocks/limiter_headroom.sp`, over 4 ns of the full PRBS7 input. The rail reaches the limiter through the package path (0.5 ohm, 1 nH) with the lane's 150 pF of decoupling, and a DC sink on the die side of the package resistor carries the rest of the lane's current (130, 150 and 168 mA at 2.375, 2.5 and 2.625 V, less 24 mA for the limiter and its four sampler stand-ins). The die rail therefore sits 65 to 84 mV under the supply, as in the lane. The lv figure is the largest of |VGS|, |VGD| and |VDS| of both tails.

| corner | smallest tail VDS V | largest HBT VCE V | smallest HBT VCE V | largest lv voltage V |
|---|---|---|---|---|
| tt | 0.533 | 1.175 | 0.608 | 0.706 |
| ss_hot | 0.558 | 1.099 | 0.575 | 0.728 |
| ss_cold | 0.306 | 1.242 | 0.645 | 0.509 |
| ff_cold | 0.568 | 1.222 | 0.636 | 0.742 |
| ff_hot | 0.837 | 1.064 | 0.561 | 1.002 |

Without the lane's current the smallest tail VDS was 0.354 V at ss_cold (0.591 V at tt), so the IR drop takes 48 mV from the tail at ss_cold. The tail units still carry about 95 % of their current at 0.3 V.

## Not yet run

The channel, pads and the project's own termination and bias blocks are not in these benches. Offset from mismatch is not simulated. The limiter is DC coupled with about 21 dB of gain, so an input offset appears about eleven times larger at the samplers. Noise and supply ripple are not run.
