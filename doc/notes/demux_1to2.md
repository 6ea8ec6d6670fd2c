# demux_1to2 and demux_1to4

## Design

The demux_1to2 is built from five CML latches of npn13G2. Each latch has a data pair, a cross-coupled hold pair and a clock pair over a 0.6 mA tail (six tail units), with 500 ohm rppd loads that give 300 mV per side. The data pairs take upper-level inputs and the clock pairs take the lower-level clock directly, so the block has no followers.

The qb path is a master-slave flip-flop: the master is transparent while ck is low, and the slave passes the bit under the rising edge. The qa path first captures the bit under the falling edge in a latch that is transparent while ck is high, then retimes it through a second master-slave flip-flop. Both outputs therefore change one latch delay after ck rises, and qa holds the earlier bit of each pair.

| port | direction | level |
|---|---|---|
| d_p, d_n | in | upper CML at twice the clock rate |
| ck_p, ck_n | in | lower CML clock |
| qa_p, qa_n | out | upper CML, the earlier bit of the pair |
| qb_p, qb_n | out | upper CML, the later bit of the pair |
| vcc, gnd, vbn | supply, bias | |

The demux_1to4 holds three demux_1to2. The first stage runs on ck2 and splits the stream into an early line (its qa) and a late line (its qb). The early line feeds a second stage that drives q0 and q2, and the late line feeds one that drives q1 and q3, both on ck4. Wire estimates of 10 fF per side sit on the two lines between the stages and 8 fF per side on ck4 between the two second stages.

## Clock phase of ck4

