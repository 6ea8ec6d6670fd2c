# Bit map

Every 803.8 ps the sixteen CMOS lines carry one frame: eight data bits, which are eight consecutive bits of the stream, and eight edge samples, each taken halfway between two consecutive data bits. The table gives, for each line, the position of its bit within the frame (0 is the earliest). For an edge line, the position is that of the data bit its crossing follows, so `edge0` at position 1 holds the sample between the data bits at positions 1 and 2. Position 7's crossing leads into position 0 of the next frame.

The lane comparison (`bench/lane.py`) and later the RTL read their order from this table and from nowhere else.

| line | position | sampler | demux_1to4 output |
|---|---|---|---|
| data4 | 0 | D1 | q0 |
| data0 | 1 | D0 | q0 |
| data5 | 2 | D1 | q1 |
| data1 | 3 | D0 | q1 |
| data6 | 4 | D1 | q2 |
| data2 | 5 | D0 | q2 |
| data7 | 6 | D1 | q3 |
| data3 | 7 | D0 | q3 |
| edge4 | 0 | E1 | q0 |
| edge0 | 1 | E0 | q0 |
| edge5 | 2 | E1 | q1 |
| edge1 | 3 | E0 | q1 |
| edge6 | 4 | E1 | q2 |
| edge2 | 5 | E0 | q2 |
| edge7 | 6 | E1 | q3 |
| edge3 | 7 | E0 | q3 |

D1 samples on the falling edge of `clk_d` and D0 on the rising edge, so with the dividers as wired in `spice/lane.sp` the frame starts with D1's bit. E1 samples half a UI after D1, between D1's bit and the following D0 bit, and E0 half a UI after D0.

The table was read off the lane at tt (bench `lane`, schematic, code 110), where every data line matched the PRBS7 sent at exactly one offset and every edge line matched at the offset this table gives. It held again at tt and code 44 after the bench's clocks were moved so that ck_i rises through zero at t = 0 (0 errors in 224 data bits and 108 edge bits). The dividers have no reset, so a divider that starts in its other state shifts every line by the same two or four bits. That moves the frame boundary, which the comparison's latency absorbs, and leaves this order unchanged.
