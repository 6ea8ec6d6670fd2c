# Design notes

Each failure met while building the first lane, with its cause and the fix. The block notes in `doc/notes/` give the same failures with their figures.

## Lane

**The lane's operating point did not solve.** The whole lane (about 1,100 HBTs and MOS devices) failed ngspice's operating point at tt with every homotopy it has: dynamic and true gmin stepping, source stepping and the transient operating point, with the default solver and with KLU, with `.nodeset` on the bias line and with nodesets taken from a partial transient. The front end alone solved. Removing single blocks made it solve or fail with no clear pattern, so no one block is at fault. We now start every lane deck from power-up instead: the rails ramp from zero over 1 ns (`tran ... uic`), the first data bit is held until 10 ns, and the comparison, eye, power and stress windows all start after that.

**Self-heating stopped the first power-up in NaN.** With the kit's npn13G2 self-heating network on, the first lane's power-up stopped at about 1 ns with every node at NaN, and ngspice's message blamed the temperature limiting function. The lane ran every npn13G2 at `selft=0` until the later lane was tried again with self-heating on: it ran through 14 ns at tt and 10 ns at tt with 125 C, ff_cold, ss_hot and ss_cold with no NaN and no limiter message (schematic, scratch runs of the cells of bcb3b62). The old failure could not be brought back. The same 1 ns linear ramp with a data source held at its full common mode stops today's blocks at 2.06 ns in "timestep too small" at an edge sampler, with or without self-heating, so that stimulus was the trouble and not the thermal network. The npn13G2 thermal time constant is about 5 ns and hardly depends on Nx, so the devices warm up during the first 10 ns of data. The hottest, the sampler clock tails and the limiter's second followers at 1.8 mW, sit 9.7 K above ambient at 14 ns against about 11 K at steady state. Against the `selft=0` deck at tt from 10 to 14 ns the rails and vbn agree within 0.5 mV and the clock edges within 0.14 ps, and the run costs the same. The lane now runs the corner's cells as they are.

**The bias line took 500 ns to charge.** The tail gates hang about 110 pF on vbn, and the first bias block charged it from the 100 uA reference alone, through a 5 kohm filter. A power-up start needs it charged within a few nanoseconds, so `bias` now copies the reference fifty-fold into a diode of fifty tail units at 5 mA, which charges the line in about 10 ns and holds it stiffer against tail kicks.

**A raw-file check rejected good runs.** With `.option interp` the last output point lies up to one output step short of the stop time, and the first check of the stop time failed every run. It now allows 20 ps.

**The interpolator's pair bias settled for 30 ns.** In the first power-up lane run the edge interpolator's Q minus pair showed 1.81 V of VCE at tt. Its bases are AC coupled and biased from a replica through 5.5 kohm and 3 kohm, so they were still rising 20 ns after the data started. The replica now runs at 0.9 mA with Nx=8 and 690 ohm, the bases settle in about 2 ns, and the largest VCE at tt is 1.33 V.

**Converter overshoot at ff_cold.** The lane at ff_cold gave 1.331 V on the NMOS that stands for a demux_1to8 data input, because the cml_to_cmos output overshoots the 1.26 V rail on its edges. Not fixed yet.

**Demux bench errors at the slow corners.** The sixteen demux_1to8 with the word_divider gave 53 and 59 errors in 256 bits at ss_hot and ss_cold, and none at tt and ff_cold. The cause is not found yet.

**One ck4 for all four demultiplexers.** The first-stage demultiplexers take ck2 from the divider's i and q, 100 ps apart, so one shared ck4 cannot sit at the centre of both windows. ck4 is the second divider's q, which centres D1 and E1 and leaves D0 and E0 about 100 ps from their capture instant.

**The eye measurement could not fail.** `eye_width_ui` took one UI less the spread of the zero crossings, so a 1 mV eye and a waveform that had lost a bit both read 1.000 UI. The eye is now folded against the bits sent: every bit in the window must clear zero by the sampler's sensitivity on its own side, the width is the longest span of phase over which they all do, and a waveform whose crossings do not match the transitions sent fails the measurement. The sensitivity is the sampler run's own figure at the bench's corner.

**Edge lines at the data phase passed the edge check.** Edge samples were compared only where the data does not change, where a sample taken at the data phase matches as well, so an edge interpolator stuck at the data phase gave no edge errors. The lane now prints the clk_e to clk_d spacing at the sampler pins for both clock edges and counts early and late edge samples at data transitions. A run fails when a spacing lies outside 0.35 to 0.65 UI, which an edge clock at the data phase (0 UI) cannot pass. A one-sided vote is printed and explained but does not fail the run, because a fixed code a few steps from the lane's own lock point gives one too: with the reworked interpolator the model put the lock at code 111 at tt, where the lane's clocks sat 0.049 UI later than the interpolator run's table said, and all 115 edge samples at transitions read late. The lane therefore also prints `clock_phase_error_ui`, its own sampling-edge phases less the model's at the trained code.

**The power-up rang the rails to 3.4 V.** The 1 ns linear ramp drove the package's 1 nH against about 170 pF of die capacitance, which rings near 400 MHz with a Q of about 5. vcc reached 3.44 V and vdd 1.53 V within 2 ns of the start, which is where the 1.81 V VCE seen while settling came from. The rails now rise as a raised cosine over 4 ns and overshoot by less than 1% (2.514 V on vcc at tt).

**The power-up took 14 ns.** With the bias that drives the gate line from an HBT follower, vbn is within 1% of its final value 6 ns after the start, the dividers and word_clk run at their rates from about 4.5 ns, and the clk_d phase at the sampler pins is within 0.01 UI of its final value by 6 ns and within 0.003 UI by 9 ns (tt, power-up probe of the lane at code 0). Bit 0 now leaves the source at 6.43 ns (32 clock periods), and the first word is compared 3.5 ns later.

**The code search ran the front end three or four times.** The code now comes from the logic trained on the model, so the front end runs once, for the pulse response. The block runs (front end, sampler, noise, interpolator, ripple and the demultiplexer power) go three at a time, and the lane deck powers up at code 0 in a fourth process meanwhile. It runs in ngspice's pipe mode, stops 1 ns before bit 0, and takes the trained code through `alter` before it resumes, so only the 26.7 ns from the pause onwards wait for the training. At tt the block runs took 6.7 min of wall time and the lane 15.4 min after the pause on a loaded machine (scratch run with the sampler deck's result of an earlier run), 22.1 min in all. The lane deck itself took 999 CPU s, 3.9 CPU s a bit.

**CI took 60 minutes against 45.** The CI run of the lane with the logic and the model took 60 minutes on eight cores (413 CPU minutes), and the lane benches 24 to 34 minutes each against 25. The lane and model benches each simulated the same block runs at their corner, and the interpolator, ripple, noise and sampler benches simulated them a third time, about 15 CPU minutes a corner each time. The block benches are now commands of `bench/lane.py` like the lane and model, and every bench at a corner shares one run of each block deck. A run is keyed by the content of its deck, of the project files it includes, and of the corner's header and cells with comments left out, so a changed cell, another corner or a mismatch sample gets a run of its own, and a run with a missing file is made again. The ripple deck runs its four cases as four decks and the code sweep its two halves as two decks, in parallel (3.8 CPU minutes against 5.0 for ripple at tt, and the sweep within 0.004 UI of the single run at every code, with the same INL and smallest step). The logic bench runs its cases in four Icarus processes (116 s against 386 s of wall time at tt). The lane runs as two decks of 128 bits, the two halves of one PRBS7 sequence, each with its own power-up, and its eye is folded over both at one delay. At tt on a loaded machine the lane bench then took 13.7 minutes in place of 22.6, with 192 data bits compared in place of 224 (scratch `signoff sim` runs of the schematic). In the CI run of commit e48afb9 the whole `.ci/run` took 55 minutes (357 CPU minutes against 413), and the lane benches 29 to 35 minutes. The sign-off starts the four lane benches together with the four demux benches, whose 10 ps runs take about 17 CPU minutes each, so the lanes' block runs share the cores with them and take 14 to 18 minutes before training can start. Both figures stay over their budgets, and `ci_wall_time` stays open.

**The second half of the code sweep started at code 60.** The first split sweep moved every line edge of the second part by the time of code 65's step, so the edges of codes 61 to 64 still lay after time zero and the part started four codes early, which the sweep reader refused. Every edge before the part's first code now sits 100 ns before time zero, and the split sweep reads within 0.004 UI of the single run.