The second stage captures the first-stage outputs about 19 ps after the ck2 rising edge at tt (the first stage's clock-to-output delay plus a few picoseconds of aperture). If the ck4 rising edge crosses that instant, the outputs take a group of four bits that lies two bits earlier or later, so every word bit lands in the wrong place. The window therefore runs from one capture instant to the next, one ck2 period (401.9 ps) long. Its centre lies half a ck2 period after the capture instant, about 220 ps after the ck2 rising edge at the pins (215 ps at ff_cold, 228 ps at ss_hot), so a ck4 edge at 220 ps keeps at least 190 ps of margin either way at every corner. For example, a divider that makes ck4 from the ck2 falling edge (201 ps after the rise) with 20 ps of clock-to-output delay lands on the centre. A ck4 edge one ck2 period later (about 622 ps) works as well, with q0 to q3 two bits later.

With ck4 at the centre, q3 holds the bit under the ck2 rising edge that precedes the ck4 rising edge, and q0 holds the bit three before it.

When one ck4 serves demux_1to4 cells whose ck2 come from the two outputs of the first divider (201 ps apart), their capture instants are 201 ps apart as well. The best common ck4 then sits midway, about 120 ps (or 320 ps) after the earlier ck2 rising edge, and each cell keeps about 100 ps either way. This follows from the measured window and was not simulated.

## Problems met

- Race at the falling edge. With a 2.488 GHz sine clock of 200 mV per side, the slave of each output flip-flop is still partly transparent when the master opens at the falling edge, so the differential output dips at mid-bit. At 0.8 mA per latch (the first cut) the smallest mid-bit level was 219 mV against a 320 mV swing at tt. Dropping the latches to 0.6 mA slowed the master and saved a quarter of the current, and the smallest mid-bit level rose to 231 mV. The dip sits where the second stage samples, so the decks report the mid-bit level along with the swing.
- Capture window that never failed. The first ck4 sweep scored each run against whichever group of four bits fitted best, and no phase ever showed an error. A ck4 edge that crosses the capture instant does not corrupt bits, it takes the neighbouring group. The check now places every clean run at the phase where it would give the nominal group, and the window edge is where that placement jumps by a ck2 period.
- Largest VCE after a stopped clock. In a latch whose clock side is off, the track node between the data pair and the clock pair floats up to the high data level less a weak base-emitter drop. The largest VCE (1.54 V at ss_cold with 400 mV per side inputs) falls on the first clock edge after the clock has stood still, not in steady running. It stays under 1.6 V, but a clock swing larger than 400 mV per side after a long pause would come close.
- Off devices below 0.4 V. In hold, the data pair carries no current and the transistor whose base is high while its collector holds the low output sees VCE of 0.13 to 0.4 V (its base-collector junction forward by the output swing). This is outside the model's stated VCE range but at negligible current.
- ngspice. A control variable followed by a file suffix (`$delay.txt`) is read as a variable named `delay.txt`, so the decks write `{$delay}` and keep the sweep values in whole picoseconds. A scalar cannot be indexed in an `if`. The stress and capacitance decks print rppd `vmax` warnings from the resistor model. In the stress deck they come only from the operating-point search with gmin stepping, not from the transient.

## Figures

All figures come from the schematic (no layout), with the decks in `bench/blocks/` and the scripts beside them. Loads follow the lane: each first-stage output drives a second-stage demux_1to2 behind 50 um of wire, and each demux_1to4 output drives 10 fF (a cml_to_cmos input) behind 50 um of wire. Data come from a 375 ohm source per side with 200 mV per side, and clocks from 50 ohm per side with 200 mV per side at one base-emitter drop below the upper level (1.47 V at tt). The demux_1to2 deck uses a sine clock, the demux_1to4 decks use 40 ps edges.

demux_1to2 at 4.977 Gb/s with a 2.488 GHz clock (`demux_1to2_tb.sp`, input capacitance from `demux_1to2_cin_tb.sp` at 2.5 GHz, including the cell's own wire of 4 fF on d and 12 fF on ck):

| corner | supply (mA) | bit errors | ck to q (ps) | swing per side (mV) | smallest mid-bit level (mV) | d input (fF) | ck input (fF) |
|---|---|---|---|---|---|---|---|
| tt | 3.15 | 0 of 62 | 16.9 | 310 | 231 | 16.5 | 38.0 |
| ss_hot | 3.09 | 0 of 62 | 21.3 | 324 | 245 | 17.6 | 42.6 |
| ff_cold | 3.26 | 0 of 62 | 13.4 | 297 | 218 | 15.4 | 34.1 |
| ss_cold | 2.91 | 0 of 62 | 19.6 | 312 | 243 | 18.5 | 40.7 |
| ff_hot | 3.33 | 0 of 62 | 13.4 | 297 | 206 | 14.3 | 34.8 |

demux_1to4 at 4.977 Gb/s with ck4 at 222.7 ps after ck2 at the pins, and the ck4 window from the phase sweep (`demux_1to4_tb.sp`). The failing phase is the run nearest the capture instant, and the margins are measured from the nominal phase to the last clean run on each side, to within 4 ps.

| corner | supply (mA) | bit errors, order | ck4 to q (ps) | failing phase (ps) | centre (ps) | margin early / late (ps) |
|---|---|---|---|---|---|---|
| tt | 9.51 | 0 of 48, right | 15.1 | 18.6 | 220 | 200 / 194 |
| ss_hot | 9.31 | 0 of 48, right | 18.9 | 27.0 | 228 | 192 / 202 |
| ff_cold | 9.84 | 0 of 48, right | 11.9 | 14.2 | 215 | 204 / 190 |
| ss_cold | 8.81 | 0 of 48, right | 16.9 | 22.7 | 224 | 196 / 198 |
| ff_hot | 10.02 | 0 of 48, right | 13.4 | 18.7 | 220 | 200 / 194 |

Headroom and ratings (`demux_1to4_stress_tb.sp` with `demux_stress.py`), over two transients with 200 mV and 400 mV per side on data and clocks. Both runs carry the bits without error at every corner.

| corner | smallest tail voltage (V) | largest VCE (V) | largest sg13_lv voltage (V) |
|---|---|---|---|
| tt | 0.620 | 1.468 | 0.837 |
| ss_hot | 0.636 | 1.369 | 0.840 |
| ff_cold | 0.664 | 1.509 | 0.887 |
| ss_cold | 0.372 | 1.539 | 0.588 |
| ff_hot | 0.942 | 1.336 | 1.155 |

With 200 mV per side alone, the largest VCE is 1.29 V (ss_cold).

## Running the benches

Every deck runs from a scratch folder that holds the corner header as `header.spice` and the kit `.spiceinit`, and the scripts read the files the decks write there. With `B` set to `bench/blocks` of the work tree:

```
cp /tmp/headers/spiceinit .spiceinit
cp /tmp/headers/tt.spice header.spice
export PDK=ihp-sg13g2 PDK_ROOT=/opt/pdk
ngspice -b $B/demux_1to2_tb.sp > demux_1to2.log
python3 $B/demux_check.py 1to2 demux_1to2_wave.txt
ngspice -b $B/demux_1to2_cin_tb.sp
ngspice -b $B/demux_1to4_tb.sp > demux_1to4.log
python3 $B/demux_check.py 1to4 demux_1to4_wave_220.txt
python3 $B/demux_check.py 1to4-sweep demux_1to4_wave_220.txt demux_1to4_wave_*.txt
ngspice -b $B/demux_1to4_stress_tb.sp > demux_stress.log
python3 $B/demux_stress.py $B/demux_1to4_stress_tb.sp xdut demux_stress_1.raw demux_stress_2.raw
python3 $B/demux_check.py 1to4 demux_stress_wave_1.txt
python3 $B/demux_check.py 1to4 demux_stress_wave_2.txt
```

The supply current is the `icc_a` line of each log (the first one in the demux_1to4 log). The demux_1to4 deck makes twelve runs and takes about five minutes a corner. Each script exits non-zero on a bit error, a wrong order or an unresolved window edge.
