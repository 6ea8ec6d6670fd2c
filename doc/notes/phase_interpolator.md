# phase_interpolator

The interpolator sums the I and Q clocks in four npn13G2 pairs that share one collector load: a plus and a minus pair for each clock, the minus pairs with crossed collectors. The clocks reach the pair bases through MIM coupling capacitors and a capacitive divider, so the pairs see about 95 mVppd and stay close to linear, and their bias comes from a VBE replica rather than from the clock common mode. A 32-cell current DAC of 1.6 mA feeds the pairs. Each cell is a copy of the tail unit scaled to its arctangent weight, and its control line steers it to the I or the Q sum. The sign lines then steer each sum to the plain or the inverted pair of its clock. Two CML stages follow (2 mA and 3 mA), and emitter followers drive the lower-level clock.

We keep every sg13_lv switch low in the stack. The pair emitters sit near 0.54 V at ss_cold and 0.71 V at ff_hot, so a switch that is off with its gate at 0 V sees at most about 0.95 V. The cells and the sign switches together drop about 0.15 V at ss_cold, which leaves at least 0.38 V across every cell tail.

The pairs run at less than 0.1 mA per Nx unit. At higher density the emitter resistance degenerates the pair that carries most of the current, its gain no longer follows its current, and the arctangent weights stop working. Every pair also carries a 200 uA keep-alive sink, so a pair whose side has been empty takes its first cell without a slow recovery. The sinks of a plus and a minus pair cancel at the output.

## Design failures met

**Pairs driven at full clock swing.** With the 400 mVppd clock straight on the pair bases the pairs limit, and a behavioural estimate of tanh-shaped I and Q vectors under arctangent weights gave 0.08 to 0.1 UI of INL. The capacitive divider brings the pair input to about 95 mVppd, where the same estimate gives under 0.02 UI.

**Gain not in step with current.** The first pairs were Nx=2 at 3.2 mA. The quadrant phase came out as an S-curve, with steps of 2.0 ps near the quadrant ends and 1.1 ps in the middle (1.57 ps ideal), because re degenerates the heavily loaded pair. Moving to Nx=10 at 1.6 mA brought the steps to between 1.4 and 2.0 ps at tt.

**Slow first cell.** When a cell entered an empty side, its own 75 uA had to pull the idle pair's emitter and the sum node down by about 0.5 V, and the phase took about 1 ns to arrive. The keep-alive sinks fixed this.

**Sign gates kicked off the rails.** When a side empties or fills, its pair emitter moves by up to 0.3 V, and the sign switch capacitance coupled that into the sign lines, which are driven through 1 kohm. The sign inverter saw |VGS| of 1.34 V at ff_hot. The sign switches are now driven by two strong inverters with 100 fF on each gate.

**Sign switches too narrow.** The sign switches have their sources near 0.4 V, so their overdrive at ss_cold is small. A 20 um switch dropped 0.26 V at 1.6 mA and left the cell tails near 0.25 V. They are now 80 um (0.12 V drop).

**Control inverter undershoot.** On a falling control edge the cell inverter output dipped 60 mV below ground, through its own Miller capacitance and through the I switch as the tail node fell, and the inverter PMOS saw 1.32 V at ff_cold. 20 fF on the inverter output holds the worst case to 1.30 V.

**Tail starved during hand-over.** With a weak cell inverter the I switch took 0.3 ns to turn on after the Q switch turned off at ss_cold, and the cell tail sat near 0.1 V for that time. The inverter PMOS is now 2 um, which shortens the dip to about 0.1 ns. Extra capacitance on the tail node also helped, but it loaded the sum nodes and lengthened the phase settling after each step, so we left it out.

**Buffer tail and VCE limits.** Worked out by hand with the common-mode shift in the loads alone, the stage 2 tail at ff_hot (1.32 V) and the stage 2 VCE at ss_cold (1.6 V) left about 20 mV of room. A resistor in series with each buffer tail now takes part of the drop. Later, with 250 ohm of shift in the core load, stage 1 reached a VCE of 1.604 V at ss_cold and its tail fell to 0.32 V, so the core shift is now 150 ohm. Both limits now keep more than 0.1 V of margin.

**Bench start-up.** A Q source that starts at its negative peak charges the coupling capacitors off centre, and the phase drifted for several nanoseconds. The Q sources now start a quarter period late, so every source sits at its common mode at the operating point.

## Interface notes

At code 0 the output follows the I clock, delayed by the block, and every code step delays it by a further 1/64 UI. The delay from the I input to the output at code 0 is 37.3 ps at tt (30.5 to 45.6 ps over the corners). The output common mode follows vcc less a load drop and one VBE, 1.45 V at tt, 1.27 V at ss_cold and 1.66 V at ff_hot, with at least 326 mVpp a side. The block draws 12.6 mA from vcc at tt (11.4 mA at ss_cold, 13.8 mA at ff_cold) and only leakage from vdd between code changes.

The benches load the output as the lane does: two samplers, each a master and a slave clock pair of Nx=4 on a 4 mA tail, the divider's two Nx=1 clock pairs on 0.6 mA, and 40 fF of wire a side. The code sweep applies one code every 2 ns and measures the last three clock periods of each code, because the quadrant crossings need up to about 1.2 ns to settle at ss_cold. One sweep took 9 to 13 minutes of wall time a corner on this machine.

## Measured figures

All figures come from the schematic. The first six rows come from pi_code_sweep.sp read by pi_phase.py, the last three from pi_stress.sp read by pi_stress.py.

| figure | tt | ss_cold | ff_cold | ff_hot | ss_hot |
|---|---|---|---|---|---|
| steps_per_ui | 64.14 | 64.16 | 64.25 | 64.10 | 64.10 |
| min_step_ui | 0.0139 | 0.0132 | 0.0136 | 0.0144 | 0.0141 |
| max_step_ui | 0.0199 | 0.0206 | 0.0235 | 0.0186 | 0.0191 |
| inl_ui | 0.0112 | 0.0141 | 0.0126 | 0.0083 | 0.0106 |
| delay I to out at code 0 (ps) | 37.3 | 41.9 | 30.5 | 33.3 | 45.6 |
| output swing a side (mVpp) | 357 to 370 | 355 to 374 | 349 to 367 | 326 to 344 | 335 to 358 |
| largest npn13G2 VCE (V) | 1.392 | 1.478 | 1.512 | 1.411 | 1.339 |
| largest sg13_lv voltage (V) | 1.245 | 1.193 | 1.302 | 1.295 | 1.185 |
| smallest sink VDS, steady (V) | 0.486 | 0.384 | 0.549 | 0.596 | 0.422 |
