# demux_1to8 and word_divider

Each of the sixteen CMOS lines from the converters goes into one `demux_1to8`, an eight-stage shift register clocked by the word clock followed by an eight-bit word register. One `word_divider` counts the word clock down by eight and tells all sixteen blocks when to load, so every word starts on the same bit. Both blocks are static sg13_lv CMOS on vdd.

## Operation

The shift register is made of C2MOS master-slave flip-flops, and it takes the line on the rising edge of clk. We chose clocked inverters over transmission gates because the line changes near the falling edge of clk, which is exactly when a transmission-gate flip-flop is transparent end to end for the length of the ck/ckb overlap. A clocked-inverter pair cannot race through in either overlap. Each latch is held, while it is closed, by a small feedback inverter through a pass gate that is off while the latch is open. So the write never fights a keeper, and no node that holds a bit is ever left to a keeper's gate alone.

The clock pin drives a three-stage splitter. One path starts with an inverter (a), the other with an always-on pass gate (b), and both continue through one inverter (a2, b2) and a driver (ck, ckb). Weak cross-coupled pairs on a2/b2 and on ck/ckb pull each pair of edges together. ck and ckb then cross within 2 ps of each other at ff_cold and 5 ps at ss_cold (one block, testbench clock), which matters because a C2MOS stage whose clock pair switches one after the other is half open for that time, and its storage node is pushed past the rail.

The word register is eight pass-gate latches that read the static inverter behind each master of the shift register. They are open in the low phase of clk that follows the load cycle and close on the rising edge that closes the masters. The masters' inverters settle early in that phase and hold to one master delay after the next falling edge, so there is no hold race against the shift register and no half-period path through its clock-to-output delay. Because the masters hold the inverse of their input, the line is inverted once at the pin (`demux_input`), so the shift register carries inverted bits and the word comes out true. `ld` is passed by a latch that is open while ck is low and a second one that is open while clk is high. The second latch runs on a and b, so `ldl2` settles while a and b hold still. A NAND of a and `ldl2` and a NOR of b and `ldl2b` sit beside a2 and b2, and the enable drivers en and enb beside ck and ckb, so the word latches open and close with the masters (en falls 14 ps after ckb at ff_cold and 21 ps after at ss_cold).

The word_divider is a four-stage Johnson counter (0000, 0001, 0011, 0111, 1111, 1110, 1100, 1000). Stage 2 takes q1 and (q0 or q2) rather than q1 alone, which leaves this cycle as it is and pulls each of the eight unused states into it within four clocks, so no reset is needed. State 1100 is decoded and registered, so `ld` leaves the divider on a clock edge, is high for one period, and has the whole period to reach the sixteen enable latches. The word strobe `wclk` is q3 inverted and buffered. It rises on the edge that loads the words and falls four periods later, when the logic captures them.

| pin | block | direction | meaning |
|---|---|---|---|
| d | demux_1to8 | in | CMOS line, 1.244 Gb/s |
| clk | both | in | CMOS word clock, 1.244 GHz, captures on the rising edge |
| ld | both | out of word_divider, into every demux_1to8 | load enable, high for one period before the load edge |
| q0 ... q7 | demux_1to8 | out | the word, q0 the earliest bit |
| wclk | word_divider | out | 155.52 MHz strobe, rises with the word change, fall is the capture edge |
| vdd, gnd | both | supply | 1.2 V rail |

Port orders are `demux_1to8 d clk ld q0 q1 q2 q3 q4 q5 q6 q7 vdd gnd` and `word_divider clk ld wclk vdd gnd`. The start state of the divider is arbitrary, so the first word boundary falls anywhere in the stream, and after that every word is aligned across the sixteen lines.

