Design review
=============

The plan was reviewed before any circuit was drawn, by reading it against the specification and the locked limits, with concrete cases worked by hand and by small loop calculations. Nothing was simulated in that review. A second reading of the plan later added R13 to R17. Every fix below is in the design or, where its part is not built yet, in that part's description and on the pending list. No limit was eased.

The last column says what covers each finding today. "Not run yet" means the part that carries the test is not built, and the row stays open in ``signoff/pending``.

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
     - Not run yet: ``model.jtran_bw_khz``, ``model.jtran_peak_db`` and a model unit test against 0.57 Kp step/(A T) come with the model.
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
     - Not run yet: logic-bench cases at +100, -100 and 270 ppm come with the logic.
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
     - Not run yet: the dead-input case comes with the logic bench.
   * - R10
     - The 10 MHz budget leaves 0.09 UI at the row limits, and a static offset costs twice its size.
     - minor
     - Design limits of 15 ps window and 0.04 UI INL. The model charges the spacing limit (0.03 UI) and the sampler offset limit (10 mV) as fixed offsets, twice.
     - Not run yet: a model unit test and ``model.jtol_10mhz_uipp``.
   * - R11
     - Mid-quadrant codes carry 0.71 of the clock amplitude, so ripple and noise give up to 1.41 times more phase there.
     - minor
     - The ripple and noise benches run at code 0 and code 16 and report the worse. The model takes ripple phase per mV against code.
     - Not run yet: ``ripple.phase_pp_ui`` and ``noise.rj_rms_ps``.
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
     - The demux bench prints the word registers' output window. Not run yet: the RTL and its flow constraints.
   * - R16
     - sg13_lv voltages were only checked at 2.625 V and -40 C, but a device under a follower sees more at 125 C, where the base-emitter drop is about 0.2 V smaller.
     - serious
     - Followers sink into kit resistors only. The lane's device stress is also simulated at ff with 2.625 V, 1.26 V and 125 C.
     - Rows ``hbt_vce_hot`` and ``lv_voltage_hot`` of ``signoff/baltrack.toml`` on bench ``stress``.
   * - R17
     - Clock duty-cycle error is missing from the phase budget. A 48% duty cycle on ``clk_d`` moves D1 by 0.04 UI while a spacing bench that looks at rising edges reads zero.
     - minor
     - The spacing bench measures both edges of both clocks and reports the worst of the four data-to-edge spacings, and the model gives each sampler its own phase.
     - Not run yet: the spacing bench and the model.
