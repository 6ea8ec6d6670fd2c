# Bias

`bias` makes the tail gate line vbn for every CML tail in the lane. vbn is the gate voltage of one tail unit (`sg13_lv_nmos w=10u l=1u`) carrying the 100 uA reference, which is exactly what the block testbenches use as their stand-in (a current source into one diode-connected unit). A tail of N units then carries N x 100 uA at its own drain voltage, and follows the reference over corners.

The reference current enters a replica made of one npn13G2 (Nx=1) diode stacked on one diode-connected tail unit. An npn13G2 follower (two Nx=10 devices) takes its base from the top of the replica and drives the line, with twenty diode-connected tail units as its sink. The follower runs at 2 mA, which is 100 uA per Nx like the replica, so its base-emitter drop equals the replica's and vbn lands on the replica's tail unit voltage. The follower's collector sits 1.3 base-emitter drops under vcc, set by an npn13G2 VBE multiplier (1.2 k and 3.9 k rppd) that still passes the large power-up current. A 5.4 pF MIM sits on the line against tail kicks.

Nothing in the block runs from vdd, so the 1.2 V rail and its ripple never reach the tails. The first bias took its 5 mA from vdd through PMOS and NMOS mirrors, and the tails followed that rail (see below).

| port | use |
|---|---|
| iref | 100 uA into the block from the bench, at about 1.26 V at tt |
| vbn | tail gate line, 0.46 V at tt, 0.42 to 0.51 V over corners |
| vcc | 2.0 mA at tt |
| vdd | not used, kept for the agreed port order |
| gnd | ground and substrate |

Note that anything that loads iref takes current from the replica. A 1 Mohm resistor from iref to ground, for example, takes 1.3 uA and lowers every tail by about 1.3 %.

## Design problems met

**The tail current followed the 1.2 V rail.** The first bias copied the reference fifty-fold through a 0.5 um NMOS mirror into a 0.3 um PMOS mirror on vdd, and fed the 5 mA into a diode of fifty tail units. Both mirrors' output drains move with vdd while their input diodes do not, so the tail current rose by 30 to 45 % per volt of vdd (38 % at tt), and by 41 to 52 % per volt at 100 MHz. At tt and 1.2 V it also sat 5 % above the block testbenches' stand-in, and 12 % above it at ff_cold with 1.26 V. The follower design uses no vdd at all, and its tails sit within 0.5 % of the stand-in at tt, ss_cold and ff_cold.

**The follower's base current comes out of the reference.** At ss_hot the npn13G2 beta is about 270, so a 2 mA follower takes 7 uA from the 100 uA reference, and vbn fell 11 mV under the stand-in (about 6 % of tail current). A 21 kohm rppd in series with the replica's base raises the replica's drop by its own base current, which scales with the same 1/beta, and this halves the loss (3.1 % at ss_hot, 0.5 % or less elsewhere).

**A larger base resistor made vbn overshoot.** In a 3 mA version with 47 kohm, which cancelled the loss almost fully at ss_hot, the replica's base lagged the reference node at power-up, the follower ran ahead, and vbn overshot by 36 mV and settled in 4.8 ns at tt. A 96 fF bypass across the resistor made it worse (44 mV, 14.5 ns), because the capacitor held the transient base current's drop for 4.5 ns. We went back to 21 kohm with no bypass, where the overshoot is 1.4 mV or less.

**The follower saw 1.55 V of VCE at ff with 125 C.** With its collector one diode under vcc, the follower's emitter at 0.42 V left 1.55 V across it. The VBE multiplier puts the collector 1.3 drops under vcc, and the largest VCE in the block is now 1.43 V (ss_cold, 1.40 V at ff_cold).

**Power-up is slowest at ss_hot (not fixed).** The line needs 9.3 ns to come within 5 mV at ss_hot, against 1.5 to 5.0 ns at the other corners. While the follower charges the 110 pF, its base current at the low ss_hot beta takes most of the reference, so the replica's own tail unit charges slowly and the whole chain follows it. The 3 mA version reached 5.3 ns at ss_hot, but only with the 47 kohm resistor that overshoots at tt, so we kept 2 mA. The first bias took 13 to 23 ns.

## Measured figures

