# Loop logic

The logic closes the clock-and-data-recovery loop and hands on the data it recovers. It takes the 128 demultiplexer lines once a 155.52 MHz word, votes early or late over 128 bit pairs, runs a second-order bang-bang filter and steers the code that both phase interpolators share. Each update's 128 data bits and 128 edge samples leave the block with a 77.76 MHz recovered clock. A sequencer brings the loop up from reset, and a register port sets the mode and reads the state back. The source is synthesisable SystemVerilog in `rtl/`, with `rtl/cdr_logic.sv` as the top. Its ports are those of the "Logic ports and word order" section of the block interfaces (`doc/blocks.md`).

## Clocking

Everything runs on the word strobe `wclk` (155.52 MHz, 6.43 ns). Inside the block the 77.76 MHz update rate is a clock enable that toggles every `wclk` cycle, so the design has one clock and one reset. The same rate leaves the block as `rx_clock`, a divide-by-two taken from a flip-flop on the rising edge of `wclk`, to clock the logic that takes the data. The lines are captured on the falling edge of `wclk`, because the `demux_1to8` word registers change after the rising edge and are steady around the falling one. Every other flip-flop uses the rising edge.

The timing exception to give the flow is the capture itself: the 128 capture flip-flops are clocked on the falling edge, and their path into the first rising-edge register is half a cycle (3.2 ns). The external input delay of `lines` is set by the output window of the demux bench (`word_out_early_ps`, `word_out_late_ps`) against the falling edge. The reset `rst_n` is asynchronous and active low. It reaches every flip-flop at once, so every output is defined while reset is held, without a clock, and it is released through two flip-flops on the rising edge, so the flow sees a synchronous release.

## Modules

| module | function |
|---|---|
| `demux_2to1` | captures a word on the falling edge, reorders the lines into time order by the bit map, and pairs two words into 128 data bits and 128 edge samples, the earlier word in the low half |
| `phase_vote` | Alexander early and late counts over the 128 pairs (the first pair straddles the previous update), the vote, the count of stray edge samples, and the transition check of each sampler's own stream |
| `loop_filter` | phase (7.20, unsigned, wrapping) and frequency (signed, saturating at 2 steps) accumulators, wide and narrow gains, freeze, manual steps in hold mode |
| `phase_code` | code to `phase_sign_i`, `phase_sign_q` and the 32 cell lines, registered |
| `sequencer` | bring-up steps, lock detector, loss of signal, retrain count and `cal_fail` |
| `prbs` | PRBS7 and PRBS31 checker on the recovered data, and a generator for loopback |
| `registers` | control, command and status registers |
| `cdr_package` | the 128-bit ones count shared by the vote and the checker |

The arithmetic of `loop_filter` is exactly the one in the "Loop arithmetic" section of the block interfaces, which `model/loop.py` also follows. A vote of +1 (more early than late) raises the code, and a larger code delays the clock. In every code step exactly one cell line moves, and the sign of the side that has just emptied toggles in the same step. The loop can move the code by up to three steps in one update (one from the proportional path, two from a saturated frequency register).

## Pipeline and latency

The pipeline is fixed. For an update made of words 2u and 2u + 1:

| `wclk` edge | stage |
|---|---|
| falling edge in word 2u + 1 | the second word is captured |
| next rising edge | the two words are paired (`demux_2to1`) |
| one cycle later | vote and stream transition check registered (`phase_vote`), PRBS checked, the update registered at `rx_data` and `rx_edges` as `rx_clock` falls |
| one cycle later | phase and frequency registers updated, interpolator lines registered, `rx_clock` rises |

The code therefore changes at the pins 2.5 `wclk` cycles (32.2 ns, 320 UI, 1.25 updates) after the falling edge that captures the last word of the update. The code changes only at update boundaries, at the start of the first word of update u + 2. In the convention of `model/loop.py`, where the code from update u reaches the plant `LOGIC_PIPELINE_UPDATES + 1` updates later, the logic's latency is 1 update.

## Recovered data

`rx_data` and `rx_edges` hold one update in time order, the earliest bit in bit 0, as `demux_2to1` pairs the words (the word order in the block interfaces). They are registered on the rising edge of `wclk` at which `rx_clock` falls and hold for two `wclk` cycles (12.86 ns). `rx_clock` rises one `wclk` cycle later, in the middle of that span, so a flip-flop on its rising edge sees about 6.4 ns of setup and 6.4 ns of hold, less the skew between the output flip-flops and the wires to it. The outputs change 1.5 `wclk` cycles (9.6 ns) after the falling edge that captures the last word of the update. In reset all three are 0, and `rx_clock` starts toggling on the first rising edge after the release.