Example: say wclk rises after clk edge n (the edge that ends the divider's state 1000). The word latches are open in the low phase after edge n and close on edge n+1, so q0 to q7 carry the bits taken on edges n-6 to n+1, q7 the latest. The outputs change within the first clock period after the wclk rise (figures below) and then hold for eight periods, so they are steady for more than two periods either side of the wclk fall.

## Benches

`bench/demux.sp` runs sixteen blocks and the divider on the word clock driver with PRBS7 lines (line k starts at bit 8k). Line edges sit 150 ps after the clock fall into odd bits and 150 ps before it into even bits, so every odd bit is squeezed on both sides to the limit the lane allows. The driver's delay depends on the corner (202 ps at tt and 273 ps at ss_cold into this load), so the deck first runs 3.6 ns to measure the falling-edge delay from the source to the demux_1to8 pins, moves the clock source by it with `alterparam`, and then runs to 17.5 ns (21 bits). The divider's start state sets where the first word boundary falls, and at every corner the wclk fall that reads the second complete word comes by 17.1 ns, so the check compares two words (256 bits). It fails when it finds fewer than two. The IP's own rail (`vdd_ip`) feeds the sixteen blocks and the divider through an ammeter. The die rail carries the lane's damper (about 4 ohm of rppd in series with 800 pF of sg13_lv MOS capacitance) beside its MIM decoupling.

`bench/demux_check.py` reads `demux.raw` and the simulated netlist from the run folder (its argument or `$SIGNOFF_DIR`). It finds the word rotation once, compares every complete word, and prints the figures below. The deck saves only the nets that the check reads. Its `.save` block is written by `python3 bench/demux_check.py --update-deck`, and a test fails when the block no longer matches the cells.

| figure | meaning |
|---|---|
| bit_errors, bits_compared | over the complete words |
| word_out_early_ps, word_out_late_ps | first and last output change of a compared word, against the wclk rise |
| line_early_ps, line_late_ps | line edges at the pins against the nearest clk fall |
| lv_max_v | largest sg13_lv \|VGS\|, \|VGD\| or \|VDS\| over the devices of demux_1to8, word_divider and word_clock_driver, from the moment both rails reach 90 % |
| power_mw | mean power into `vdd_ip` over two words, sixteen demux_1to8 and the word_divider with PRBS lines |

To run the deck by hand, use `signoff sim signoff/baltrack.toml demux --corner CORNER`, which leaves the run folder under `build/signoff/`.

`bench/blocks/demux_1to8_window.sp` bisects setup and hold of the line input at the pins for both polarities and moves the line edge across the 300 ps around the falling edges. `bench/blocks/demux_1to8_tran.sp` runs one block with the divider for four words and prints the supply currents, the pin capacitances, the timing slack of ld at the enable latch and the clock skews, and `bench/blocks/demux_1to8_stress.py` reads its raw file and prints the largest sg13_lv voltage over both blocks.

`bench/blocks/word_divider_stress.sp` runs the divider and one demux_1to8 (line 0 of the demux bench) on the word clock driver, with the rails, the clock source and the delay measurement of the demux bench. The other fifteen blocks are stood in for by their clock splitters and ld inputs, with 30 fF a block on ck and ckb, so the clock spine, the ld line and the die rail carry about the bench's load. It costs about 2 minutes against 18 for the demux bench. Its step is held to 5 ps, for the reason given under design failures below. `bench/blocks/word_divider_stress.py` reads its raw file and prints, for each of the three cells, the largest voltage and the devices that carry the most, with the two nets and the instant.

## Design failures

**A bench that took an hour.** The first cut used 20-transistor flip-flops with clocked keepers for both registers and a mux in front of every word bit, about 380 devices a block. The sixteen-block deck ran at about two minutes of CPU per nanosecond, because every PSP evaluation costs about 15 us. Weak keepers, pass-gate word latches and a shared enable brought a block to 207 devices, and putting every line edge of a bit at the same instant cut the time steps by a quarter. With looser tolerances (reltol 2e-3, trtol 10) and 28 bits the deck now takes under 5 minutes. On a one-block deck of an earlier cut the looser tolerances moved the output crossings by 3 ps or less.

**Slow factorisation at ss_cold.** At ss_cold the deck took 16 minutes against 5 at the other corners, although the device evaluation time was the same. The operating point needs gmin stepping at every corner, and at ss_cold the pivot order left behind by the first, failed Newton attempt gave the sparse LU 100,000 fill-ins instead of 8,000, so every factorisation took twenty times longer. With `.option noopiter` the solver skips that attempt and ends with a good order (about 8,000 fill-ins at every corner).

**Keepers that fought the write.** The first weak keepers (0.15u/0.5u) carried 60 % of the current of the clocked stack, so a flip-flop took 200 ps to switch and the ld path missed its edge. The keepers were then made 0.15u/1u (nmos) and 0.15u/0.5u (pmos), and later replaced by clocked feedback (below).

**ld launched on the falling edge.** The first divider passed the decoded state through a latch on the falling edge. At tt ld reached the blocks only 27 ps before the rising edge it had to meet, and at ss_hot it missed it and words were loaded one period late or twice (45 errors in 256 bits). The decode is now registered on the rising edge, so ld has a whole period.

**Slow pull-up at ss_hot.** With ld registered, ss_hot still loaded twice, because the flip-flop's pmos stack waited for ckb, which trailed ck by 105 ps in the divider, and ld then stayed high into the next low phase. The divider's ckb driver was made as strong as the one in demux_1to8 and ld is driven through a three-stage taper from the storage node. The slack of ld at the enable latch is now at least 135 ps at ss_hot.

**Stacked gates past the rating.** The enable NAND and the counter's NAND gates let their stacked middle node float when the lower input fell with the upper device off. Coupling took it to -0.26 V, and 1.46 V then stood across the upper device at tt. The enable is now selected by a pass gate with a pull-up, and the counter logic is pass gates only. The C2MOS stacks have the same floating node, but their output always holds the inverse of the old input, so the upper device never sees more than the rail.

**Binary counter too slow at ss_cold.** A binary counter with pass-gate XORs needed two pass-gate levels plus the state decode in one period, and at ss_hot and ss_cold the flip-flop behind the decode missed its write. The self-correcting Johnson counter has one mux level in one stage only.

**Output of `.option interp`.** With `.option interp` the vectors that `wrdata` wrote were garbled (-54 V on a 1.2 V node). The deck writes the simulator's own time points instead, and the check interpolates.

**Word register on the high phase.** The second cut read the slaves of the shift register while clk was high and closed on the falling edge. That leaves half a period for the clock insertion, the clock-to-output delay of the shift register and the word latch, and at ss_hot two bits in 256 were taken before they had settled. Reading the masters in the following low phase, as described above, gives the word register half a period of margin on both sides at every corner.

**Word latches on the master nodes.** The third cut read the master storage nodes directly, through pass gates whose enable was ckb passed by another pass gate. At 1.14 V that enable reached mid-rail about 190 ps after the internal clock fell, so a word latch conducted for only about 70 ps, and the master's weak keeper then pulled the shared node back. Charge sharing between a latch and a master that was no longer driven left the master at 0.7 V. 59 of 256 bits were wrong at ss_cold and 53 at ss_hot, while the shift register itself took every bit. The latches now read the masters' static inverters, which are always driven, and en and enb are full-rail clocks made beside ck and ckb, so the latches close with the masters.

**Overshoot on weakly held nodes.** Storage nodes and the small keeper inverters overshot the local rail by up to about 70 mV when the clock pair or the data input switched, and the die rail of the block testbench rings by about 20 mV through the package path. Equal clock device widths in each C2MOS stage and stiffer keeper inverters brought the largest sg13_lv voltage at ff_cold down from 1.40 V to about 1.35 V, still over the 1.32 V rating.

**Keepers that coupled the write onto their gate.** With the word register fixed, the largest sg13_lv voltage in the block testbench was 1.346 V at ff_cold (1.355 V in the sixteen-block bench). An always-on weak keeper is overdriven on every write, and the long channel of its on device couples the storage node's full swing onto its own gate, the keeper inverter's output, which rose 80 mV past the rail. Longer keepers made it worse (1.405 V), because their channel is larger. The keepers are now small feedback inverters behind pass gates that are off while the latch is open.

**Clocked-inverter keepers floated their middle node.** The first clocked keepers were clocked inverters with the clock devices next to the storage node. When the keeper's data device turned off while the clock device was already off, the node between them kept the rail and was then pushed up by the next edge, and 1.51 V stood across the clock device at ff_cold. The pass-gate keeper has no such node.

**ckb trailing ck.** With ckb made from ck, each C2MOS stage had about 50 ps in which one device of its clock pair had switched and the other had not, and with the pass-gate keeper half off the storage node floated 100 mV past the rail. A pass-gate splitter that drove ckb's whole driver tripled the clk pin load (43 fF at ff_cold). The three-stage splitter with a small pass gate at the pin and cross-coupled pairs keeps the pin near 8 fF and the skew within 4 ps.

**Gating en at the wrong stage.** A NOR and a NAND gated directly at the third stage either floated their middle node past the rail (1.49 V) or coupled en's full swing back onto `ldl2` (1.38 V). Moved to the second stage with ldl2 on the outer devices, they raced at ss_cold, because ldl2 came from a latch on ck, which runs 285 ps behind the pin, and still moved when a switched, so the NAND's middle node floated to 1.33 V at 1.14 V. The second ld latch now runs on a and b, and the ties that hold each middle node while the gate is disabled are small and narrow.

**A word latch too slow for its window.** With en closing on the masters' edge, a word latch has only from the masters' opening edge to their closing edge to follow, and at ss_cold the masters of stages 1 to 7 settle 150 ps into that window. Equal 0.4u pass-gate devices against a 0.15u/0.5u keeper never wrote a 1 (123 of 256 bits wrong in the bench at ss_cold), and with 0.6u devices and a longer keeper the latch's node still rose too slowly into the 1.2u/0.6u output inverter and was pulled back when the window closed (56 of 256 wrong). The shift register held the right bits in both runs. The output inverter is now 0.6u/0.3u, the pass gate 0.8u and the masters' inverters 0.8u/0.4u.

**A sharp edge at the first master.** The 1u/0.5u line inverter switched dn so fast that the channel charge of the first master's 0.45u data device was trapped on the stack's middle node when dn fell with the master closed. The node went to -0.29 V at ss_cold, and 1.31 V stood across the clock device. The line inverter is now 0.5u/0.25u.

**Line edges placed for the typical driver.** The bench placed its line edges for 230 ps of word clock driver delay, while ss_cold gives 314 ps, so the edges were not 150 ps from the falling edge at every corner. The deck now measures the delay at its corner in a short first run and moves the clock by it.

**A check that wrote where it was started.** With `SIGNOFF_DIR` unset, `demux_check.py` read and wrote in the current folder. It now fails unless it is given a run folder.

**A bench step too long for the rating.** The demux bench's options (reltol 2e-3, trtol 10, 50 ps maximum step) let the trapezoidal rule take 40 to 50 ps steps through each clock edge, and the clock nodes then ring from one time point to the next (clk read 1.342, 1.196, 1.297 and 1.223 V on four successive points after a rising edge at ff_cold). The 1.425 V on the word_divider's ck/ckb cross pair at ff_cold is of that kind. We checked this on `word_divider_stress.sp` at ff_cold with the cells as they were then. With the bench's options the largest voltages of the word_divider, the demux_1to8 and the driver read 1.361, 1.349 and 1.352 V. With a 5 ps step they read 1.332, 1.339 and 1.312 V, and with reltol 1e-3 and a 2 ps step 1.335, 1.339 and 1.313 V. A 10 ps step reads within 8 mV of the fine run for 1.5 times the CPU time, and a 20 ps step reads 15 mV low. Gear integration at the bench's options reads up to 23 mV low, because it damps the real overshoot along with the ringing. The bench itself is left as it is, so its `lv_max_v` still carries this error.

**The clock edge kicked the word_divider's splitter.** The word clock rises in about 30 ps at the pins at ff_cold. Through the gate-drain capacitance of the 0.6u/0.3u first inverter it pushed node a 70 mV past the rail before the inverter switched, so a reached 1.332 V (5 ps step). In the word_divider a drives only the b2 inverter, so the first inverter is now 0.3u/0.15u, and a stays under 1.305 V. Each ck edge moved by 1 ps, and ck and ckb still cross within 4 ps of each other.

**en opened ahead of enb.** The NAND that makes enx pulled down through two 0.4u nmos, and the NOR that makes eny pulls up through two 0.4u pmos, which are about half as strong. At the opening edge en therefore rose about 50 ps before enb fell. For that time en alone kicked each word latch's node through the nmos of its pass gate, while the feedback pass gate was already off, and the node went 80 mV past the rail (1.339 V, 5 ps step, ff_cold). The NAND's nmos are now 0.2u. en opens 19 to 25 ps ahead of enb, the latch nodes stay under 1.316 V, and the closing edge is not worse (en falls 21 ps after ckb at ss_cold in the one-block testbench, against 41 ps before).

**The die rail rang through the package.** The bench's die rail has 1 nH of package against its MIM decoupling, and at ff_cold it rang between 1.240 and 1.276 V, mostly between 420 and 660 MHz. The largest sg13_lv voltage, 1.333 V on the clock device of the first master's pmos stack (`xs0.xmp2`), came while the rail stood at 1.267 V, 10 mV over its mean. With the lane's damper on the bench's rail the rail stays between 1.246 and 1.266 V, most of it the word clock's own ripple at 2.5 GHz, and the largest voltage falls to 1.326 V on the same device of another block, with the rail at 1.261 V. The rest is the stack's middle node ma, which rises 72 mV past the rail when the dn edge of a line meets the fall of ck, through the gate-drain capacitance of the data pmos. The row is still missed by 6 mV at ff_cold.

## Measured figures

All figures come from the schematic. `demux` is `bench/demux.sp` with `bench/demux_check.py`, run by `signoff sim signoff/baltrack.toml demux --corner CORNER` (run folders `build/signoff/baltrack.sim.demux/spec/demux/CORNER`, or the folder given with `--out`). `tran` is `bench/blocks/demux_1to8_tran.sp` with one block and the divider on a CMOS clock through 50 ohm, and `stress` is `bench/blocks/demux_1to8_stress.py` on its raw file. `divider stress` is `bench/blocks/word_divider_stress.sp` with `bench/blocks/word_divider_stress.py`. The demux bench simulates 21 bits on each of the sixteen lines and compares two words, so a count of zero errors says only that those 256 bits were right. Its columns come from the present design with the damper on the bench's rail and the run stopped at 17.5 ns. Every other figure is from the present design.

| figure | tt | ss_cold | ss_hot | ff_cold | bench |
|---|---|---|---|---|---|
| bit errors | 0 | 0 | 0 | 0 | demux |
| bits compared | 256 | 256 | 256 | 256 | demux |
| word clock driver falling delay, source to pins, ps | 202 | 273 | 271 | 151 | demux |
| line edges against the clk fall at the pins, earliest and latest, ps | -155, +155 | -161, +155 | -156, +153 | -154, +155 | demux |
| word outputs against the wclk rise, earliest and latest, ps | 313, 416 | 279, 416 | 272, 412 | 342, 416 | demux |
| largest sg13_lv voltage over the IP's devices, V | 1.276 | 1.251 | 1.208 | 1.326 | demux |
| power of sixteen demux_1to8 and the word_divider, mW | 5.29 | 4.65 | 4.75 | 5.92 | demux |
| CPU time of the bench on a shared, loaded machine, minutes | 12.9 | 11.2 | 12.7 | 12.1 | demux |
| clk pin, demux_1to8, fF | 8.2 | 8.0 | | 8.3 | tran |
| clk pin, word_divider, fF | 5.8 | 5.7 | | 5.8 | tran |
| d pin (demux_input and the first master), fF | 2.5 | 2.6 | | 2.5 | tran |
| ckb fall less ck rise at the closing edge, ps | -0.5 | -4.8 | | 1.3 | tran |
| en fall less ckb fall at the closing edge, ps | 23 | 21 | | 14 | tran |
| ld slack at the enable latch, rising and falling, ps | 347, 330 | 316, 278 | | 363, 356 | tran |
| largest sg13_lv voltage, one block and the divider, V | 1.281 | 1.262 | | 1.326 | stress |
| largest sg13_lv voltage, word_divider, V | 1.258 | | | 1.312 | divider stress |
| largest sg13_lv voltage, demux_1to8, V | 1.282 | | | 1.334 | divider stress |
| largest sg13_lv voltage, word_clock_driver, V | 1.247 | | | 1.312 | divider stress |

At ff_cold the demux bench reads 1.326 V on the clock device of the first master's pmos stack (`xs0.xmp2`) of one demux_1to8, while its middle node ma stands 72 mV over the rail (see the die rail under design failures). The same device reads 1.321 to 1.325 V in five more blocks, and the nmos of the last flop's slave feedback pass gate (`xs7.xsgn`) reaches 1.321 V. The die rail of the bench stays between 1.246 and 1.266 V. Before the damper, the run to 23.3 ns read 1.333 V at ff_cold, and its waveforms cut at 17.5 ns read 1.333 V as well. At ss_cold the present bench taken to 23.3 ns outside the sign-off read 1.251 V and 256 bits, whole and cut at 17.5 ns, so the shorter run loses no peak at either corner. tt and ss_hot were not run to 23.3 ns. The ss_cold and ff_cold runs of the demux bench and the divider stress runs were made with the word_clock_driver's gate clamps and the dummy load on its third_p in place. The ss_hot column of the tran testbench and the ss_cold and ss_hot columns of the divider stress testbench were not run.

With its 5 ps step, the divider stress testbench shows what is left at ff_cold. In the word_divider the largest voltage is the word clock's own overshoot at the clk pin (1.312 V, from the driver), and inside it 1.310 V on a flop's clocked feedback pair. In demux_1to8 it is 1.334 V on the clock device of the first master's pmos stack, whose middle node ma reaches 1.331 V when a falling line edge meets the clock fall. Next come 1.333 V on the NOR's middle node gym when ldl2b rises, and 1.323 V on its splitter's node a. All three are edges coupled into light nodes through a gate-drain capacitance, and none is fixed. Slowing ldl2b (a 0.6u/0.3u or 0.3u/0.15u inverter) brought gym to 1.324 or 1.310 V but moved ldl2 itself up to 1.318 V, so it was not kept. The one-block stress figure of 1.326 V at ff_cold is also gym. This row is open.