**The lane's 1.2 V rail rings at power-up.** At ff_cold the die's vdd rose to 1.296 V 0.3 ns after the 4 ns ramp ended and rang at about 650 MHz, which is 1 nH of package against 60 pF of decoupling with a Q near 8. The word clock driver's third inverter followed it to 1.337 V (CI run of e48afb9), so `lv_voltage` still misses there after the driver's own fixes. A damped decoupling branch on the die is the next step. It is not tried yet.

**The front end stopped with self-heating on.** The front-end run takes the cells as the deck benches do, with self-heating on. With a 5 ps step cap it stopped in "timestep too small" at the first limiter stage's input follower at tt, after 2.5 ns with the default solver and 4.4 ns with KLU. With a 2 ps cap it runs through.

**A damping branch made the 1.2 V rail ring higher.** A branch of 4.0 ohm (rppd) in series with 120 pF of cap_cmim beside the 60 pF raised the rail to 1.3085 V at ff_cold and the third inverter to 1.348 V, and was taken out again. The conclusion drawn from it, that damping could not help, was wrong: the branch was far too small. A damper must carry several times the decoupling it damps, behind a resistor near sqrt(L/C).

**A damper sized from the package.** In an RLC model of the rail (4 ns raised-cosine ramp, 0.5 ohm, 1 nH, 60 pF, 17 mA of load) the ramp alone takes the die's vdd to 1.271 V, and 10 mA of load that stops after the ramp brings it to 1.296 V, the lane's figure. 4 ohm with 120 pF gives 1.301 and 1.317 V. With the kit's rppd (3.8 ohm at ff_cold) and 800 pF of sg13_lv MOS capacitance (1200 nmos of 10u by 5u, 60000 um2 under the MIM plates) the model's rail ends the ramp at its settled 1.251 V for that step at any time from 3.6 to 5 ns. In the stress bench at ff_cold and -40 C (schematic, outside CI) the largest sg13_lv voltage is then 1.306 V on the word clock driver's xmdn in steady operation, and xm3pn reads 1.291 V, against 1.337 V, and the die's vdd peaks at 1.259 V in the clock ripple, against 1.296 V after the ramp. The damper charges with a 3 ns time constant, so the rail sits up to 18 mV low for a few ns after the ramp. vcc needs none: it overshoots to 2.690 V and is damped by the lane's load, and it sets neither stress peak. The demux bench carries the same damper on its die rail.

**Runs were shared between benches and copies.** To save CI time the block runs were kept in `build/block_runs` under a key made from the content of each deck, and every bench at a corner, and every copy of the project that the sign-off made for a fault, read the run instead of simulating it. In one CI run the model, sampler, noise, interpolator and ripple benches simulated nothing of their own, and the key read the kit's model files as text, so a changed model or simulator would have reused old runs. The cache, its key and the project-path rewriting are gone. Every bench makes its own runs in its own run folder, and CI time is paid for with less simulation (see "Benches on their own runs" below).

**The front end ran at 2 ps over 160 bits.** The front-end run sets when training can start. It now runs at a 3 ps step cap over 128 bits, and falls back to 2 ps only on "timestep too small". At tt it took 191 CPU s against 300, at ff_cold 252 CPU s, and neither needed the fallback. The model's eye at tt moved from 0.937 to 0.927 UI, and the lane's eye at the same corner is 0.924 UI (schematic, outside CI).

**No limiter slip moved the jitter tolerance.** A circuit fault on a model row must move the row and leave the bench running, since a bench that stops is no catch. A limiter_stage fault reruns only the front-end and noise decks in the fault's copy, so five slips in it were tried, each in a copy of the project with the block runs copied in, by the model bench at tt (schematic, outside CI). Both followers' pull-downs drawn 0.5 um wide (four times the resistance) gave an eye of 0.935 UI and a tolerance of 0.742 UIpp, and drawn 58 um long (ten times) 0.915 UI and 0.723 UIpp, against 0.927 UI and 0.741 UIpp with none. The cascode divider's lower resistor drawn 4.6 um long for 46 um gave 0.941 UI and 0.751 UIpp. The positive follower's pull-down alone at ten times left the limiter's output without a crossing, and the loads drawn 13.5 um long for 1.35 um lost bits (crossings differ from the transitions sent at 38 of 105 bit boundaries), so both stopped the front-end run. The limiting front end keeps its eye within 0.03 UI or loses the signal, and no slip in it lands between. A sampler fault reruns four of the five block decks (about 930 CPU s a corner at tt), and the one tried before (a master tail of 10 units in place of 40) left the tolerance at 0.62 UIpp. `fault_circuit_model_row` stays open.

**Gear integration read the demux overshoot low.** The demux bench costs 17 CPU minutes at ff_cold with the trapezoidal rule and a 10 ps step cap. With Gear integration and a 25 ps cap it took 14.6 CPU minutes and gave 1.319 V for the largest sg13_lv voltage, against 1.333 V, with the same 384 bits and no errors (schematic, `signoff sim demux --corner ff_cold` in a scratch copy). The 14 mV come from the integration method, not the circuit, and Gear's damping hides ringing that a 2 ps run shows, so the bench keeps the trapezoidal rule.

**The sampler decks' guess named nodes that do not exist.** The `.nodeset` lines of `sampler_stress.sp`, `sampler_window.sp` and `sampler_cin.sp` set the master and `xs.q_p`, `xs.q_n`, but the outputs are the decks' own nets, so ngspice set only the master and warned about the rest. With the outputs named right, the window deck completed at the sf_hot_low crossing (2.74 ps) and stopped at ff_slow_passives, where it had completed before, and the stress deck stopped at ff_slow_passives as well. The guesses now name the master alone, which is what ngspice used before, and the crossed runs of both decks again give the figures of `doc/notes/crossed_corners.md` (ss_cold_high checked figure by figure). The hot crossings' failure starts in the kit's self-heating network, which reports NaN during the operating point.

**CI still took 53.5 minutes.** The CI run of e1dfcae took 53.5 minutes on eight cores (348 CPU minutes), against 55 for e48afb9, and the lane benches 29 to 36 minutes. The run folders' file times show where it goes. The sign-off keeps eight benches running, and starts them in the order of the rows that name them, the specification's rows first and the project's own after them. The four lanes and the four demux benches start together. The lanes' block runs then share the cores with about fifty other processes and end after 20 to 23 minutes, where they take 5 to 9 minutes alone, and the demux benches take 36 minutes each (17 CPU minutes alone at ff_cold). The block benches, the mismatch samples, the model and logic benches follow in 4 to 10 minutes, and the stress bench, whose rows are the project's own, starts at 37 minutes and runs alone for 8. Measured alone, the lane bench costs 40 CPU minutes at tt (block runs 23, decks 16, demux power 1) and 60 at ff_cold (block runs 35, with the interpolator sweep at 861 CPU s, decks 25); the demux bench 12 to 17, the stress bench 9, the ten spacing samples 14, the ten offset samples 9 and each model evaluation 2. Those rows need about 320 CPU minutes, which is 40 minutes on eight cores even when packed without a gap, so the 45 minutes need less simulation, not only another order. Two steps take the tail off without new simulation: the lane bench at ff_cold can start the stress deck at 125 C as a shared run, since the two headers differ only in `.temp`, and each lane bench can run the model's evaluation beside its decks, so that the stress and model benches find their runs made. By our estimate (not run) that brings CI to about 47 minutes; the rest needs cheaper interpolator sweeps (861 CPU s at ff_cold) and lane decks at ff_cold, or a smaller demux bench. The tests took 12 minutes beside the sign-off and added nothing to its time.

**Self-heating narrows the front end's eye by 0.07 UI.** The same 160-bit front-end run at tt gave a horizontal eye of 0.848 UI at the zero threshold with the kit's self-heating on and 0.914 UI with `selft=0`, and the least-squares pulse fit left 19.8 mV and 12.5 mV rms. The difference is pattern-dependent delay from the thermal memory of the HBTs. The lane deck still runs with `selft=0`, so its eye is optimistic by about that much until its power-up solves with self-heating on. The model's pulse comes from the front end with self-heating on, but a linear fit cannot carry thermal memory, so the model's eye does not see it either.

