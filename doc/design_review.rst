Design review
=============

The plan was reviewed before any circuit was drawn, by reading it against the specification and the locked limits, with concrete cases worked by hand and by small loop calculations. Nothing was simulated in that review. A second reading of the plan later added R13 to R17. Every fix below is in the design or, where its part is not built yet, in that part's description and on the pending list. No limit was eased.

The last column says what covers each finding today, with figures from the CI run of the commit that closed the review of the first lane. "Not built yet" means the part that carries the test does not exist, and the row stays open in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Narrow-mode jitter transfer lands near 145 kHz with Kp = 2^-5, because above its slew corner a bang-bang loop's output is a triangle whose fundamental is 3 dB down at 0.57 Kp step/(A T).
     - serious
     - Narrow Kp = 2^-6 and Ki = 2^-18, about 72 kHz with 0.06 dB of peaking. Peaking is measured against the low-frequency gain over at least 20 periods.
     - ``model.jtran_bw_khz`` 82 to 85 kHz and ``model.jtran_peak_db`` 0.050 to 0.052 dB at the four corners (model); ``tests/test_model_jitter.py`` holds the bandwidth to 0.57 Kp step/(A T) within 10 %.
   * - R2
     - One divided clock cannot capture all four sampler streams, which change at t, t + 0.5, t + 1 and t + 1.5 UI. A single edge races one stream and slips another by a slot, so the vote pairs edges with the wrong data.
     - serious
     - Each first-stage ``demux_1to2`` takes the divider output at least 0.5 UI from its own stream's transitions. The bit order is written once in ``doc/bit_map.md`` and read by the lane comparison (and later the RTL).
     - Lane bench: edge bits checked wherever the data does not change, and a capture-margin figure for each stream at the word clock (``capture_margin_d0_ps`` and its siblings).
   * - R3
     - CML stacks starve at ss_cold (a tail left with 0.33 to 0.47 V) and overstress at ff_cold (about 1.84 V across an off device under a follower-driven pair, 1.7 V on a DAC switch).
     - serious
     - sg13_lv tails with a saturation voltage of 0.15 V or less, level shifts by resistive drop or by followers into kit resistors, limiter followers at the stage inputs. Rows ``hbt_vce`` (1.6 V) and ``lv_voltage`` (1.32 V) on the lane.
     - ``lane.hbt_vce_max_v`` and ``lane.lv_max_v`` at every corner; each block's headroom deck in ``bench/blocks`` prints its smallest tail voltage at ss_cold.
   * - R4
     - A data converter cannot drive the word clock, about 0.45 pF of clock pins and wire at twice a data line's rate. Its edges would stretch to about 1 ns against a 402 ps half period, and neither bench would notice.
     - serious
     - A tapered ``word_clock_driver`` for 0.5 pF. The lane loads it with the demultiplexers' clock load and the demux bench is clocked through it.
     - ``demux.bit_errors`` and ``demux.bits_compared`` at every corner; the lane captures its bits at the loaded word clock.
   * - R5
     - ``clk_d`` drives the divider and ``clk_e`` does not, which skews the clocks by 1 to 3 ps and moves the data samplers off the eye centre.
     - serious
     - A dummy divider with matching wire on ``clk_e``.
     - The lane carries the dummy (``xdivx`` in ``spice/lane.sp``). ``spacing.error_ui`` with lane loads is not run yet.
   * - R6
     - The gear shift has no safe condition, and between 244 and 300 ppm retraining loops forever without declaring failure.
     - serious
     - Leave wide mode only after 3,072 updates and never with the frequency register at its limit. Raise ``cal_fail`` after four retrains.
     - Logic bench: lock at +100, 0 and -100 ppm with at most 0.039 UI of phase error over 50,000 updates after the gear shift, and ``cal_fail`` at 270 ppm after four retrains.
   * - R7
     - "One control line per step" cannot hold through the quadrant crossings.
     - minor
     - One cell line per step, the sign toggling with the cell that empties or fills its side, moves of up to three codes allowed.
     - The code table in ``doc/blocks.md`` and the lane's decoding of it (``phase_lines`` in ``bench/lane.py``) wire the interpolator's cells and signs. The exhaustive ``phase_code`` check and ``interpolator.steps_per_ui`` are not run yet.
   * - R8
     - 200 lane bits leave too few compared bits at the slow corners.
     - minor
     - The lane simulates 256 bits.
     - ``lane.bits_compared`` at every corner.
   * - R9
     - A dead input with small sampler offsets passes the transition-density check and runs the frequency register to its rail.
     - minor
     - Count transitions in each sampler's own stream, freeze both accumulators while the check fails, clear the frequency register on a retrain after loss of signal.
     - Logic bench: with a dead input and offsets of -4 and +4 mV, loss of signal after 19 updates, the frequency register unmoved, then lock at -100 ppm.
   * - R10
     - The 10 MHz budget leaves 0.09 UI at the row limits, and a static offset costs twice its size.
     - minor
     - Design limits of 15 ps window and 0.04 UI INL. The model charges the spacing limit (0.03 UI) and the sampler offset limit (10 mV) as fixed offsets, twice.
     - ``tests/test_model_jitter.py`` (a static offset costs twice its size); ``model.jtol_10mhz_uipp`` 0.72 to 0.75 UIpp at the four corners (model).
   * - R11
     - Mid-quadrant codes carry 0.71 of the clock amplitude, so ripple and noise give up to 1.41 times more phase there.
     - minor
     - The ripple and noise benches run at code 0 and code 16 and report the worse. The model takes ripple phase per mV against code.
     - ``ripple.phase_pp_ui`` (0.0017 to 0.0019 UIpp) and ``noise.rj_rms_ps`` (0.43 to 0.52 ps, unmet), each the worse of codes 0 and 16.
   * - R12
     - CI comes to about 30 minutes, because both command benches redo block runs at every corner.
     - minor
     - One block run a corner, bench ``lane`` skips the sweeps, a CPU table per bench.
     - Wall times of each bench from the CI run, in the README.
   * - R13
     - Nothing relates the sixteen lines to the word clock at the ``demux_1to8`` inputs. With data and clock both about 200 ps behind the same 1.244 GHz edge, the inputs change at the capturing edge, a hold race that both benches miss.
     - serious
     - The word clock's capture edge is placed opposite the data change, and the lane takes its bits at that edge of the loaded word clock and prints the setup and hold margin of every line. The demux bench moves its line edges to 150 ps either side of the word clock's falling edge, closer to the capture edge than the lane's smallest measured margin (332 ps at ss_cold).
     - Lane bench: ``capture_margin_ps`` and one figure per stream, 332 to 378 ps over the four corners.
   * - R14
     - The lane could pass with the edge lines one slot late, because only data lines were compared, and then the loop never locks.
     - serious
     - Every edge bit that lies between two equal data bits is compared with them, in the order of the bit map, and counts in ``bit_errors``.
     - Lane bench; ``tests/test_measure.py`` plants edge lines one slot late and expects errors.
   * - R15
     - The hand-off from the ``demux_1to8`` word registers to the RTL has an unchecked hold race when both use the rising edge of the 155.52 MHz clock.
     - serious
     - The RTL captures the 128 lines on the falling edge of the word strobe, and the flow is constrained with the earliest and latest output times measured on the demux bench.
     - The demux bench prints the word registers' output window, and the RTL captures the lines on the falling edge of ``wclk``. Not built yet: the flow constraints that use the window.
   * - R16
     - sg13_lv voltages were only checked at 2.625 V and -40 C, but a device under a follower sees more at 125 C, where the base-emitter drop is about 0.2 V smaller.
     - serious
     - Followers sink into kit resistors only. The lane's device stress is also simulated at ff with 2.625 V, 1.26 V and 125 C.
     - Rows ``hbt_vce_hot`` and ``lv_voltage_hot`` of ``signoff/baltrack.toml`` on bench ``stress``.
   * - R17
     - Clock duty-cycle error is missing from the phase budget. A 48% duty cycle on ``clk_d`` moves D1 by 0.04 UI while a spacing bench that looks at rising edges reads zero.
     - minor
     - The spacing bench measures both edges of both clocks and reports the worst of the four data-to-edge spacings, and the model gives each sampler its own phase.
     - Bench ``spacing`` (both edges of both clocks, lane loads, ten mismatch samples: 0.433 UI at three sigma, unmet); the model gives each sampler its own phase.

