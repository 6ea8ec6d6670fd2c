# Design notes

Each failure met while building the first lane, with its cause and the fix. The block notes in `doc/notes/` give the same failures with their figures.

## Lane

**The lane's operating point did not solve.** The whole lane (about 1,100 HBTs and MOS devices) failed ngspice's operating point at tt with every homotopy it has: dynamic and true gmin stepping, source stepping and the transient operating point, with the default solver and with KLU, with `.nodeset` on the bias line and with nodesets taken from a partial transient. The front end alone solved. Removing single blocks made it solve or fail with no clear pattern, so no one block is at fault. We now start every lane deck from power-up instead: the rails ramp from zero over 1 ns (`tran ... uic`), the first data bit is held until 10 ns, and the comparison, eye, power and stress windows all start after that.

**Self-heating stops the power-up in NaN.** With the kit's npn13G2 self-heating network on, the power-up transient stopped at about 1 ns with every node at NaN, and ngspice's message blamed the temperature limiting function. It happened with self-heating left on in any one of the sampler, divider, demultiplexer, converter, word clock driver or interpolator, with and without the package inductance, and with a smooth exponential ramp. The lane bench therefore runs every npn13G2 with `selft=0`, at the corner's temperature, on its own copy of the cells. The block testbenches keep self-heating on. This stays open in `signoff/pending`.

**The bias line took 500 ns to charge.** The tail gates hang about 110 pF on vbn, and the first bias block charged it from the 100 uA reference alone, through a 5 kohm filter. A power-up start needs it charged within a few nanoseconds, so `bias` now copies the reference fifty-fold into a diode of fifty tail units at 5 mA, which charges the line in about 10 ns and holds it stiffer against tail kicks.

**A raw-file check rejected good runs.** With `.option interp` the last output point lies up to one output step short of the stop time, and the first check of the stop time failed every run. It now allows 20 ps.

**The interpolator's pair bias settled for 30 ns.** In the first power-up lane run the edge interpolator's Q minus pair showed 1.81 V of VCE at tt. Its bases are AC coupled and biased from a replica through 5.5 kohm and 3 kohm, so they were still rising 20 ns after the data started. The replica now runs at 0.9 mA with Nx=8 and 690 ohm, the bases settle in about 2 ns, and the largest VCE at tt is 1.33 V.

**Converter overshoot at ff_cold.** The lane at ff_cold gave 1.331 V on the NMOS that stands for a demux_1to8 data input, because the cml_to_cmos output overshoots the 1.26 V rail on its edges. Not fixed yet.

**Demux bench errors at the slow corners.** The sixteen demux_1to8 with the word_divider gave 53 and 59 errors in 256 bits at ss_hot and ss_cold, and none at tt and ff_cold. The cause is not found yet.

**One ck4 for all four demultiplexers.** The first-stage demultiplexers take ck2 from the divider's i and q, 100 ps apart, so one shared ck4 cannot sit at the centre of both windows. ck4 is the second divider's q, which centres D1 and E1 and leaves D0 and E0 about 100 ps from their capture instant.

## Blocks

**Limiter gain was 3.4 dB.** The first stage had 20 ohm of emitter degeneration on top of the npn13G2's own emitter resistance and the follower's. Removing it and going to an Nx=6 pair gave 10.7 dB. A cascode was added because the off pair device reached 1.93 V VCE at ff_cold.

**Sampler raced through at the falling clock edge.** With equal clock pairs and a sine clock both latches were partly open near the crossing, and at ss_hot the slave took the next bit. The hold-side clock device is now twice the track side, which also cut the window at ss_hot from 11.7 to 6.2 ps.

**Divider divided by 1.6 at ff_hot.** Equal clock pairs let both latches pass at a 1 GHz input. Hold sides of Nx=3 against track sides of Nx=1 fixed it.

**Demultiplexer outputs dipped at mid-bit.** The same race as the sampler's. Dropping the latches from 0.8 to 0.6 mA slowed the master and raised the smallest mid-bit level from 219 to 231 mV.

**Converter too slow through a resistive level shift.** Followers and a divider straight into a PMOS pair gave 400 to 480 ps of delay and starved the tail at ss_cold. An HBT pair ahead of the followers gives gain and fixes the follower levels.

**Word clock driver too slow without an HBT stage.** 200 mV on the inverter gates gave 380 ps of delay. A pair ahead of the coupling capacitors gives about 0.3 V of overdrive.

**Interpolator pairs limited.** At the full clock swing the pairs limit and the arctangent weights stop working (0.08 to 0.1 UI INL). A capacitive divider brings the pairs to about 95 mVppd, and pairs of Nx=10 at under 0.1 mA per unit keep their gain in step with their current. Keep-alive sinks let an empty side take its first cell without a 1 ns recovery, and the sign switches are 80 um wide so the cell tails keep 0.38 V at ss_cold.

**Channel ladder missed the model by 0.4 dB.** Branch fits weighted against the whole series impedance left errors as large as the loss terms. Fitting against the loss terms alone and refining every element against the complex S21 brought the miss under 0.01 dB.