**The interpolator pairs see 2.17 V of VCE at power-up.** With the stress window starting when both rails reach 90% (3.47 ns at tt), the largest VCE in the lane is 2.17 V, on the interpolating pairs of both interpolators (`xq_q_plus_b`, `xq_q_minus_a`, `xq_i_plus_b` and their neighbours) between 3.49 and 3.57 ns, while their AC-coupled bases are still rising towards the pair bias. From the first data bit on the largest VCE is 1.44 V. The largest sg13_lv voltage is 1.306 V on the word clock driver's first inverter (`xm1nn`) at 4.0 ns. At ff_cold with 125 C (bench stress) it was 1.851 V on the same pairs. The interpolator now puts most of its bias and base capacitance on vcc, and the stress bench then gives 1.368 V at ff_cold with 125 C, on the bias follower (`xbias.xqf`) during the power-up. The word clock driver's first inverter still reaches 1.389 V there (`xm1pn`, 4.2 ns), and 1.353 V in the ff_cold lane, against 1.32 V.

**The power-up stopped at ff_cold with 125 C.** The stress bench's lane stopped in "timestep too small" at 4.2 ns, at the first limiter stage's input follower, although the lane runs without self-heating. The data source sat at its full common mode from t = 0 while the die's vcc ramped from zero, so we let the source's common mode rise with the rails on the same raised cosine, as a driver on the same module supply would. That alone did not help (the run then stopped at 3.9 ns, and at 4.4 ns with the default solver in place of KLU). With a 2 ps step cap it runs through. The stress bench now runs at 2 ps, and the lane bench starts its power-up again at 2 ps if it fails at 5 ps. The ff_cold lane at -40 C ran through at 5 ps.

## Blocks

**Limiter gain was 3.4 dB.** The first stage had 20 ohm of emitter degeneration on top of the npn13G2's own emitter resistance and the follower's. Removing it and going to an Nx=6 pair gave 10.7 dB. A cascode was added because the off pair device reached 1.93 V VCE at ff_cold.

**Sampler raced through at the falling clock edge.** With equal clock pairs and a sine clock both latches were partly open near the crossing, and at ss_hot the slave took the next bit. The hold-side clock device is now twice the track side, which also cut the window at ss_hot from 11.7 to 6.2 ps.

**Divider divided by 1.6 at ff_hot.** Equal clock pairs let both latches pass at a 1 GHz input. Hold sides of Nx=3 against track sides of Nx=1 fixed it.

**Demultiplexer outputs dipped at mid-bit.** The same race as the sampler's. Dropping the latches from 0.8 to 0.6 mA slowed the master and raised the smallest mid-bit level from 219 to 231 mV.

**Converter too slow through a resistive level shift.** Followers and a divider straight into a PMOS pair gave 400 to 480 ps of delay and starved the tail at ss_cold. An HBT pair ahead of the followers gives gain and fixes the follower levels.

**Word clock driver too slow without an HBT stage.** 200 mV on the inverter gates gave 380 ps of delay. A pair ahead of the coupling capacitors gives about 0.3 V of overdrive.

**Interpolator pairs limited.** At the full clock swing the pairs limit and the arctangent weights stop working (0.08 to 0.1 UI INL). A capacitive divider brings the pairs to about 95 mVppd, and pairs of Nx=10 at under 0.1 mA per unit keep their gain in step with their current. Keep-alive sinks let an empty side take its first cell without a 1 ns recovery, and the sign switches are 80 um wide so the cell tails keep 0.38 V at ss_cold.

**Channel ladder missed the model by 0.4 dB.** Branch fits weighted against the whole series impedance left errors as large as the loss terms. Fitting against the loss terms alone and refining every element against the complex S21 brought the miss under 0.01 dB.

**Bias passed the 1.2 V rail into every tail.** The bias copied the reference into 5 mA through short-channel NMOS and PMOS mirrors on vdd, whose output drains move with vdd, so the tail current rose 30 to 45 % per volt of vdd (41 to 52 % per volt at 100 MHz), and sat 5 to 12 % above the block testbenches' stand-in at tt and ff_cold. `bias` is now a replica (one npn13G2 diode over one diode-connected tail unit at 100 uA) copied onto the line by a 2 mA npn13G2 follower from vcc, so vdd does not reach vbn at all, and the tails sit within 0.5 % of the stand-in except at ss_hot (-3.1 %). A 21 kohm base resistor in the replica cancels half of the follower's base-current loss, because a 47 kohm one made vbn overshoot 36 mV at power-up. The line now settles within 5 mV in 1.5 to 5.0 ns after a 1 ns rail ramp, and in 9.3 ns at ss_hot, where the follower's base current at low beta starves the replica (13 to 23 ns before). The details are in `doc/notes/bias.md`.

**Word clock driver at 1.56 V VCE at ff_cold.** The off device's collector must hang far enough under vcc at ff_cold, and the on device's close enough to it at ss_hot, which fixes the swing at 0.65 V. A 1.2 mA tail with 450 and 540 ohm and 150 fF coupling capacitors gives 1.495 V at ff_cold and keeps the ss_cold delay (309.2 ps). The same swing at 0.8 mA cost 19 ps.

**Headroom decks left out the lane's IR drop.** The block headroom decks ran from ideal rails, while the lane's own 130 to 168 mA drops 65 to 84 mV across the package. With the rest of the lane's current sunk on the die side of the package resistor, the smallest tail voltages at ss_cold fell from 0.354 to 0.306 V (limiter), 0.370 to 0.311 V (divider), 0.350 to 0.273 V (word clock driver) and 0.26 to 0.224 V (converter's NMOS pair). The last two are under the tail unit's 0.3 V and stay open.