Review of the first lane
------------------------

The first lane was reviewed after it landed, by reading its netlists and benches and by running the lane at tt, the demux bench at ss_hot and ss_cold, and block decks at the slow, fast and hot corners. Each finding below was shown by a run. The figures in the last column are from the schematic, in the runs named there.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R18
     - ``demux_1to8`` lost 53 and 59 of 256 bits at ss_hot and ss_cold. The word latch read a master node through a pass gate whose enable, a pass-gate copy of ``ckb``, reached mid-rail 190 ps after the internal clock fell, and the master's keeper then pulled the node back.
     - serious
     - The word latches read the masters' static inverters and hold through their own feedback loop behind a buffered output. ``en`` and ``enb`` come from gates on ``ldl2`` and are driven beside ``ck`` and ``ckb`` by a three-stage splitter, so they close with the masters.
     - ``demux.bit_errors`` 0 at tt, ss_hot, ss_cold and ff_cold (256, 256, 256 and 384 bits, bench ``demux``); 0 in 256 bits at two crossed corners.
   * - R19
     - The 1.331 V sg13_lv miss at ff_cold was the VDS of the bench's stand-in load, which overshot its own ideal rail, while ``demux_1to8`` reached about 1.355 V at ff_cold with no sign-off bench measuring it.
     - serious
     - The lane's stand-in is the real ``demux_input`` stage with the first flop's gates as its load. Stress figures count only the devices inside ``xlane``. The demux bench prints the largest sg13_lv voltage of its IP devices from rails-up, held to 1.32 V by the project's row ``demux_lv_voltage``.
     - ``lane.lv_max_v`` and ``demux.lv_max_v`` at every corner; a test that the stress figures leave the loads out. Open: ``demux.lv_max_v`` is 1.425 V at ff_cold on the word_divider's clock splitter, and ``lane.lv_max_v`` 1.353 V at ff_cold on the word clock driver's first inverter during power-up.
   * - R20
     - ``eye_width_ui`` was one UI less the spread of zero crossings, so a 1 mV eye and a lost bit both read 1.000 UI.
     - serious
     - ``measure.eye`` folds the waveform against the bits sent and takes the longest span over which every bit clears plus or minus the sampler's sensitivity, measured by the sampler deck at the same corner in the same bench. It fails when the crossings differ from the transitions sent.
     - Known-answer tests: an eye less its edges, jitter of known size, a small eye open at 0.5 mV and closed at 2 mV, an eye closed by ISI, a lost bit, inverted data, a moved centre. Lane at tt: 0.927 UI at plus or minus 1.33 mV.
   * - R21
     - Edge bits were compared only where the data does not change, where a data-phase sample also matches, so edge lines copied from the data lines gave no error.
     - serious
     - The lane prints the clk_e to clk_d spacing of both edges at the sampler pins, and the early and late counts of edge samples at data transitions. A spacing outside 0.35 to 0.65 UI fails the run, and a one-sided vote is reported.
     - ``tests/test_lane.py``: edge lines copied from the data lines are flagged. Lane at tt: spacings 0.500 and 0.501 UI.
   * - R22
     - The lane cost 5.4 to 6.9 CPU s a bit, and the ff_cold lane alone set CI at 43.5 minutes.
     - serious
     - Rails rise as a 4 ns raised cosine and bit 0 starts at 6.43 ns. The code search is gone, because the logic gives the code. The block runs start at once while the lane powers up and pauses before bit 0 until the code is known. Every bench at a corner shares one run of each block deck, keyed by its content, the ripple and code-sweep decks run in parallel parts, the logic bench runs its cases in four processes, and the lane runs as two decks of 128 bits. A run's key holds only the cells its deck reaches and writes the project's path as ``$ROOT``, so a fault's copy reruns only the decks its patch reaches. The front end runs at 3 ps over 128 bits, and the tests run beside the sign-off.
     - ``lane_cpu_s_per_bit`` and ``bench_wall_s`` at every corner; the README's table of bench wall times; ``tests/test_lane.py`` (shared runs, the cells a key counts, lane slices, the front end's fallback step), ``tests/test_interpolator.py`` (a sweep in two parts equals one run), ``tests/test_measure.py`` (an eye over several runs).
   * - R23
     - The word-clock stand-in carried 180 um of gate against 31 um of real clock pins, and the demux bench assumed 230 ps of driver delay where ss_cold gives 314 ps.
     - medium
     - The stand-in is built from the seventeen real clock-pin stages with their wire and the 150 fF spine. The demux bench measures the driver's delay at its own corner in a short first run and places its line edges from it.
     - ``demux.line_early_ps`` and ``line_late_ps`` at every corner (150 ps either side of the clock's falling edge within about 20 ps); lane capture margins.
   * - R24
     - Forty tail units gave 3.78 mA at ss_cold and 4.46 mA at ff_cold for 4.0 mA, 30 to 45 % per volt of vdd.
     - medium
     - ``bias`` now runs from vcc alone: a replica of the tail unit under an npn13G2 diode, copied onto vbn by an npn13G2 follower. The tail current no longer depends on vdd. The vcc path it adds moves the tails by 13 to 20 % per volt at 100 MHz.
     - ``bench/blocks/bias_tran.sp`` at five corners; bench ``ripple`` with the tone on either rail.
   * - R25
     - Block headroom benches left out the lane's own IR drop (65 mV at ss_cold), and ``word_clock_driver`` reached 1.555 V of VCE at ff_cold.
     - medium
     - The headroom decks sink the rest of the lane's current on the die side of the package path. The word clock driver runs at 1.2 mA with more drop in its common load, 1.495 V at ff_cold. The driver and converter tails fall to 0.273 and 0.224 V at ss_cold, under the tail unit's 0.3 V, and stay open.
     - ``limiter_headroom``, ``divider_stress``, ``cml_to_cmos_stress`` and ``word_clock_driver_stress`` at five corners; ``hbt_vce`` at every corner.
   * - R26
     - The sampler window was measured with a sine clock of 6.3 mV/ps, while the interpolator gives 13 to 38 mV/ps at the sampler pins.
     - medium
     - Bench ``sampler`` clocks the sampler from a ``phase_interpolator`` under the lane's load.
     - ``sampler.window_ps`` at every corner: 0.04 to 1.5 ps.
   * - R27
     - Stress figures started at 14 ns and skipped the power-up.
     - minor
     - The stress window starts when both rails reach 90 %. That showed 2.19 V of VCE on the interpolating pairs at tt, because their AC-coupled bases lagged the rail, and the pair bias now follows vcc through capacitors to vcc. It also shows the word clock driver's first inverter at 1.35 to 1.39 V at ff_cold, which stays open.
     - ``hbt_vce``, ``lv_voltage``, ``hbt_vce_hot`` and ``lv_voltage_hot``; ``bench/blocks/pi_powerup.sp``.
   * - R28
     - Dropping VGS or VDS from ``mos_voltage_max``, negating the eye centre or swapping early and late left the tests green, and ``bench/lane.py`` had no tests.
     - minor
     - Known-answer tests where each term of a worst-of set wins in turn, unequal values in both orders, and a test per helper of the lane bench.
     - The tests themselves. Each of 24 breaks of the lane measurements and 15 of the demux check, applied to a scratch copy, failed at least one test.

Review of the corners
---------------------

The lane with its logic, model and block benches was reviewed after it closed at four corners, by reading the netlists, benches, model and RTL, by a clean-clone CI run, by model runs with one term removed at a time, by the logic bench with a slip planted in a copy, by measurement breaks planted in copies under the tests, and by an RLC calculation of the package and decoupling. Each finding below was shown by one of those runs. The last column names what covers it now. Its figures come from the CI run named in the README unless a run is named beside them, and they are from the schematic or the model as marked.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R29
     - Block runs were shared. ``bench/lane.py`` kept every block run in ``build/block_runs`` under a content key and handed it to every bench at the corner and to the copies made for faults, so the model, sampler, noise, interpolator and ripple benches simulated nothing of their own, and the key read the kit's files as text.
     - serious
     - The cache, its key and the path rewriting are gone. Every bench makes its own runs in its own run folder. The lane bench runs only the front end, the sampler and a sweep of every fourth code for training and the model's eye, and the model bench runs every block deck in full. The demux bench stops at 17.5 ns. Each fault aims at a row of our own at tt.
     - Each bench's log lists its own ngspice runs with their CPU seconds, and the lane, model and block benches print ``bench_wall_s`` and ``bench_cpu_s``. ``tests/test_lane.py`` checks that two benches run the same deck twice, in their own folders. The README gives each bench's wall and CPU minutes.
   * - R30
     - The model's eye was wider than the waveform its pulse was fitted from (0.927 UI from the pulse against 0.849 UI for the tt front end with self-heating), and the agreement row compared two views that both left self-heating out.
     - serious
     - The parameter file carries the front end's own eye at the sampler's sensitivity, and the model charges what its pulse misses, on the eye and on the tolerance. The lane was run with self-heating on: its power-up runs through, but at tt it stopped 3.7 ns after taking its trained code in "timestep too small" at the word clock driver's input pair, so the lane deck stays at ``selft=0``. The lane bench builds its own model eye from a front end at ``selft=0``, so the agreement row compares like with like, and the model bench's tolerance is built on the front end with self-heating.
     - ``lane.eye_model_error_pct``; ``model.eye_deficit_ui`` (0.061 to 0.093 UI over the four corners); ``tests/test_model_eye.py`` and ``tests/test_model_jitter.py``, in which a narrower source eye lowers the eye and the tolerance by the deficit; ``lane_self_heating`` stays in ``signoff/pending``.
   * - R31
     - The noise bench linearised the interpolator at its balanced DC point, which counted the pairs' noise up to four times and left out the DAC and bleed noise.
     - serious
     - The noise deck holds each clock stage where it is when its own output crosses, takes each stage's noise at its output with its input shorted, divides by the transient's slew there and adds the stages in power. It checks the held points against the transient. The contributions by device group are in ``doc/notes/phase_interpolator.md``.
     - ``noise.rj_rms_ps`` at every corner; ``tests/test_noise.py`` holds the conversion to a known answer (10 nV/sqrt(Hz) from 100 kHz to 100 GHz into 10 mV/ps gives 0.316 ps).
   * - R32
     - With the "frequency register not at its limit" condition removed from the gear shift, all 13 logic cases passed.
     - serious
     - The 270 ppm case asserts that narrow gain is never entered and that ``cal_fail`` comes no earlier than update 62,470, which five wide time-outs take.
     - The logic bench. With the slip applied to a copy, ``cal_fail_270ppm`` failed on narrow gain entered at update 4,098, and with that assertion removed, on ``cal_fail`` at update 57,351.
   * - R33
     - Edge lines copied from the data lines passed the lane with 124 early and 0 late, and six worst-of breaks left every test green.
     - serious
     - A vote that reads one way at every data transition fails the lane. Known-answer tests take each term of each worst-of set in turn.
     - ``tests/test_lane.py`` (copied edge lines through the comparison into the lane's problems), ``tests/test_post.py`` and ``tests/test_demux_check.py``. Applied to scratch copies, each break failed tests: ripple from its first code (3), stress and capture margin from the first deck (2 each), clock phase from the rising ``clk_d`` edge (3), demux timing from line 0 (5 and 8), the closed-eye problem deleted (1), the one-sided vote allowed (2).
   * - R34
     - The damping branch tried on the 1.2 V rail (4 ohm with 120 pF) was far too small, and the conclusion drawn from it was wrong.
     - serious
     - A damper sized from the package: 3.8 to 4.3 ohm of rppd in series with 800 pF of sg13_lv MOS capacitance beside the 60 pF, on the lane's rail and on the demux bench's. The demux bench's own rating got one more attempt.
     - ``lane.lv_max_v``: 1.318 V at ff_cold against 1.337 V before (schematic). ``demux.lv_max_v`` reads 1.328 V at ff_cold and stays in ``signoff/pending``.
   * - R35
     - Tails sat below the tail unit's 0.3 V at the locked ss_cold: sampler 0.236 V, ``cml_to_cmos`` 0.232 V, ``word_clock_driver`` 0.273 V.
     - medium
     - The sampler's clock reaches its clock pairs through 600 fF with the bases at 0.6 of vcc. The word clock driver's input is coupled the same way, with its bases one IR drop under vcc. The converter's lower divider legs are rhigh, with a 0.2 um pair.
     - The stress decks print their smallest tail voltage against 0.3 V: sampler 0.425 V, converter 0.336 V, driver 0.410 V at ss_cold (schematic, block decks outside CI).
   * - R36
     - The word clock driver's input pair reached 0.239 V of VCE at ss_hot, below the npn13G2 model's valid 0.4 V.
     - minor
     - A follower ahead of the pair would cost another base-emitter drop at ss_cold, so the input is AC coupled with its bases set one IR drop under vcc instead.
     - ``bench/blocks/word_clock_driver_stress.sp``: smallest pair VCE 0.448 V at ss_hot, largest 1.492 V at ff_cold (schematic).
   * - R37
     - The model charged the spacing row's limit where the spacing bench measures 0.064 UI, took transfer at code 64 only, and applied a new code half a word early.
     - minor
     - The model charges the larger of the limit and ``spacing.mismatch_ui``, takes transfer at eight start codes and reports the worst, and applies a code 2.5 word-clock cycles after its capture.
     - ``model.jtol_10mhz_uipp``, ``model.jtran_bw_khz``, ``model.jtran_peak_db``; model tests for each term, each shown to fail with the old term.
   * - R38
     - No circuit slip could move a row of the model, because the two interpolators and their loads were copied by hand into the block decks.
     - serious
     - Both interpolators with the samplers and dividers they clock form the parent ``clock_pair``, which the lane and every block deck instantiate. A slip there, the edge interpolator's quadrature inputs with one sign lost, is a ``[[fault]]`` on ``jitter_tolerance_tt``.
     - The ``[[fault]]`` with ``tests/faults/edge_interpolator_sign_lost.patch``, run by the sign-off in a copy and caught in the CI run.

Review of the drawn interpolator
--------------------------------

The landed project at commit ecb4f0f was reviewed after the drawn interpolator went into every bench that holds it. The review's findings R39 to R54 are taken up by later work and stand here as each is built. R45 below is about the logic's outputs, R55 and R56 about CI and its benches, and R57 about the drawn block's substrate ties. Their last column names the runs and tests that cover them now, with figures from the CI run named in the README.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R45
     - No recovered data, edge samples or 77.76 MHz clock leave ``cdr_logic``.
     - serious
     - Registered ``rx_data``, ``rx_edges`` and ``rx_clock``, the data changing as the clock falls.
     - Logic case ``recovered_data``.
   * - R55
     - A test of the ngspice slots (``tests/test_lane.py``) failed once under load, because its waiter may take either of the two slots that are let go together, and the test expected slot 0. Also seen: the sampler stress deck's NaN at 125 C comes from the bench (ngspice's temperature-limiting message fires on an iterate that is already NaN, and the clock level moves only the deck's own follower), not from a limit of the kit.
     - minor
     - The test lets both slots go before the waiter may take one, accepts either, and frees the waiter's slot. The stress deck's part is not built yet: drive the clock from a real source with a nodeset, or solve the operating point at ``selft=0`` and restart.
     - ``test_slots_hand_out_distinct_locks_and_queue_the_rest`` in ``tests/test_lane.py``. The stress deck's part stays open as ``crossed_sampler_hot_operating_point`` in ``signoff/pending``.
   * - R56
     - CI passed only on a quiet machine. A clean-clone ``.ci/run`` of ecb4f0f on eight cores with other work on the machine took 127 minutes and exited 1: ``interpolator_inl`` had no value at ss_cold and ff_cold after its 40-minute time-out. Both configurations ran at once, eight lane slots, four demux decks and four interpolator decks shared eight cores, and each bench took 1.5 to 2.5 times its CPU. The interpolator, sampler, ripple and noise benches repeated at every corner decks that the model bench ran in full there.
     - serious
     - The model bench prints the figures of its own sampler, sweep, ripple and noise runs, read by the same measurements, and the locked rows take them; the four benches are gone, and the interpolator fault aims at ``model.min_step_ui``. Every simulation of both configurations holds one of as many slots as cores (``baltrack/slots.py``): ngspice runs, the lane decks while they simulate, the deck benches' decks through ``bench/lane.py deck``, the logic bench's Icarus groups, the training and the model run. The slots are one queue, the lane bench's runs ahead of the rest and each kind in the order it came. Time-outs allow twice each bench's wall time on a machine at half speed.
     - The clean-clone CI run of 8a1f56c: 39.0 minutes and 269 CPU minutes on eight cores, exit 0, SIGNOFF OPEN with every figure of a circuit the same as before and all three faults caught, SIGNOFF PASS for the drawn block; at most eight slots held and eight ngspice processes running, sampled every 2 s by a scratch script; lane benches 14.2 to 16.5 minutes. A clean-clone run of 7f3264c, one step before the queue, with four busy processes on the eight cores for its first 35 minutes: 49.7 minutes, exit 0, every figure the same; there the interpolator-alone sweep at ss_hot waited 35.8 minutes for its slot, which the queue mends (no wait in the run of 8a1f56c, on a quiet machine). Tests of the slots, the queue's order, the first waiters, the paused lane's slot, the deck benches and the block figures in ``tests/test_lane.py``. The queue has not yet run on a machine with other work on it.
   * - R57
     - Parts of N+ Activ lay more than 20 um from a substrate tie, against the kit's latch-up rule LU.b: the tops of the outer sign switches and of the keep-alive sinks in the steering row, up to 25.5 um, and the outer fingers of each stage 2 tail half. The kit's KLayout deck passes a shape of N+ Activ that comes within 20 um of a tie at any part, so the sign-off's DRC found nothing.
     - serious
     - A p+ substrate tie strip along each side's steering nmos, under the ground track and joined to it, and one under the source bar of every tail half. Every part of N+ Activ now lies within 12.5 um of a tie.
     - ``tests/test_latchup.py``, with ``baltrack/latchup.py``, which measures every part of N+ Activ; the kit's DRC deck and LVS in ``signoff/phase_interpolator.toml``.