Every figure comes from the schematic, with `bench/blocks/bias_tran.sp`. The deck loads the line with the lane's 1056 tail units (87 pF at their operating point, drains at 0.55 V) and 23 pF of MIM, so the line carries the 110 pF the lane has while its tails are still in triode. It measures forty tail units with their drains at 0.55 V unless a drain voltage is given, and compares them with forty units on the testbenches' stand-in. The power-up starts from a 1 ns ramp of both rails, and the settling times count from the start of the ramp. The npn13G2 self-heating network is on, as in every block testbench.

| figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| vbn (V) | 0.4624 | 0.5043 | 0.5085 | 0.4221 | 0.4201 |
| forty units (mA) | 4.075 | 3.911 | 4.037 | 4.178 | 4.127 |
| forty units against the stand-in (%) | -0.49 | -3.10 | -0.30 | +0.30 | -0.03 |
| forty units at vdd 1.14 / 1.26 V (mA) | 4.075 / 4.075 | 3.911 / 3.911 | 4.037 / 4.037 | 4.178 / 4.178 | 4.127 / 4.127 |
| tail current against vdd, DC and 100 MHz (% per V) | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| tail current against vcc, DC (% per V) | 1.0 | 1.1 | 1.0 | 1.2 | 2.8 |
| tail current against vcc at 100 MHz (% per V) | 16.2 | 13.4 | 19.9 | 16.3 | 12.7 |
| forty units, drain at 0.30 / 0.40 V (mA) | 3.770 / 3.908 | 3.623 / 3.766 | 3.704 / 3.848 | 3.832 / 3.982 | 3.825 / 3.976 |
| forty units, drain at 0.70 / 0.90 V (mA) | 4.223 / 4.392 | 4.031 / 4.167 | 4.202 / 4.394 | 4.350 / 4.549 | 4.252 / 4.393 |
| vbn within 5 mV after power-up (ns) | 4.2 | 9.3 | 3.9 | 1.5 | 5.0 |
| vbn within 2 mV after power-up (ns) | 5.1 | 11.0 | 4.5 | 1.6 | 6.0 |
| vbn overshoot at power-up (mV) | 0.8 | 0.3 | 0.9 | 1.4 | 0.7 |
| vcc current (mA) | 1.99 | 1.93 | 1.99 | 2.01 | 2.00 |
| largest HBT VCE (V) | 1.37 | 1.27 | 1.43 | 1.40 | 1.32 |

A 50 mVpp tone at 100 MHz on vcc therefore moves the tail current by 0.6 to 1.0 %pp, mostly through the follower's collector-base capacitance into the replica node. The same tone on vdd moves nothing.

The first bias, in the same deck:

| figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| vbn at the corner's vdd (V) | 0.4696 | 0.5101 | 0.5066 | 0.4340 | 0.4395 |
| forty units at vdd 1.14 / 1.20 / 1.26 V (mA) | 4.208 / 4.309 / 4.402 | 4.044 / 4.132 / 4.212 | 3.967 / 4.081 / 4.186 | 4.453 / 4.566 / 4.671 | 4.451 / 4.536 / 4.614 |
| forty units, drain at 0.40 V, at the corner's vdd (mA) | 4.132 | 3.895 | 3.783 | 4.461 | 4.446 |
| tail current against vdd, DC and 100 MHz (% per V) | 38 / 41 | 34 / 30 | 45 / 52 | 40 / 49 | 30 / 28 |
| vbn within 5 mV after power-up (ns) | 17.1 | 23.4 | 16.4 | 13.4 | 20.3 |
| vdd current (mA) | 10.4 | 10.0 | 9.8 | 11.0 | 11.0 |

The lane's tails at tt therefore carry 5.4 % less than with the first bias (4.08 against 4.31 mA for forty units at 0.55 V), and the same as in every block testbench. The block draws 5 mW from vcc in place of 12.5 mW from vdd.

With self-heating off, as the lane runs it, vbn sits 0.1 to 0.5 mV lower and the settling times are 4.6 ns (tt), 9.8 ns (ss_hot), 4.2 ns (ss_cold) and 1.5 ns (ff_cold) with no overshoot.

## Running the deck

The deck includes `header.spice` from the folder it runs in, beside the kit's `.spiceinit`, and prints a line starting with `error:` in place of its figures when a sweep or the power-up did not complete.

```
cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit .
cp <corner header> header.spice
PDK=ihp-sg13g2 ngspice -b <repository>/bench/blocks/bias_tran.sp
```
