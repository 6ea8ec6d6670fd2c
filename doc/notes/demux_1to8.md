# demux_1to8 and word_divider

Each of the sixteen CMOS lines from the converters goes into one `demux_1to8`, an eight-stage shift register clocked by the word clock followed by an eight-bit word register. One `word_divider` counts the word clock down by eight and tells all sixteen blocks when to load, so every word starts on the same bit. Both blocks are static sg13_lv CMOS on vdd.

## Operation

The shift register is made of C2MOS master-slave flip-flops with weak keepers, and it takes the line on the rising edge of clk. We chose clocked inverters over transmission gates because the line changes near the falling edge of clk, which is exactly when a transmission-gate flip-flop is transparent end to end for the length of the ck/ckb overlap. A clocked-inverter pair cannot race through in either overlap.

The word register is eight pass-gate latches that read the masters of the shift register. They are open only during the low phase of clk that follows the load cycle, when the masters are open and driven, and they close with the masters on the next rising edge. Each master has then settled for half a period and holds for half a period more, so the word is taken in the middle of a stable window: no hold race against the shift register, and no half-period path through its clock-to-output delay. The enable comes from `ld` through a latch that is open while clk is low and a second one that is open while clk is high, so `ldl2` changes only while clk is high. `en` is then ckb passed by a pass gate, a clean copy of the low phase and never a clock derived from the divider.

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

`bench/demux.sp` runs sixteen blocks and the divider on the word clock driver with PRBS7 lines (line k starts at bit 8k). Line edges come 150 ps after the clock fall into odd bits and 150 ps before it into even bits, so every odd bit is squeezed on both sides to the limit the lane allows. `bench/demux_check.py` reads the waveform file, finds the word rotation once, compares every complete word and prints the word timing against wclk. The deck holds 28 bits, which gives two or three complete words depending on the divider's start state, and runs in about 5 minutes of one core.

`bench/blocks/demux_1to8_window.sp` bisects setup and hold of the line input at the pins for both polarities and moves the line edge across the 300 ps around the falling edges. `bench/blocks/demux_1to8_tran.sp` runs one block with the divider for four words and prints the supply currents, the pin capacitances and the timing slack of ld at the enable latch. `bench/blocks/demux_1to8_stress.py` reads that bench's node dump and prints the largest sg13_lv terminal voltages.

## Design failures

**A bench that took an hour.** The first cut used 20-transistor flip-flops with clocked keepers for both registers and a mux in front of every word bit, about 380 devices a block. The sixteen-block deck ran at about two minutes of CPU per nanosecond, because every PSP evaluation costs about 15 us. Weak keepers, pass-gate word latches and a shared enable brought a block to 197 devices, and putting every line edge of a bit at the same instant cut the time steps by a quarter. With looser tolerances (reltol 2e-3, trtol 10) and 28 bits the deck now takes under 5 minutes. Tolerance effects on the word timing were checked against default tolerances at 3 ps or less.

**Keepers that fought the write.** The first weak keepers (0.15u/0.5u) carried 60 % of the current of the clocked stack, so a flip-flop took 200 ps to switch and the ld path missed its edge. The keepers are now 0.15u/1u (nmos) and 0.15u/0.5u (pmos).

**ld launched on the falling edge.** The first divider passed the decoded state through a latch on the falling edge. At tt ld reached the blocks only 27 ps before the rising edge it had to meet, and at ss_hot it missed it and words were loaded one period late or twice (45 errors in 256 bits). The decode is now registered on the rising edge, so ld has a whole period.

**Slow pull-up at ss_hot.** With ld registered, ss_hot still loaded twice, because the flip-flop's pmos stack waited for ckb, which trailed ck by 105 ps in the divider, and ld then stayed high into the next low phase. The divider's ckb driver was made as strong as the one in demux_1to8 and ld is driven through a three-stage taper from the storage node. The slack of ld at the enable latch is now at least 135 ps at ss_hot.

**Stacked gates past the rating.** The enable NAND and the counter's NAND gates let their stacked middle node float when the lower input fell with the upper device off. Coupling took it to -0.26 V, and 1.46 V then stood across the upper device at tt. The enable is now selected by a pass gate with a pull-up, and the counter logic is pass gates only. The C2MOS stacks have the same floating node, but their output always holds the inverse of the old input, so the upper device never sees more than the rail.

**Binary counter too slow at ss_cold.** A binary counter with pass-gate XORs needed two pass-gate levels plus the state decode in one period, and at ss_hot and ss_cold the flip-flop behind the decode missed its write. The self-correcting Johnson counter has one mux level in one stage only.

**Output of `.option interp`.** With `.option interp` the vectors that `wrdata` wrote were garbled (-54 V on a 1.2 V node). The deck writes the simulator's own time points instead, and the check interpolates.

**Word register on the high phase.** The second cut read the slaves of the shift register while clk was high and closed on the falling edge. That leaves half a period for the clock insertion, the clock-to-output delay of the shift register and the word latch, and at ss_hot two bits in 256 were taken before they had settled. Reading the masters in the following low phase, as described above, gives the word register half a period of margin on both sides at every corner.

**Overshoot on weakly held nodes (not fixed).** Storage nodes and the small keeper inverters overshoot the local rail by up to about 70 mV when the clock pair or the data input switches, and the die rail of the block bench rings by about 20 mV through the package path. At ff_cold and ff_hot the largest sg13_lv voltage is therefore about 1.35 V, over the 1.32 V rating. Equal clock device widths in each C2MOS stage and stiffer keeper inverters brought it down from 1.40 V. The next step would be clocked keepers or more capacitance on the storage nodes.

## Measured figures

All figures come from the schematic. `demux` is `bench/demux.sp` with `bench/demux_check.py`, `window` is `bench/blocks/demux_1to8_window.sp`, `tran` is `bench/blocks/demux_1to8_tran.sp` and `stress` is `bench/blocks/demux_1to8_stress.py` on the tran node dump.

FIGURES