**Stand-in loads lighter or heavier than the blocks they stand for.** The word clock stand-in carried 180 um of gate against 31 um of real clock pins, and the demultiplexer input stand-in was a bare inverter on an ideal rail whose output had no load. Both are now the real input stages (`demux_input` from `spice/demux_1to8.sp` with the first flop's gates, and the seventeen clock buffer input stages with the stages they drive), and each takes the rail it is given. With the real pins the word clock edges at ss_cold are 50 ps rather than 79 ps.

**Interpolator sweep read a clock offset as nonlinearity.** The first sign-off sweep ran its clock sources at 4.977 GHz, 100 ppm above half the bit rate that the measurement assumes. Over the 70 ns sweep the phase slid by 7 ps, which read as 0.073 UI of INL and a 5.5-step jump from code 0 to 1. The decks now run at 4.9765 GHz, and the measurement refuses a source clock more than 10 ppm off.

**Real samplers made the interpolator bench three times slower.** With four `sampler` and two `divider` instances as loads the two interpolators cost about 14 CPU s per ns against 6 with stand-ins, and at a 5 ps step cap the transient stopped with "timestep too small" in an npn13G2 with self-heating. The interpolator and spacing benches load each clock line with the latch clock pairs under one upper device a side. The ripple bench keeps a real sampler and runs with a 4 ps cap.

**Ripple bench read start-up drift as ripple.** The clock phase settles from the operating point with a time constant of about 1.2 ns and some 1.5 ps in all. Measured from 2.5 ns, that tail read as 0.0011 UIpp on the 2.5 V rail where the tone alone gives 0.0008 at the clock pins. The bench now measures one tone period from 5 ns, and the code sweep starts stepping at 3 ns and reads code 0 after the wrap.

**demux_1to8 lost bits at 1.14 V and overstressed its devices at 1.26 V.** The word latches read the masters' storage nodes through pass gates whose enable was a pass-gate copy of ckb, which reached mid-rail about 190 ps after the internal clock fell, so a latch conducted for about 70 ps and a master's weak keeper pulled the shared node back (59 of 256 bits wrong at ss_cold, 53 at ss_hot). The latches now read the masters' static inverters, and en and enb are made beside ck and ckb from a three-stage clock splitter, so they close with the masters. The largest sg13_lv voltage, 1.355 V at ff_cold, came from always-on weak keepers, whose channel couples each write onto the keeper inverter's output, and from ckb trailing ck by about 50 ps, which left each C2MOS stage half open. The keepers are now feedback inverters behind pass gates that are off while the latch is open, and the splitter keeps ck and ckb within 4 ps. Closing with the masters shortened the word latches' window, so they now have their own feedback loop behind a pass gate and a buffered output. The demux bench times its line edges from the driver delay it measures at its own corner and prints `lv_max_v` over the IP's devices. It gives 0 errors at every corner, but 1.425 V at ff_cold, on the word_divider's ck/ckb cross pair, so that row stays open. The block note gives each step with its figures.

**Data-to-edge spacing fails under mismatch.** With the kit's mismatch models the spacing bench gives an `error_ui` sigma of 0.166 UI over ten samples at tt, against 0.006 UI without mismatch, so the 3-sigma figure is 0.54 UI for a limit of 0.03. The rising and falling edges of each clock move apart, which is a duty-cycle error. Every npn13G2 draws its own 10% area offset whatever its size, about 2.5 mV of VBE, and the interpolating pairs see only 95 mVppd (1.5 mV/ps at the crossing), so each pair offset is worth a few picoseconds. In one draw (seed 6, run from a scratch folder) the worst gap was 0.125 UI with HBT mismatch alone and 0.024 UI with only MOS, resistor and capacitor mismatch. With HBT mismatch kept only in the interpolating pairs and their bias replica it was 0.17 UI, and kept only in the buffer stages and followers 0.05 UI, so the pairs set most of it. Nothing in the block is fixed yet. The candidate is a slow loop that senses the average of each output and cancels the offset at the buffer input, which holds both edges of each clock half a period apart.

**Random jitter of 0.43 to 0.52 ps at the samplers.** The noise bench finds 0.4 to 0.5 ps in the clock path alone. At tt 39% of that noise power lies below 300 MHz, from the interpolator's 3 kohm base bias resistors held to kT/C by the 420 fF at each base and amplified by the interpolator's DC gain, and most of the rest up to 10 GHz, from its pairs, loads and buffer. A trial with both input capacitors 2.5 times larger only brought tt from 0.432 to 0.396 ps, because the pairs' own noise then takes over, so the interpolator needs less low-frequency gain or noise. No fix is made yet, and the row stays open.

**Data-to-edge spacing and random jitter in the interpolator.** The spacing error was a duty-cycle error, set by the kit's 10% area draw for every npn13G2 instance and mostly by the interpolating pairs. A slow duty-cycle loop does not help on the spacing bench, because the offset changes with the code and the bench holds each code for only 1.5 ns, and by our estimate (not simulated) a loop fast enough to follow it would need a loop gain of several hundred. We AC couple the interpolator core to buffer stage 1 instead (250 fF, 1 kohm to the core common mode, 0.3 ns), which takes out the DC part of the core offset, and build the pairs, stage 1, stage 2 and the followers from several unit instances, so the per-instance draws average. The coupling also removes the core's noise below 0.5 GHz, and the input divider now gives the pairs about 200 mVppd instead of 95. Coupling alone gave 0.19 UI, with the split stages and 130 mVppd 0.078 UI, with the pairs split too 0.062 UI, and the kept design 0.064 UI at three sigma (mean 0.012 UI, sigma 0.017 UI, schematic, bench spacing, tt, ten samples). Random jitter went from 0.432 to 0.303 ps at tt and from 0.518 to 0.358 ps at ss_cold (bench noise). Both rows are still missed. The spacing residue comes from the even-order distortion that offsets leave in the compressing pairs, which no coupling removes, from stage 1 offset, and from a buffer-delay skew of 0.005 to 0.01 UI. Most of the remaining jitter is the pairs' own noise, and lowering it needs more pair current. At the spacing bench's 5 ps step cap one sample stopped at 1.8 ns with "timestep too small" in the bias replica, and the bench now caps the step at 4 ps, where all ten run. Two earlier versions of the coupled design stopped the code sweep near 65 ns in the same way, the kept one runs through at every corner (INL 0.017 to 0.026 UI).

**Sampler offset of 31.7 mV at three sigma.** The kit draws one 10% area spread per npn13G2 instance whatever its Nx, and the same factor scales the emitter resistance. With single Nx=2 pairs the sampler gave 31.7 mV at tt. We ran the same ten seeds with mismatch left on only some devices. The master's data pair gave a sigma of 7.4 mV, its hold pair 5.5 mV and its loads 2.3 mV. The hold pair counts almost fully because it takes over the tail while the data pair still conducts. We split the master's data pair into five Nx=1 units a side and its hold pair into six, and made its loads ten times larger at the same 76 ohm. The offset is now 8.1 mV (mean 0.5 mV, sigma 2.5 mV, schematic, bench sampler_offset, tt, ten samples). The data input grew from 17 to 42 fF per side at tt, and the limiter sees that four times over in the lane. With four data units the row read 9.8 mV, too close to its limit. With six, one sample's operating point did not converge. The split latches also made the operating points of the window and capacitance decks fail at ss_hot and ff_cold, and both decks now start from q low.

**No sampler slip that keeps a working flip-flop fails the tolerance row.** A master tail of 10 units where 40 are meant widens the window from 0.63 to 4.8 ps at tt and raises the sensitivity from 1.3 to 27 mV, which the model turns into 0.62 UIpp against 0.68 on its hand-made tt file. With 4 units the master no longer regenerates and the window deck finds no bracket.

**Sampler and noise bench slips.** ngspice took `nref + ntest` as slightly more than the integer it equals, so a hold frame ran as a setup frame. Frame bounds are now half-integers. In the control language `let d = q > 0` redirected to a file named `0`, so the first offset bisection never moved, and decisions are now made in `if` blocks. The balanced DC point of the noise bench and the window deck's operating point at ss_hot needed `noopiter`.

**Interpolator pairs at 2.3 V of VCE during power-up.** The pair bases of `phase_interpolator` reach their bias through 1.2 kohm into 0.95 pF and then 3 kohm into 420 fF, all to ground, and lagged the lane's 4 ns rail ramp by a few nanoseconds. When the rails reached 90% the bases were still near 0.8 V, the sinks held the pair emitters near 50 mV, and the collectors sat at vcc with no load current, which gave 2.19 V in the lane at tt and 2.3 to 2.4 V in the block's power-up deck at tt, ss_cold and ff_cold. Most of both capacitances now goes to vcc, so the bases follow the ramp at about the bias fraction of vcc while the totals, and with them the operating point, the clock division and the kT/C noise, stay as they were. The power-up deck (`bench/blocks/pi_powerup.sp`, schematic) now gives at most 1.34 V in the block at tt, 1.41 V at ss_cold and 1.53 V at ff_cold, the last in buffer stage 1 while vbn overshoots, with the pairs at 1.32, 1.39 and 1.47 V. The sweep, noise and ripple figures at tt stay met. The lane has not been rerun with the fix.

**The word clock driver's first inverters saw 1.35 to 1.39 V at power-up.** The driver's collectors rise with vcc to about 1.8 V before its tail turns on, and the 150 fF coupling capacitors carried that rise onto the first inverters' gates, which the 20 kohm bias pulls back to the threshold only over about 3 ns. At rails-up the gates still sat 0.4 to 0.75 V above the threshold. A block power-up deck (`bench/blocks/word_clock_driver_powerup.sp`, with the lane's rail ramp and package, the real bias and both dividers) reproduced it with 1.38 to 1.43 V at tt, ss_hot, ff_cold and ff_cold with 125 C. Diodes from each gate to the replica did not clamp enough (1.336 V at ss_hot), because the upper device's threshold rises with its source on the replica. A 2u PMOS from each gate to the replica, with its body on vdd, now holds the gates within about one threshold of it while the rails ramp. The deck then gives 1.273, 1.292, 1.236, 1.319 and 1.290 V at tt, ss_hot, ss_cold, ff_cold and ff_cold with 125 C (schematic). The ff_cold figure comes from a Miller kick on second_n while vdd rings up to 1.281 V after the ramp, not from the gates. The n path's third inverter now drives a dummy of the output driver's gates, so both paths carry the same load, and the ss_cold_high crossing gives 1.316 V in place of 1.334 V. The ss_cold delay grew from 309.2 to 310.8 ps.

**The demultiplexers' device rating at ff_cold.** The demux bench read 1.425 V on the word_divider's ck/ckb cross pair, but most of that was integration error. With the bench's 50 ps step cap the trapezoidal rule crossed each clock edge in two or three points, and the nodes then rang from one point to the next. On `bench/blocks/word_divider_stress.sp` (one real demux_1to8 and stand-ins for the other fifteen) the bench's options read 1.361 V where a 5 ps cap reads 1.332 V and a fine run 1.335 V, and a 10 ps cap comes within 8 mV for 1.5 times the CPU time, so the demux bench now runs at 10 ps. The overshoot that is left is edges coupling into light nodes through gate-drain capacitance. We halved the word_divider's first splitter inverter, whose clock edge kicked node a 70 mV past the rail, and narrowed the nmos of demux_1to8's enable NAND, because en opened 50 ps ahead of enb and kicked every word latch 80 mV past the rail. With a 5 ps cap the block deck then gives 1.312 V for the word_divider, which is the word clock's own overshoot at its pins, and 1.334 V for demux_1to8, on the first master's pmos stack when a line edge meets the clock fall, then on the NOR's middle node and the splitter's first node. A stronger ck/ckb driver (2u/1u) and other sizes of the ld inverter and the NAND did not help. The row stays open. At the 10 ps cap the demux bench takes about 17 CPU minutes at ff_cold, and in the first CI run with it all four corners ran into the bench's 30-minute time-out while the lane benches shared the cores, so the bench now has 60 minutes.