For example, an update made of words 2u and 2u + 1 carries data bits 128u to 128u + 127 of the stream in `rx_data[0]` to `rx_data[127]`, and `rx_edges[5]` is the edge sample between bits 128u + 5 and 128u + 6.

## Sequencer

After reset the sequencer walks through the steps below. Counts are in updates (12.86 ns each). Both accumulators are frozen in every step except wide acquisition, narrow tracking and lock, and in those they are also frozen in any update where one of the four sampler streams (D0, D1, E0, E1) does not toggle. The stream check runs all the time. It takes each sampler's own bits, so a dead input whose offset samplers give D0 stuck at 0 and D1 stuck at 1 fails it, even though the data seen as one stream alternates.

| step | leaves when | to | time-out |
|---|---|---|---|
| bias settle | 1,024 updates (13 us) have passed | density check | fixed wait |
| density check | 64 updates in a row pass the stream check | wide acquisition | 1,024 updates, then loss of signal |
| wide acquisition | at least 3,072 updates have passed and the frequency register has not touched its limit for the last 1,024 | narrow tracking | 12,288 updates, then retrain |
| narrow tracking | a lock window passes | lock | 8,192 updates, then retrain |
| lock | two lock windows in a row fail | retrain | none |
| retrain | at once | wide acquisition, or `cal_fail` after the fourth retrain | |
| loss of signal | the loss-of-signal flag clears | wide acquisition, with the frequency register cleared | none |
| `cal_fail` | restart command, a mode change or reset | density check | |

Lock and loss of signal are the two resting steps, and they have no time-out because each waits on the line, not on the loop. The lock windows watch the first and the stream check the second. The gear shift keeps both accumulators, and so does a retrain after loss of lock. A retrain that follows loss of signal clears the frequency register, because whatever it integrated while the input was failing is not the data's frequency. The retrain count clears on lock, and the fifth failed attempt since the last lock stops in `cal_fail` with the accumulators frozen. An offset beyond the range of the frequency register (2 steps an update, 244 ppm) ends there, because the register sits on its limit, the gear shift never comes, and every attempt times out.

The lock detector works on windows of 1,024 updates. It sums the votes, and it counts stray edge samples, those that differ from two equal data bits around them. A window passes when the magnitude of the vote sum is at most 512, there are at most 64 strays, and the frequency register has not touched its limit. It fails when the sum exceeds 768, there are more than 256 strays, or the register touched its limit. In narrow gain a vote sum of 512 in a window means a residual frequency error of about 1 ppm, which the frequency register is still removing. The strays are what catch a slipping loop. A loop that slips through the eye votes early and late in turn, so its vote sum stays small, but while its data samplers pass the crossings it sees many strays, and a loop that sits in the eye sees none. The window restarts at the gear shift.

Loss of signal is asserted after 16 updates in a row fail the stream check (or when the density check times out) and clears after 64 updates in a row pass. It drops lock at once.

In the manual modes (wide, narrow, hold) the sequencer parks in its manual step. The gains follow the mode, the stream check still freezes the loop, and `lock` follows the lock windows. Hold freezes both accumulators, and then each step command moves the code by one step at the next update, which serves for bring-up and eye scans. Going back to auto mode starts again from the density check.

## Registers

The port is synchronous to `wclk`. A write takes effect on the rising edge where `reg_write` is high, from the third rising edge after `rst_n` rises, when the logic has left reset. `reg_rdata` is registered and shows the register addressed one cycle earlier. Addresses not listed read 0 and ignore writes.

| address | name | access | bits |
|---|---|---|---|
| 0x0 | CONTROL | read, write | [1:0] mode (0 auto, 1 wide, 2 narrow, 3 hold), [4] PRBS31 (0 selects PRBS7), [5] PRBS loopback |
| 0x1 | COMMAND | write, each bit a one-cycle pulse | [0] restart training, [1] clear the PRBS counts, [2] inject one error into the generator, [3] step the code up, [4] step the code down (both in hold mode only) |
| 0x2 | STATUS | read | [0] lock, [1] loss of signal, [2] `cal_fail`, [3] stream check of the last update, [4] PRBS checker in sync, [7:5] retrains since the last lock, [11:8] sequencer step (0 bias, 1 density, 2 wide, 3 narrow, 4 lock, 5 retrain, 6 loss of signal, 7 `cal_fail`, 8 manual) |
| 0x3 | PHASE | read | [26:0] phase register, the code in [26:20] |
| 0x4 | FREQUENCY | read | frequency register, sign-extended, 2^20 per code step an update |
| 0x5 | PRBS_ERRORS | read | wrong bits counted while in sync, saturating |
| 0x6 | PRBS_CHECKED | read | updates of 128 bits compared while in sync, saturating |
| 0xF | IDENTITY | read | 0xB7C00001 |