**The split sampler stops at its operating point when hot.** With the master built from separate units, the window and stress testbenches fail their operating point at the three crossings with fast npn13G2 and 125 C (gmin and source stepping both fail), and the window and capacitance decks did so at ss_hot and ff_cold until they were given a start with q low. The same start did not help the stress deck at the hot crossings. The sampler bench and the lane, which start from other states or from power-up, run at every locked corner. This is listed as open.

## Logic

**The logic bench ran at 3.6 ms a word.** The first RTL extended the PRBS and counted ones bit by bit in loops, in continuous assignments that Icarus evaluated again on every change of their 128-bit inputs. The whole bench would have taken about 40 minutes. The checker now extends both patterns in wide slices (PRBS7 through x^28 + x^24 + 1, the fourth power of its polynomial), counts ones in a tree of fields, and does both inside the clocked blocks, and the generator runs only in loopback. Icarus alone then takes about 0.15 ms a word, and the bench with cocotb and the plant about 0.6 ms.

**Lock held through a frequency step.** The first lock detector only asked that the votes balance over a window. After a step from +100 to -100 ppm the narrow loop slipped about 26 UI a window, and a slipping bang-bang loop votes early and late in turn, so the sum stayed near zero and lock held for 5,000 updates. The vote now also counts edge samples that differ from two equal data bits around them, which never happens while the data samplers sit in the eye. A lock window must have at most 64 of them and fails above 256. The retrain case steps from +100 to 0 ppm and now drops lock after two windows.

**The plant could not be imported under cocotb.** The cocotb runner hands its own `sys.path` to the simulator's Python and drops the `PYTHONPATH` given in its environment, so `model.plant` was not found. The bench scripts now put the repository root on `sys.path` before they call the runner.

## Model

**The plant took 290 us a word.** The first plant convolved the pulse response with the bits at every sample and interpolated a phase table, about 80 small numpy calls a word at 2 to 3 us each on this machine. For PRBS7 the waveform at the sampler repeats every 127 UI, so it is now computed once on a grid of 1/2048 UI and read at each sample, random jitter is drawn 256 words at a time, and a word with one code needs no per-sample code lookup. A word now takes about 45 us in lock and up to 100 us with offset, jitter and ripple.

**Tolerance runs started off lock.** With the pipeline filled with the starting code, the samplers fell 0.03 UI behind the data at 100 ppm in the first updates. Under 0.6 UIpp of 10 MHz jitter a narrow bang-bang loop has so little gain that this error took thousands of updates to decay, so the tolerance depended on the run length. The runs now start as a long lock leaves the loop (frequency register preset, the codes in the pipeline along its ramp, E0 at its fractional lock code), run 300 updates without jitter, and start the jitter at a zero crossing.

**Peaking read 0 dB against a 10 kHz reference.** The integral path's zero lies near 3 kHz, and the narrow loop's gain peaks near 10 kHz at +0.043 dB, so a 10 kHz reference hid the peaking. The reference is now 1 kHz, where the gain is within 0.011 dB of unity, and the peaking on the hand-made file reads 0.053 dB.

**The starting code moved with the data samplers.** The code at the eye centre was first chosen from D0, so shifting the data samplers to test a static offset also moved the loop's starting bit by half a UI. It is now chosen from E0, which is where the loop locks.

**Short tolerance runs read high.** The first tolerance runs took the margin over 900 updates and gave 0.675 UIpp on the hand-made file, and 1,800 updates gave 0.655. The worst coincidence of jitter peak, ripple, interpolator error and code grid turns up only over tens of code turns at 100 ppm, and the worst margin at 0.6 UIpp settled near 0.021 UI only beyond 3,600 updates. The 10 MHz figure now takes 4,000 updates (0.640 UIpp), and the tolerance curve, which is only plotted, keeps 1,800.

**Logic latency taken from the logic.** The model first assumed 3 updates from capture to code. The logic's own description gives 1 update in the model's convention (the code from update u is put out from update u + 2), and `LOGIC_PIPELINE_UPDATES` now holds 1. On the hand-made file this moved the bandwidth from 80.8 to 80.7 kHz and the peaking from 0.054 to 0.053 dB, because a narrow loop's latency is small against its time constants.

**Register writes were lost after reset.** Once `rst_n` was released through two flip-flops, the bench's first register writes and reads, made on the edge after `rst_n` rose, met the logic still in reset. The PRBS31 case then checked PRBS31 data against PRBS7 and never found sync. The bench now waits three rising edges after `rst_n`, and the register map gives the rule.

**The dead-input case missed the cleared frequency register.** The bench reads the register once an update and looked for a zero, but the clear lands one clock after the retrain begins and the first wide-gain vote follows one clock later, so the zero was seen or missed with the phase of the update against the reset. The case now takes the register one update into the retrain and accepts one wide-gain vote (2^11 LSB) on it.

## Integration

**The sweep with one interpolator read 0.047 UI early.** To save CI time the code sweep once ran the data interpolator alone and took clk_e as clk_d plus 0.5 UI. The lane at tt then voted late at every data transition (0 early, 115 late) at the code the logic trained on the model. Both interpolators hang on the same 50 ohm clock sources, and each one's input network slows the clock at the other's pins, so the lone interpolator was 0.044 to 0.049 UI early against the lane. The sweep runs both interpolators again.

## Benches on their own runs

**The clock pair made every block deck dearer.** The block decks carried hand-made copies of both interpolators with stand-in clock inputs, so a slip in the lane's interpolator wiring could not reach the model. Both interpolators now sit with the four samplers and both dividers they clock in the parent `clock_pair`, which the lane and every block deck instantiate. The real loads cost about 1.5 times the CPU of the stand-ins per simulated nanosecond (104 against 68 CPU s for the 8.5 ns spacing deck at tt), and with the kit's self-heating the code sweep stopped in "timestep too small" at 4 to 7 ps step caps at tt, at times that no solver option moved (KLU, Gear, trtol, itl4, looser tolerances, rshunt). The sweep, ripple and spacing decks now cap the step at 3 ps, and `bench/lane.py` runs a deck that stops this way once more at 2 ps. At tt the full sweep then costs about 960 CPU s and the four ripple parts about 1,000 CPU s (schematic, outside CI).

**No operating point at code 64.** With the sampler's coupled clock the sweep's second part, which starts at code 64, found no operating point (gmin and source stepping both failed), and neither `.nodeset` nor `.ic` on the dividers helped. The sweep now starts from power-up like the lane: both rails and the steady data rise as a raised cosine over 4 ns, and the first code step waits until 9 ns. Both parts then run through at tt in about 480 CPU s each. The dividers leave their balanced point by themselves within the first nanosecond.

**The code reader took a power-up as code 0.** The control lines at the pins rise from 0 V through 1 kohm when a run starts from power-up, so the sweep reader saw a 20 ps window of code 0 ahead of code 64 and refused the second part. Crossings within 100 ps of the start now belong to the first window, and a test covers a part that starts this way.

**The resumed lane stopped with self-heating on.** With every npn13G2 self-heating, the lane's power-up ran through, but at tt the first deck stopped 3.7 ns after it took its trained code, in "timestep too small" at the word clock driver's input pair (schematic, `signoff sim lane --corner tt`, outside CI). The lane deck therefore stays at `selft=0`, and the lane bench builds its model eye from a front end at `selft=0` too, so the agreement row compares like with like. The model bench builds its tolerance on the front end with self-heating, and charges what the linear pulse misses of that front end's own eye. `lane_self_heating` stays open.

**The model's eye was wider than the transistors.** At tt the front end with self-heating reads 0.849 UI of eye and the model on its fitted pulse 0.927 UI, with 18 mV rms left by the fit, because a linear pulse cannot carry the HBTs' thermal memory. The parameter file now carries the front end's own eye at the sampler's sensitivity, and the model takes the pulse's eye less what it exceeds that by, and charges the same amount against the tolerance. In the model bench at tt (outside CI) the deficit is 0.082 UI, and the tolerance fell from 0.741 to 0.588 UIpp with this and the terms below.

**Random jitter judged at balance.** The noise bench linearised the whole clock path about its balanced DC point and divided the noise at the sampler pins by the transient's slew. The buffer's two bare pairs limit, so their small-signal gain there overstated the transient's ratio of slews about three times, which counted the core's and the coupling network's noise high, and the DAC and sink noise, common mode at balance, was left out. Holding only the pair bases at their crossing values failed the bench's own gain check by a factor of three. The bench now holds each stage where it is when its own output crosses, takes each stage's noise at its output with its input shorted, divides by the transient's slew there and adds the stages in power, and it checks the held points against the transient. `random_jitter` reads 0.239, 0.296, 0.223 and 0.211 ps at tt, ss_hot, ss_cold and ff_cold (schematic, bench noise, outside CI), against 0.302, 0.300, 0.349 and 0.297 before. Running `.noise` straight after the long transient stopped with "Too many iterations without convergence", so the deck resets first.

**The plant applied each code half a word early.** The plant took the code given for a word as present at the capture of the word before. The RTL registers the interpolator lines on the rising edge of the word clock, half a cycle after the falling edge that captures the word, so a code reaches the pins 2.5 cycles after the capture that decided it, not 2.0. The plant and the phase-only loop now add half a word (32 UI). On the hand-made parameter file this lowered the tolerance from 0.504 to 0.498 UIpp.

**Transfer at one start code.** The code grid moves a bang-bang loop's bandwidth with the start code (80.7 kHz at code 64, 62.4 kHz at codes 16 and 48 on the hand-made file), so transfer is now taken at eight start codes and the worst is reported. Running the 64 lanes of one frequency as one numpy array took 195 CPU s against 37 s for one code, because each step costs the same call overhead whatever the number of lanes. The low-frequency runs are therefore shortened to 2 periods or 50,000 updates of settling and at most 300,000 measured updates over whole periods. A window of other than whole periods moved the 3 kHz gain by 0.012 dB, because the output's mean is taken out and the input's is not.

**A broken interpolator stopped the model bench.** With the edge interpolator's inputs wired with one sign lost, the model's transfer never fell 3 dB below its 1 kHz gain within 300 kHz and the model stopped with an error, and the logic did not lock on the model, so the model bench stopped before it printed the tolerance. A bench that stops catches nothing. A transfer that never falls is now given at the top frequency, a lower bound with a note, and a logic that does not lock is printed as `trained_lock = 0` in the model bench (the lane bench still stops, since it needs a code). On the CI run's tt parameters with the slipped sweep the model gave a tolerance of 0 UIpp (model, outside CI).

**The logic bench could not see a gear shift at the frequency limit.** With the condition removed from the sequencer, every case still passed, and at 270 ppm `cal_fail` only came 5,120 updates sooner. The 270 ppm case now watches `narrow` every update and checks that `cal_fail` comes no earlier than five wide time-outs allow (update 62,470).

**A one-sided vote passed the lane.** Edge lines copied from the data lines gave 0 errors and 124 early, 0 late, and the lane returned 0, because a one-sided vote only reached a progress line. At the trained code the lane's votes split about evenly (60/44 to 49/46 in the CI run of e1dfcae), so a vote that reads one way at every data transition now fails the lane.

**Sampler tails under 0.3 V at ss_cold.** Clocked directly, each sampler tail sat a base-emitter drop under the clock, which is itself a follower's drop under the interpolator's collectors: 0.311 V behind the real interpolator and 0.236 V with the clock 0.1 V lower. The clock now reaches the clock pairs through 600 fF MIM capacitors with the bases at 0.6 of vcc, which gives 0.425 V. The window grew from 2.13 to 2.45 ps at tt in the block deck, the offset's three-sigma end moved from 8.1 to 9.4 mV, and the divider costs 0.5 mA per sampler.

**Word clock driver tail and saturated pair.** Driven by the divider's followers, the driver's emitters sat two drops under the clock: the tail had 0.273 V at ss_cold and the on device 0.239 V of VCE at ss_hot. A follower ahead of the pair would have cost another drop at ss_cold. The clock is now coupled through capacitors, with the bases one IR drop under vcc made by tail units in rppd, so they track the collectors over the rail and the resistor corner. A bleed and 4 kohm gate resistors keep the power-up within the 1.32 V rating. Tail 0.410 V, VCE 0.448 to 1.492 V. A plain divider left 0.269 V of VCE at ss_hot, a smaller swing cost 43 ps at ss_cold, and a bias made of tail units alone took the first gates to 1.37 to 1.39 V at power-up.

**Converter NMOS pair tail at ss_cold.** The PMOS-load, pair and tail stack on 1.14 V leaves a tap window about 0.1 V wide at ss_cold. All-rppd dividers put the tail at 0.225 V, and higher taps pushed the pair into triode at ss_hot. rhigh in the lower divider leg, a 0.2 um pair and 8 um loads give 0.336 V, at a cost of 13 to 24 ps of delay (309 ps at ss_hot), so the lane's frame bound now allows the converter 3.5 UI.

**The demux bench ran to 23.3 ns.** It compared 384 bits at ff_cold where 256 are needed, and costs about 12 CPU minutes a corner. It now stops at 17.5 ns and needs two complete words, and a rotation counts only if it keeps both. Cut at 17.5 ns, the 23.3 ns runs read the same largest sg13_lv voltage at ff_cold (1.3334 V) and ss_cold (1.251 V). With the lane's damper on the bench's die rail the figure at ff_cold is 1.326 V (attempt 7), and the rest is the first master's middle node, kicked 72 mV past the rail by the data edge at the clock's fall.

**Demux bench saves behind the cells.** The word clock driver's new bleed node `xdriver.sink` has an sg13_lv device on it, but the `.save` block of `bench/demux.sp` was still written for the old driver, so a crossed run of the demux bench ran its 13 CPU minutes and then stopped in `demux_check.py`. The block is written by `python3 bench/demux_check.py --update-deck`, and `tests/test_demux_check.py` finds a stale block in seconds, so it runs after every cell change.

**The model bench ran out of time in CI.** In the CI run of 095ef64 (99.4 minutes, SIGNOFF FAIL) the model bench passed its 30 minutes at all four corners and gave no figure, so the model rows failed and the clock-pair fault could catch nothing. The model benches start last, because their rows come after the block rows, and then four of them share the eight cores with nine decks each; alone at tt the bench costs about 49 CPU minutes. It now has 60 minutes, the sampler, noise, interpolator, ripple and spacing benches, which came within a few minutes of their time-outs in that run (the sampler 15 to 17 of 20 minutes, noise 17 of 20), have about twice their wall time, and the decks where KLU gives the default solver's figures run on KLU. Outside CI, on the decks of that run, the interpolator sweep (crossings within 0.01 ps at ss_cold and ff_cold, 13% less CPU at tt), the sampler deck (the same figures to five digits at all four corners, 15% less) the ripple deck (the same to seven digits at tt, 20% less) and the demux bench (every printed figure the same at all four corners, 15% less) agreed. With KLU the ripple deck found no operating point at ss_cold (singular matrix in the bias), and so did 3 of the 10 spacing samples and 1 of the 10 offset samples, although the ones that ran gave the same figures. `bench/lane.py` therefore runs a KLU deck that finds no operating point once more on the default solver, and the spacing and offset decks, which the sign-off runs itself, stay on the default solver, as does the noise deck, because `.noise` needs it.

**A retry's progress line voided the stress bench.** In the CI run of 57031de the stress lane at ff_cold with 125 C stopped at its 5 ps step cap 4.5 ns into the power-up, at the limiter's input follower, as the note on that corner above says it does, ran again at 2 ps and printed 1.3645 V and 1.291 V. Its progress line quoted ngspice's "Timestep too small" message, and the sign-off voids a run whose output carries one, so both stress rows had no value and the run ended in SIGNOFF FAIL. The stress lane now runs at 2 ps from the start, which also saves the 211 CPU s of the failed attempt, and every retry line of `bench/lane.py` names the log it keeps instead of repeating ngspice's message. The tests check both.

**CI took 90 minutes.** The CI run of c5c775d took 90.2 minutes on eight cores and 668 CPU minutes, against 53.5 and 348 for e1dfcae, with every figure the same as in the run of 57031de before it. The model bench costs 204 CPU minutes over the four corners, because it now runs every block deck itself where it used to take the block benches' runs; the lanes cost 129, and the interpolator, ripple, sampler and noise benches 181 together. The real loads of `clock_pair` and the 3 ps step cap that self-heating needs set the cost of each of those decks. KLU took 13 to 20% off the decks it suits, and the model bench's 60 minutes let it finish, but the run is still twice the 45 minutes. Halving it needs cheaper inputs for the model bench, whose effect on each model figure would first have to be run against the full decks (`ci_wall_time` in `signoff/pending`).

## Layout

The drawn `phase_interpolator` (`layout/phase_interpolator.py`) met each of these on its way to zero DRC errors and an LVS match, checked with `signoff run` on a scratch configuration of the block.