Every register resets to 0, with mode auto and PRBS7.

## PRBS checker

The checker uses PRBS7 (x^7 + x^6 + 1) or PRBS31 (x^31 + x^28 + 1), in the bit order sent, as `baltrack/prbs.py`. While searching it predicts each received bit from the ones before it. Once a whole update of 128 bits fits and is not all zeros, it takes its reference from the last 31 bits and from then on compares the data with its own sequence, so each wrong bit counts once. More than 32 wrong bits in one update drop it back to the search, as a slipped bit would. In loopback the checker reads the generator, and the inject command flips one bit of the generator's next update, which checks the counter without a lane.

## Synthesis

`yosys -p "read_slang rtl/cdr_package.sv rtl/demux_2to1.sv rtl/phase_vote.sv rtl/loop_filter.sv rtl/phase_code.sv rtl/sequencer.sv rtl/prbs.sv rtl/registers.sv rtl/cdr_logic.sv --top cdr_logic; synth -top cdr_logic"` reads the design with no warnings and gives about 9,900 generic cells, 1,293 of them flip-flops (128 on the falling edge, 257 on the outputs). The flow maps it to the kit's standard cells. Note that the ones counts and the PRBS arithmetic are written inside the clocked blocks, so that Icarus works them out once an update. Their temporaries are set in the reset branch only to tell the synthesis tool that they hold no state, and no flip-flop is made for them.

## Testbench

The logic bench (`python3 rtl/bench/run.py`, bench `logic` of the sign-off) runs the RTL under cocotb on Icarus Verilog. The model's plant (`model/plant.py`) stands for everything from the code to the lines, and the bench drives one word per `wclk` cycle from Python. The plant's parameters come from `tests/cases/model_params_tt.json`, the hand-made estimate that the model's tests also use, because the bench has no corner and must not depend on a block simulation. `--params` takes another file.

On each rising edge the bench takes the code that the logic is about to put out, checks that the interpolator lines of the previous word stand for the previous code, asks the plant for the word and drives it, so the logic captures it on the falling edge. Every loop case also checks that the code never moves by more than three steps in one update.

| case | what passes |
|---|---|
| `reset_outputs` | no output bit is x or z while reset is held (no clock) and four updates after it; code 0 at the pins |
| `registers` | CONTROL fields read back, IDENTITY, read-only registers ignore writes, PHASE and FREQUENCY read the loop's registers, STATUS shows the manual step, the gains follow the manual modes |
| `phase_code_walk` | a step command in auto mode is refused; in hold mode, 128 step commands up and 128 down: each step moves exactly one cell line, the sign toggles exactly at the quadrant crossings, and every code matches the code table |
| `acquire_plus_100ppm`, `acquire_0ppm`, `acquire_minus_100ppm` | auto mode from reset: gear shift after at least 3,072 updates of wide gain, lock, and over the 50,000 updates after the shift no phase error above 0.25 UI, no retrain, and a frequency register within 0.04 steps of the offset |
| `cal_fail_270ppm` | 270 ppm ends in `cal_fail` after four retrains without lock, never in narrow gain (`narrow` is watched every update of the case) and no earlier than update 62,470, stays there with STATUS showing it, and the restart command leaves it |
| `dead_input` | locked at -100 ppm with sampler offsets of -4, +4, -4 and +4 mV (D0, D1, E0, E1), the input goes dead: loss of signal within 200 updates, lock drops, the frequency register does not move while dead, and when the data returns the register is cleared and the loop locks again at -100 ppm |
| `retrain_after_loss_of_lock` | locked at +100 ppm, the input steps to 0 ppm: lock drops, at least one retrain, lock again with the retrain count back at 0 and the frequency register near 0 |
| `hold_mode` | locked at +100 ppm, hold freezes code and frequency for 3,000 updates, and auto mode locks again |
| `prbs7_errors`, `prbs31_errors` | locked at 0 ppm, 427 data bits flipped in the lines over 1,500 updates: the count equals the bits flipped, the plant itself made no error, and in PRBS31 loopback 5 injected errors count 5 |
| `recovered_data` | locked at +100 ppm on PRBS31, outputs read once a `wclk` cycle for 200 updates: at each rising edge of `rx_clock` the next 128 data bits and 128 edge samples that the plant put on the lines appear at `rx_data` and `rx_edges` in time order, from a word boundary; `rx_clock` has a period of 12.86 ns, high and low one `wclk` cycle each, and the outputs change only at its falling edge |
| `phase_code_moves` | `phase_code` alone: every code against the code table, and moves of 1, 2 and 3 codes each way from every code move exactly that many cell lines and toggle a sign once per quadrant crossing |