**DAC well tie (NW.e).** The NWell ended flush with the n+ tie strip. It now runs 0.4 um past both ends of the tie.

**DAC substrate tie (pSD.j).** The tie's pSD came within 0.07 um of the inverter's NMOS gate, where 0.30 um is needed. The tie's pSD is narrower and the inverter sits 0.1 um higher.

**Single-finger drains (M2.d).** A 0.23 x 0.4 um pad on a via is under the 0.144 um^2 Metal2 minimum. Drain pads are now 0.3 x 0.5 um.

**Gate-bar vias (M1.b).** A pad drawn across a gate bar came 0.15 um from the last drain strip. Pads on gate bars now run along the bar.

**TopMetal1 notches (TM1.b).** A 1.64 um strap that overlapped a capacitor's top plate left notches narrower than 1.64 um. The strap and the plate link are drawn as one rectangle.

**Via arrays (V1.b1 to V4.b1).** Arrays larger than 3 x 3 need wider spacing, so every array has at most three rows.

**Metal5 ground plane (Slt.c.M5).** Metal5 wider than 30 um needs slits. The plane is drawn as bands under 30 um wide, joined by straps.

**sign_q shorted to vdd.** On the mirrored side the NWell's extent was taken from the wrong device edges, and the well tie's stub crossed a PMOS gate strap. The well now spans both mirrored devices, and the stub sits on the well's far side on both sides.

**vcc in two pieces.** The outer spines and the buffer rails were not joined to the TopMetal1 rail under the core. Two 4 um TopMetal1 straps join them.

**Ground taps as islands.** The plane's keep-out also cut around its own Metal5 via blocks. LVS still matched through the Metal3 ground lines, so only a look at the merged Metal5 found it. The taps are now left out of the keep-out.

**core_p and core_n coupled by 30 fF.** They ran as 1.2 um tracks 0.3 um apart over 180 um. The tracks now run 4.9 um apart and swap heights in the middle of each half, and they couple by 6 fF.

**Unbalanced base tracks.** Only base_n had a ground neighbour on both sides, which left the two bases 13 fF apart. Grounded shields on both sides balanced them but cost each base about 25 fF. The base tracks now swap heights in the middle of their half instead, and the bases match within 0.7 fF at 39 fF.