The earliest `cal_fail` at 270 ppm follows from the time-outs. With the frequency register on its limit, wide acquisition can end only by its time-out, so we get 1,024 updates of bias settle, one of density check (the stream check has run all through the bias settle) and five attempts of 12,288 updates in wide gain plus one in retrain, 62,470 updates in all. A gear shift taken at the limit fails the case twice over, because narrow gain is entered and every attempt then ends at the narrow time-out, 1,024 updates sooner than at the wide one.

A case that fails stays in the list and is counted. The bench prints `cases`, `failures` with the failed cases by name, and `reset_unknown_outputs`, and exits non-zero when the build or a simulation cannot run. Its build and logs go to `$SIGNOFF_DIR/logic` (or `build/logic` by hand). `make logic` runs it through the sign-off command.

## Results

These figures come from the RTL of this tree under Icarus on the model's plant with the hand-made parameter file (`tests/cases/model_params_tt.json`), in bench `logic` of the clean-clone CI run of 8e8908f (`signoff run signoff/baltrack.toml`), read from the files that each case writes in the bench's run folder. The plant ran with its default 0.3 ps rms random jitter and no sinusoidal jitter or ripple. Phase errors are the plant's, without the random jitter. A tracking case simulates 50,000 updates (6.4 million bits) after the gear shift, which says nothing about a low error rate. All 14 cases passed, with no output unknown after reset, in that run (217 s of wall time beside other benches) and in a run of the same tree on its own (73 s).

| case | figures |
|---|---|
| acquisition at +100 ppm | gear shift 4,098 updates after reset, lock 1,024 updates later, worst phase error 0.028 UI, frequency register -0.8191 steps for -0.8192 expected |
| acquisition at 0 ppm | gear shift at 4,098, lock 1,024 later, worst phase error 0.010 UI, frequency register 0.0000 steps |
| acquisition at -100 ppm | gear shift at 4,098, lock 1,024 later, worst phase error 0.042 UI, frequency register +0.8193 steps |
| 270 ppm | `cal_fail` 62,471 updates after reset, after four retrains, never locked |
| dead input | loss of signal 19 updates after the input died, frequency register the same then as before the input died and unmoved over 5,000 dead updates, retrain 68 updates after the data returned with the register cleared (one wide-gain vote, 2,048 LSB, one update later), lock again after 5,188 updates at +0.814 steps |
| loss of lock | lock lost 2,072 updates after the step to 0 ppm, one retrain, lock again after 4,097 |
| hold | code and frequency unmoved for 3,000 updates, lock again 4,099 updates after auto mode |
| PRBS7 and PRBS31 | 427 of 427 flipped bits counted over 1,515 updates each, no error of the plant's own, 5 of 5 in loopback |
| recovered data | 199 of 199 updates after lock at +100 ppm (25,472 data bits and 25,472 edge samples) at `rx_data` and `rx_edges` in time order from a word boundary, `rx_clock` with a period of 12,860 ps, high and low 6,430 ps each, no output change away from its falling edge |

Training at 0 ppm (`train.py` on the same file, 40 s on a machine running other benches) locked after 5,122 updates and then sat on codes 23 and 24 for 500 of the 1,000 updates each, against a centre of 23.50 that `model/loop.py` works out from the plant. It prints code 24: of two codes equally common, `training.py` takes the one it met first over those 1,000 updates.

## Training for the lane

`python3 rtl/bench/train.py PARAMS_JSON --out DIR` trains the RTL on the plant of one corner at 0 ppm, from reset in auto mode, until lock, and then for 1,000 more updates. It prints `code` (the most common code over those 1,000 updates) and `lock_updates`, writes `DIR/training_trace.csv` (code, frequency register, step and lock, once an update), and exits non-zero if the loop does not lock within 30,000 updates.