**The first drawing slowed the clock path by a quarter.** Simulated on its extraction at tt, the slews at the stage 1 input, stage 1's output and stage 2's output fell from 2.70, 12.0 and 31.9 mV/ps on the schematic to 2.10, 9.2 and 24.3 mV/ps at code 16, because those nets carried 31 to 45 fF each where the schematic had estimated 6 to 8 fF, and random jitter rose by about a tenth. A Metal5 ground plane lay over the buffer, the stage 1 input ran beside its tail (13 fF on one side only) and the pairs were 20 to 30% apart. The second drawing cuts the plane clear of every buffer clock wire, lays each pair as a twisted pair of tracks that swap at the axis and moves the tails and the vcc rail away. The buffer nets now carry 10 to 23 fF, and every pair on the clock path matches within 2.1%. On the first drawing the noise bench also stopped at tt on its own check, stage 1's gain at its held point 11.6% under the transient's ratio of slews at code 16 (within 1% on the schematic). Removing the one-sided 13 fF from a copy of the extracted netlist, or splitting its merged Nx=8 stage 1 devices back into eight, left the error at 12%, so the slower buffer itself moved the held point. On the second drawing the error is 5.7% at tt and 5.3% at ss_hot. Random jitter still misses at ss_hot (0.314 ps, from 0.296 ps with the schematic's interpolators).

**Sum tracks swapped at the axis.** DAC cell 16 begins exactly on the axis, where the sum tracks swap, so its risers took the heights of the left half and LVS found sum_i and sum_q exchanged. Each cell now takes its heights at its own centre.

**Stage 1 input shorted to ground.** With the input tracks moved up under the bases, the Metal1 stub from each 1 kohm resistor ran into a ring tie bar of stage 1. The stub now runs on Metal2.

**N+ Activ beyond 20 um of a substrate tie (LU.b).** The steering row's nmos had their nearest substrate ties in the DAC row's tie and the core's npn rings, and the stage 2 tail halves theirs in the stage 1 and stage 2 rings, so the tops of the outer sign switches and keep-alive sinks and the outer tail fingers lay up to 25.5 um from a tie. The kit's KLayout deck flags a shape of N+ Activ only when no part of it comes within 20 um of a tie, so the sign-off's DRC passed them. A p+ tie strip now runs along each side's steering nmos under the ground track, and one under the source bar of every tail half; every part of N+ Activ is within 12.5 um of a tie, which `tests/test_latchup.py` measures part by part with `baltrack/latchup.py`.

**The sampler deck refused its own sensitivity at ss_cold.** With both interpolators extracted, the sampler deck's level search at ss_cold passed a frame whose level read -0.17 mV, and `baltrack/sampler.py` refuses a smallest passing level that is not positive, so in the clean-clone CI run of c849762 the sampler, lane and model benches gave no figures at ss_cold. A level frame passes only when the low bits before the high bit are decided low and the high bit high, so it tests both polarities at the level it sends. The level, though, was read at the pins at the sampling instant, where both samplers' kickback sits, and that reading fell below zero while the sources sent a positive step. The deck now records the sources' differential step, which the pins reach on the bit's plateau, so the kickback counts against the sensitivity instead of hiding it. The model bench's sampler run at ss_cold on the extracted interpolators then gave 2.58 mV (`signoff sim model --corner ss_cold`, outside CI), against 0.32 mV read at the pins on the schematic.

**The extracted lane overran CI's limit.** With the drawn interpolator's extraction in every bench that holds it, the clean-clone CI run of c849762 took 123.3 minutes (sign-off rows 107, faults 16), over the 120 minutes that CI allows, against 90.2 minutes with the schematic's interpolators. The extracted block has its MOS one finger a device (290 against 178 instances in the schematic) and 1,130 capacitors, and the analog configuration's code sweep ran beside the lane's benches. The lane's benches are back on the schematic with its wire estimates until the CPU is found elsewhere (`phase_interpolator_in_lane` and `ci_wall_time` in `signoff/pending`).

**DAC cell 31 at 1.323 V in the extracted lane.** With both interpolators extracted, the lane's largest sg13_lv voltage at ff_cold was 1.323 V on the inverter NMOS of DAC cell 31, whose c_b node was kicked below ground when the trained code arrived (1.318 V on the schematic, CI run of c849762). The lane sets the code at its pause by stepping the line sources, which reached the cells through 1 kohm and nothing else, so each inverter saw an edge of about 10 ps. The lines from the logic to both interpolators now carry 200 um of wire (40 fF of `cparasitic` each) in the lane bench. At ff_cold the lane then reads 1.307 V, on the word clock driver, with 0 errors in 192 data bits (extracted interpolators, `signoff sim lane --corner ff_cold`, outside CI).

**Ripple decks on the whole clock pair.** The ripple deck ran four copies of `clock_pair`, so each copy simulated the edge interpolator and its two samplers and dummy divider, which the ripple figures never read, and the deck ran twice, in the ripple bench and in the model bench. `spice/clock_pair.sp` now holds `clock_path`, one interpolator with the two samplers and the divider it clocks, and `clock_pair` is two of them, so the lane's wiring is still written once. Each ripple copy is one `clock_path`, with the tone at its pins as before. At tt the four decks took 229 CPU s together and gave 0.0019 UIpp on vcc and 0.0020 UIpp on vdd (extracted interpolators, `signoff sim ripple --corner tt`, outside CI).

**The noise deck's held point moved with the netlist's order.** After the split into `clock_path`, the noise bench stopped at tt on its own check: the limiter output sat 1.44 mV from its crossing at the held point, against at most 1 mV. The circuit was the same. With the two paths instantiated in the other order the same deck gave 7 uV, so the limiter's balanced point had leaned on where the solver left the four samplers' latches. The limiter output is now held at its crossing through 100 H, as the interpolator's stages are, and the hold is switched in for the noise runs only, because the transient starts with the data low and a hold there would keep its DC current as an offset. At tt random jitter reads 0.246 ps again, the figure before the split.

**The sampler deck at a 2 ps step cap.** The sampler deck runs three times at every corner, in the sampler, lane and model benches. At a 3 ps cap, the cap of the other decks that hold `clock_pair`, it took 275 to 360 CPU s against 348 to 451 s at 2 ps over the four corners, with the extracted interpolators (scratch runs outside the sign-off, six at a time). Setup, hold, aperture and clock-to-q agreed within 0.37 ps and the sensitivity within 3%, which is within two steps of the sweeps (0.84 ps and about 6%). The window moved most at ff_cold, 0.46 ps against 0.93 ps, where both are upper bounds on the same bracket. The deck now runs at 3 ps.

**The extracted lane in CI.** With the sampler deck's level taken from its sources, the code lines' wire in the lane, the ripple decks on one clock path, the sampler deck at 3 ps and the ngspice slots, the clean-clone CI run of a58db14 ran every bench that holds the interpolator on its extraction and took 55.8 minutes on eight cores (407 CPU minutes), against 123.3 minutes for c849762. The lane carried PRBS7 with 0 errors in 192, 192, 176 and 192 data bits at tt, ss_hot, ss_cold and ff_cold. The per-bench CPU fell by more than the changes to the decks account for: the sampler deck took 4.5 to 5.8 CPU minutes a corner against 6.9 to 9.2 in the run of c5c775d on the schematic, and the lane 20 to 32 against 26 to 40, so most of the gain came from running at most eight batch runs at once. Random jitter at ss_hot (0.314 ps) and the data-to-edge spacing (0.130 UI) stay unmet in `signoff/pending`, and the run is still over its 45 minutes (`ci_wall_time`).

**Two CI runs of the same benches took 55.8 and 41.5 minutes.** The clean-clone run of b106535, which differs from a58db14 only in the eye picture's title and the documents, printed every figure of every bench the same as the run of a58db14, but took 41.5 minutes and 297 CPU minutes against 55.8 and 407. Every bench's own CPU was about 30% lower (the sampler deck 2.8 to 3.6 CPU minutes a corner against 4.5 to 5.8), so the machine itself ran at different speeds. The CPU figures in the README and in `signoff/pending` therefore carry that much spread, and a change to the benches' cost is judged on runs made one after the other on a quiet machine.

**The eye picture's title and `make eye`.** With the source named in full, the lane bench's eye picture cut its one-line title off at the right edge, so the eye width and threshold now go on a second line. `make eye` called `bench/eye_plot.py` without the bit start and sensitivity that it requires, so it could only fail. It now copies the picture that the lane bench draws itself.

**The block benches repeated the model bench's decks.** The sampler, interpolator, ripple and noise benches each ran at every corner a deck that the model bench already ran in full there, about 100 CPU minutes in the CI runs of a58db14 and b106535. The model bench now prints the figures of its own sampler, code-sweep, ripple and noise runs, read by the same measurements of `bench/post.py` (the ripple figures as `ripple_phase_pp_ui` and `ripple_phase_pp_vdd_ui`), and the four benches are gone. At tt the model bench printed the figures of those four benches in the CI run of a58db14 to the last digit shown in the README (window 0.70 ps, 64 steps, smallest step 0.0100 UI, INL 0.0181 UI, ripple 0.0019 and 0.0020 UIpp, 0.246 ps; `signoff sim model --corner tt`, outside CI, 6.2 minutes and 19.8 CPU minutes alone on the machine). The lane bench still runs its own sampler deck, because its eye threshold and its training need the sampler's figures and benches share no results.

**A broken interpolator stopped the model bench in training.** The interpolator fault (the data interpolator's sign lines crossed in `clock_pair`) now aims at `interpolator_monotonic_tt` on the model bench. On a scratch copy with the fault's patch, the model bench measured a smallest step of -0.997 UI and then stopped: the plant refused a phase table that does not turn once through the clock period in 128 codes, training ended with an error, and a bench that stops gives the sign-off no figure, so it catches nothing. The bench now asks the model's plant for its sampling instants before training. Where it has none, the model bench prints the block figures, says why the model cannot run and ends without the model's figures, which leave the model's rows unmeasured, and so failed; the lane bench fails, because it needs a code. On the same copy the row then read -0.997157 UI, missed, and the model rows read "not measured" (`signoff sim model --corner tt`, outside CI).

**Simulations past the cores.** A reviewed clean-clone CI run on a machine with other work on it had eight lane slots, four demux decks and four interpolator decks on eight cores, and took 127 minutes. The lane decks took no slot, because they pause for the training, and the sign-off ran the deck benches' decks itself. Every ngspice run of both configurations now holds one of as many slots as cores (`baltrack/slots.py`): the lane decks hold one while they simulate and let it go at their pause, and the demux, spacing, offset and interpolator-alone decks run through `bench/lane.py deck`, which runs the deck as `run.sp` in the bench's own run folder, holding a slot, and then its post command there. The logic bench's Icarus groups, the training and the model run hold one too. The command benches gave the deck benches' figures again: the offset's ten samples 9.44 mV at three sigma (sigma 3.07 mV), the spacing's 0.130 UI (sigma 0.043 UI), the demux at ff_cold 0 errors in 256 bits and 1.328 V, and the interpolator alone at tt 64 steps, a smallest step of 0.0099 UI and an INL of 0.0177 UI (`signoff sim`, one bench at one corner, outside CI). In the clean-clone CI run of 95c9512, sampled every 2 s by a scratch script that read the kernel's lock table and the process table, no more than eight slots were held and no more than eight ngspice processes were running at once.

**A lane bench starved of slots.** In that run of 95c9512 every waiter polled the slots alike, and the sign-off was bound by its CPU. At tt the lane bench's demux power deck, 24 CPU s, ended only 15.9 minutes after the bench started, and the bench took 28.6 minutes, and the lane at ff_cold 29.3, against the 25 that a lane bench may take, while the lanes at ss_hot and ss_cold took 8.0 and 12.8. A lane bench is one chain (block runs, training, then its two decks), and the other benches are runs side by side, so the lane bench's runs now wait first: while one of them waits, no other waiter takes a free slot. In the clean-clone CI run of 8bebcf5 the lane benches took 11.6, 10.6, 15.7 and 16.6 minutes at tt, ss_hot, ss_cold and ff_cold, and the whole run 37.9 minutes.

**CI within 45 minutes.** With the block rows on the model bench, every simulation in a slot and the lane bench's runs first, the clean-clone CI run of 8bebcf5 took 37.9 minutes on eight cores and 264 CPU minutes, with every figure of a circuit the same as in the runs of a58db14 and b106535, and the lane benches took 10.6 to 16.6 minutes. The model benches now end last (21.5 to 25.5 minutes, most of it waiting while the lanes' runs go first), and the analog configuration's four code sweeps waited 15 to 18 minutes for about 3 to 4 CPU minutes each. `ci_wall_time` has left `signoff/pending`. The one-deck stress bench took 3.8 CPU minutes against 5.0 in the run of a58db14, so part of the saving is the machine's speed on the day.

**A code sweep waited out most of its time-out.** A clean-clone CI run of 7f3264c with four busy processes on the eight cores for its first 35 minutes, as at the review, took 49.7 minutes and 266 CPU minutes of its own, exit 0, with every figure the same and all faults caught. The lane benches took 13.5 to 24.4 minutes. But the interpolator-alone sweep at ss_hot, 2.8 CPU minutes, waited 35.8 minutes for its slot and took 38.6 of its 60, because every waiter but the lane's polled the slots alike and a free slot went to whichever looked first. The slots are now one queue: a free slot goes to the waiter at its head, the lane bench's runs ahead of the others, and each kind in the order it came. In the clean-clone CI run of 8a1f56c the four interpolator-alone sweeps waited no time for their slots, the offset samples at most 8.8 minutes, the lane benches took 14.2 to 16.5 minutes, and the run 39.0 minutes and 269 CPU minutes, with every figure as before.

**CI took 78.7 minutes on a slower machine.** The clean-clone CI run of 8e8908f, which changed only the logic and its bench, took 78.7 minutes on eight cores and 534 CPU minutes, with every figure of a circuit the same as in the run of 8a1f56c (39.0 minutes, 269 CPU minutes). Every bench that the two runs share cost 1.4 to 2.3 times the CPU there, the demux bench, which waited for no slot, 1.4 times and the model benches at ss_cold 2.3 times, and the lane benches took 15.9 to 26.9 minutes. The machine was a 2.0 GHz Xeon with eight cores, and the one look taken at its process table during the run found nothing but the run's own processes. The logic bench took 217 s. Nothing was changed for it, and `ci_wall_time` is back in `signoff/pending` until a run on such a machine meets the 45 minutes. The clean-clone CI run of fdf0cd7, on an eight-core AMD EPYC, took 41.4 minutes and 285 CPU minutes, with lane benches of 12.5 to 16.0 minutes; the row stays open for the Xeon's times and for the CPU, which is over the plan's 260 minutes.
