# Beatank

Beatank is a tunable receive LNA for a sub-GHz radio microcontroller on SKY130.
It covers 200 to 512 MHz in one band. Each input pin drives the source of a
common-gate nfet_01v8 with a cascode above it, and each cascode drain is one end
of an off-chip centre-tapped tank inductor returned to the supply. An on-chip
8-bit binary array of cap_mim_m3_1 capacitors and nfet switches on each output
tunes the tank, with code 0 tuning highest. In test mode a switched
cross-coupled pair turns the same tank into an oscillator, and a limiter and a
divide-by-4 prescaler give a clock that a production tester counts through the
TEST pin. Two gain pins, g0 and g1, lower the gain in steps of 6 dB for a
receiver's AGC by steering part of the input current into the supply.

```
           vdd ──┬── tank L/2 ── out_p ──┬── tune_array (p half) ── tune_driver ── c0..c7
                 └── tank L/2 ── out_n ──┼── tune_array (n half)
                                         ├── osc_pair ── itail, osc_on, code 7:5
 rf_inp ──┬── lna_cg, common gate, ──────┤
 rf_inn ──┘   steering, cascodes         └── limiter ── prescaler ── osc_clk ──> beatank_seq
              vbcg, vbcas, vbst                            ref_clk, test, en, bias_ok ──┘
              s1 s2 s4 d1 d2 d4 ── gain_driver ── g0, g1, rx_on
 bias: beta multiplier with start-up ── vbcg, vbcas, vbst, itail, rx_on, osc_on, bias_ok
```

## Results

Each figure below comes from `signoff run signoff/beatank.toml` on the
circuit of commit 16e940c, which met 42 of 42 spec items. The clean-clone CI
run at commit 9dfb088 gave the same figures and caught the five planted
faults. The tuning array,
the input stage, the oscillator pair and the gain driver are simulated from
their extraction (Magic, capacitance only, parallel devices merged by
layout/merge_parallel.py), with the input stage's strap resistance in the
board fixture, and every other cell from its schematic. Model rows come
from the Python model fed by block simulations at the same corner. The full
table over the corners is left in build/signoff/beatank/spec/table.md by
such a run, and the datasheet (doc/datasheet.rst) gives the rest.

| Figure | Code 0 | Code 128 | Code 255 | Worst of four corners | Limit |
|---|---|---|---|---|---|
| Gain, pins to tank at centre (dB) | 32.0 | 26.5 | 24.1 | 21.2 (ss_hot, code 255) | at least 12 |
| Centre frequency (MHz) | 552.9 | 238.9 | 178.3 | 537.7 (ss_hot) / 190.0 (ff_cold) | at least 512 / at most 200 |
| Rejection 20 % above centre (dB) | 15.3 | 16.6 | 16.7 | 15.0 (ff_cold, code 0) | at least 10 |
| Worst S11, 200 to 512 MHz (dB) | -16.0 | -16.0 | -16.0 | -13.5 (ff_cold) | -10 or better |
| NF from .noise, source at 290 K (dB) | 4.09 | 3.84 | 3.94 | 5.33 (ss_hot, code 0) | 5.5 or less |
| Test-mode count against receive centre (%) | 0.69 | 0.25 | 0.13 | 1.12 (ss_cold, code 0) | within 5 |
| Input P1dB (dBm, stretch) | | -6.0 | | -7.1 (ss_hot) | -18 or more |
| Largest safe input (dBm) | -19.8 | -13.7 | -10.9 | -15.8 at code 128 (ff_cold) | -18 or more at code 128 |

The code columns are at tt (1.80 V, 27 C), at full gain.

| Figure | tt | Worst of four corners | Limit |
|---|---|---|---|
| Tank capacitance ratio, code 255 over code 0 | 9.61 | 8.96 (ff_cold) | at least 8 |
| Receive power (mW) | 11.5 | | 30 or less |
| Transient gain from power-up, code 128 (dB) | 26.5 | 23.6 (ss_hot) | at least 12 |
| Bias start-up (us) | 1.39 | 2.24 (ss_cold) | 10 or less |
| Ring-down after a kick (dB) | 49.5 | 47.2 (ss_cold, code 255) | at least 20 |
| Centre-frequency imbalance, 30 samples (%) | 0.017 | | 1 or less |
| Largest test-mode terminal pair, codes 0, 128, 255, an on switch apart (V) | 1.79 | 1.968 (ff_cold, code 255) | 1.98 or less |
| The same at code 0, ff_cold at 105 C (V) | | 1.966 | 1.98 or less |
| Test-mode loop gain, least of 256 codes (model) | 2.87 | 2.19 (ss_hot, code 191) | at least 2 |
| Centre frequency falls at every code step (model) | yes | yes | |
| Adjacent codes cross below peak (dB, model) | 0.44 | 0.56 (ss_hot) | 1 or less |
| Model centre against the transistors (%) | 0.027 | 0.027 (ff_cold) | 2 or less |
| Sequencer bench failures, reset unknowns | 0, 0 | | 0 |
| Routed sequencer: violations, setup and hold slack (ns) | 0, 1.12, 0.097 | | 0, at least 0 |

Loop gain is the pair's negative conductance, net of its own output
conductance, over the tank's loss conductance with the pair off, at that
resonance. The return ratio, which counts the pair's output conductance as
loss, reads lower.

Code steps, the project's own rows, from code_step in the same run. Receive
mode steps the code pins from 0 to 255 and back at full gain. Test mode
oscillates from 127 or 191, with the array at rest since power-up, and steps
by one, as the sequencer does.

| Figure | tt | Worst of four corners | Limit |
|---|---|---|---|
| Bottom plate fall, 10 to 90 %, of the largest bit turned on (ns) | 89.3 | 80.0 (ff_cold, 127 to 128) | at least 50 |
| Largest terminal-pair voltage over a step's run, an on switch apart (V) | 1.78 | 1.967 (ff_cold, 191 to 192) | 1.98 or less |
| Tank excursion after the receive on-edge, 0 to 255 (mV) | 1.3 | 1.7 (ff_cold) | 150 or less |
| Tank excursion beyond the steady swings after a test-mode step (mV) | 0.075 | 0.075 (tt, 191 to 192) | 150 or less |
| Centre within 0.25 % of its final value after a receive edge (us) | 5.7 | 7.5 (ss_hot, 255 to 0) | 10 or less |
| Switch gate within 1 % of the supply after an on-edge (us) | 0.96 | 1.37 (ss_cold) | the sequencer's 3.5 us settle |

Gain steps, the project's own rows, from gain_steps, p1db_step1, p1db_step2,
p1db_low, step_settle, selftest and the model in the same run:

| Figure | tt | Worst of four corners | Limit |
|---|---|---|---|
| Gap of each step from 6.02 dB a step, codes 0, 128, 255 (dB) | 0.19 | 0.29 (ss_cold, code 0) | 0.5 or less |
| Centre move from full gain at any step (%) | 0.040 | 0.15 (ss_hot, code 0) | 0.5 or less |
| Worst S11 at any step, 200 to 512 MHz (dB) | -15.9 | -13.4 (ff_cold) | -10 or better |
| Least rejection at any step (dB) | 15.3 | 15.0 (ff_cold, code 0) | at least 10 |
| Safe input at g = 1, codes 0, 128, 255 (dBm) | -13.6 | -14.1 (ff_cold, code 0) | -15 or more |
| Safe input at g = 2, codes 0, 128, 255 (dBm) | -7.0 | -7.8 (ff_cold, code 0) | -9 or more |
| Safe input at g = 3, codes 0, 128, 255 (dBm) | 1.8 | -4.6 (ff_cold) | -6 or more |
| P1dB at g = 1, 2 and 3, codes 0, 128, 255 (dBm, printed) | -6.3, -5.0, -5.0 | -7.2, -6.7, -6.6 | |
| Settling after a step edge, code 128 (us) | 0.125 | 0.13 (ss_cold) | 0.5 or less |
| Test-mode count at g = 3, codes 0 and 255 (%) | 0.65 | 1.09 (ss_cold, code 0) | within 5 |
| Largest test-mode terminal pair at g = 3, codes 0 and 255 (V) | 1.79 | 1.968 (ff_cold, code 255) | 1.98 or less |
| Model steps against the transistors, code 128 (dB) | 0.00001 | 0.0002 (ss_hot) | 0.3 or less |

The stretch NF row is missed at ss_hot (5.33 dB against 4.6 dB), and the
stretch row safe_input_edges at code 0 (-20.3 dBm at ff_cold). The P1dB row
of the gain steps gives, for g = 1, 2 and 3 in turn, the worst over the three
codes, at tt and over the corners.

The imbalance row sees MOS mismatch and the drawn blocks' own asymmetry, not
MIM unit mismatch. The kit models MIM process spread with one global
parameter and has no per-device MIM mismatch, so the two halves' units move
together in every sample. The merged netlists also give each group of
parallel fingers one mismatch draw, with the kit's mismatch scaled by the
group's mult.

The corner crossings, run outside CI on the drawn core, are recorded in
doc/crossings.rst.

## Blocks

| Cell | File | Content |
|---|---|---|
| lna_cg | cells/lna_cg.spice | Common-gate pair, 960 um by 0.35 um (384 fingers), a steering stage of eight units of 10 um by 0.7 um a side between each common-gate drain and its cascode (one always on, groups of 1, 2 and 4 with twins that dump into vdd), cascodes of 100 um with their gates at vdd, 5 pF MIM decoupling on vbcg, vbcas and vbst |
| bias | cells/bias.spice | Cascoded beta multiplier against res_high_po, start-up branch, en and test decode, vbcg (its reference's drain held under a copy of a steering unit), vbcas (vdd whenever the bias runs), vbst, itail and bias_ok |
| gain_driver | cells/gain_driver.spice | Static decode of g0 and g1 into the steering gates, powered from vbst, so each line swings between vss and vbst; with rx_on low every group steers to the cascode and no twin conducts |
| tune_array | cells/tune_array.spice | Both halves. Bit k is 2^k unit MIMs of 9.7 um square in series with 2^k unit switches of 22 um, each switch node held at vmid through 200 kohm (two and four holds in parallel for bits 6 and 7) |
| tune_driver | cells/tune_driver.spice | An input inverter a bit and an output stage whose pull-up and pull-down are current sources in proportion to the bit's switch width, from one resistor reference, so that every plate falls over about 100 ns; the vmid divider |
| osc_pair | cells/osc_pair.spice | Cross-coupled pair of 150 um coupled through 0.48 pF MIMs whose bottom plates sit on the tank, gate bias at vdd in test mode and vdd/2 in receive mode, five tail currents from code 7:5 by mirror ratio (0.85 mA for codes 0 to 31, 1.05 mA for codes 32 to 63, then 1.35, 1.55 and 2.05 mA), the code5 step decoded in the cell |
| limiter | cells/limiter.spice | MIM-coupled from both outputs, two resistor-loaded gain stages, two inverters, powered only in test mode |
| prescaler | cells/prescaler.spice | Two TSPC divide-by-2 stages |
| beatank | cells/beatank.spice | Top level, connects the cells |
| beatank_seq | rtl/beatank_seq.sv | Self-test sequencer in SystemVerilog: reset from bias_ok, TEST and EN, the start code from code_pin, a window per code, the range and decrease checks, PASS and the serial readback |
| osc_counter | rtl/osc_counter.sv | The sequencer's window counter in the osc_clk domain, cleared from the ref_clk domain |
| selftest_seq | rtl/selftest_seq.sv | The sequencer with one input and one output vector for ngspice's d_cosim, simulation only |

The board fixture (benches/board.spice) holds the balanced 50 ohm source, the
780 nH input chokes, the tank and the passive-mixer load on each output, whose
2 kohm loads return to 0.6 V. Each tank half is 15 nH, uncoupled from the
other, with Q = 30 at 320 MHz.

## Layout

The three blocks on the tank nodes and the gain driver are drawn: the
tuning array, the input stage, the oscillator pair and the gain driver. Each
is a short Magic script (layout/CELL.tcl)
that places the kit's generated devices and draws the straps, with the
output path and the painting helper in layout/common.tcl. `make layout`
writes build/gds/CELL.gds for each, and `make extracted` runs Magic's
capacitance-only extraction and joins the exactly parallel fingers and units
(layout/merge_parallel.py, every parasitic capacitor kept) into
build/extracted/CELL_merged.spice, which every bench of the whole circuit
simulates. Magic writes each finger as its own instance, 1,684 of them in the
array alone, which made a self-test run several times slower than on the
schematic. The bias cell, tune_driver, the limiter and the prescaler are
simulated from their schematics.

Each drawn block has a configuration of its own (signoff/CELL.toml) with DRC
in the kit's KLayout deck and in Magic's full rules, LVS against the cell's
schematic, the extraction, one row on the block alone and a planted layout
fault that LVS or its row must catch. The figures below are from `signoff
run` of the four configurations on the circuit of commit 16e940c. Each
caught its fault. The tuning array, the input stage and the oscillator pair
ended SIGNOFF PASS, and the gain driver SIGNOFF OPEN on its listed row
gate_settle.

| Block | Size (um) | Area (um2) | Wiring (fF) | Row alone | tt | Worst | Planted fault |
|---|---|---|---|---|---|---|---|
| tune_array | 565 by 280 | 158,047 | 11,116 | array_ratio, at least 8 | 11.14 | 10.47 (ff_cold) | layout_top_row_strap |
| lna_cg | 222 by 127 | 28,218 | 2,619 | cg_s11, at most -10 dB | -16.01 | -13.45 (ff_cold) | steering_gate_line |
| osc_pair | 74 by 73 | 5,410 | 325 | pair_loop, at least 2 | 3.04 | 2.34 (ss_hot) | layout_code7_unit_on_code6 |
| gain_driver | 50 by 19 | 966 | 107 | gate_settle, at most 0.1 us | 0.195 | 0.212 (ss_cold), listed | layout_s2_twin_gate |

The pictures are generated by `make layout-png` (layout/render.py, KLayout's
Python module under $PYTHON_EXE) from the built GDS.

### Tuning array

In the tuning array (layout/tune_array.tcl) the n half is the mirror image of
the p half about the centre line, so every strap has the same length in both
halves. Each half
is a 16 by 16 grid of 9.7 um unit MIMs inside a ring of dummy units whose
plates are tied to vss. The columns are assigned about the centre of the grid:

| Column | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Bit | 7 | 6 | 7 | 5 | 7 | 6 | 7 | C | C | 7 | 6 | 7 | 5 | 7 | 6 | 7 |

The two centre columns (C) hold bits 4 to 0, from the bottom row up
4 3 4 2 4 3 4 1 0 4 3 4 2 4 3 4 in column 7 and the same order reversed in
column 8, where bit 0's place takes a dummy shorted to the output. Bits 1 to
7 therefore have their centroid at the centre of the half, and bit 0 lies half
a unit off in each direction. The right-hand columns are mirrored, so the half
is symmetric about a channel between its centre columns.

Top plates reach a met5 strap over each column through via4 and join a met5
bar above the array. In a whole column the bottom plates are joined on met3
and leave on met2 under the dummy row. A unit of a centre column reaches its
bit's met3 track in the channel on met4. Per-bit met3 buses under the array
collect the columns, the switch drains (on met4) and the 215 um hold resistors,
which stand between the two halves. Each bit's switch is one or more
nfet_01v8 cells of 11 um fingers in their own substrate ring, in one row
under each half, and the gate lines on met3 below the row serve both halves.

The row array_ratio (array_c) reads each half's capacitance from its port
admittance at 300 MHz with the gates and vmid driven through 500 ohm and
3 kohm. The planted fault stops the bottom-plate strap of every whole column
one unit short.

![tuning array layout](doc/tune_array_layout.png)

### Input stage

The two common-gate devices of layout/lna_cg.tcl share eight rows of 2.5 um
fingers, interdigitated finger by finger as A BB AA ... BB A, with a dummy
finger at each end of a row whose terminals all sit on vbcg. Each finger
pair shares its drain. The channels between the rows alternate between the
two devices, so that no stripe passes under a bus of the other side. A source
drops through a pad to a met3 bus over its row's edge, and a drain runs out
to a 0.8 um met3 bus in the middle of its device's channel. The sources reach
rf_inp and rf_inn at the bottom edge through met4 and met5 spines placed as
mirror images about the centre line, and the drains reach the steering row
through two met4 spines. Met1 gate bars run along both edges of every row to
met2 to met4 straps at both ends, which meet the vbcg decoupling. The
steering row holds all 30 units in common centroid, each group of a side in
pairs of slots mirrored about the centre and the always-on units next to it,
with a dummy at each end. The cascodes above it are mirror images, with out_p
and out_n on short met3 buses over them. Each 5 pF decoupling capacitor is
four 25 um MIM units (the kit's generator stops at 30 um), two beside each
end of the block whose gate it serves. Every device group has its own
substrate ring. The planted fault puts one s4 steering unit's gate on the s2
line.

Extraction is capacitance only, so the series resistance of the straps is
computed from their squares and contact cuts with the kit's sheet and contact
resistances (sky130A.tech), in a table at the head of layout/lna_cg.tcl. A
distributed segment counts as the resistance that dissipates the same power.

| Path, each side | rf_inp | rf_inn | Budget |
|---|---|---|---|
| Source, pin to diffusion (ohm) | 0.195 | 0.196 | 1 |
| Gate, decoupling to channel (ohm) | 0.448 | 0.448 | 0.5 |

The gate path includes 0.334 ohm of the fingers' own poly and contacts, which
the kit's model leaves out. The board fixture carries each side's sum in
series between the pin and the cell, as Rstp (0.643 ohm) and Rstn
(0.644 ohm), so rx_noise counts their noise. A gate resistance acts on a
common-gate stage as a source resistance of the same value does, and carrying
it at the pin also adds it to the impedance that the device's own noise sees,
which overstates its cost a little. cg_alone drives the extracted stage at
full gain through the board's input network, with the bias cell's and
gain_driver's schematics, into the board's tank.

The drawn stage puts about 420 fF on each common-gate drain, against the
10 fF that the schematic had estimated, most of it in the generated devices'
own contact stripes (208 fF to the source and 112 fF to the gate, in Magic's
extraction at commit 8bcc5c7). Capacitance there costs signal current and
lets the steering units' noise through at the top of the band. With both
drawn blocks and the input devices at 2.8 mA, rx_noise (`signoff sim` at
commit 8bcc5c7, extracted core) gave 5.491 dB at ss_hot and code 0 against
the 5.5 dB limit, so the input
devices now run at 3.1 mA a side (design notes, section Input stage layout).

![input stage layout](doc/lna_cg_layout.png)

### Oscillator pair

The two cross-coupled devices of layout/osc_pair.tcl share one row of 60
fingers of 5 um, 15 of xm1, 30 of xm2 and 15 of xm1 (ABBA, with the two B
groups side by side), between two dummy devices whose terminals are all on
the row's substrate ring. Poly bars join each group's gates over the top of
the row, the gate lines gn and gp run on met2 just above it, out_p leaves
both A groups on met3 and out_n the B group on met4. The coupling MIMs xc1
and xc2 stand left and right of the row as mirror images, top plates on the
gates and bottom plates on the tank. The gate feeds and the bias divider are
one array of 16 resistor bodies of 27 um above the row, four in series for
each resistor in the order xr1, xr3, xr4, xr2, so that the two gate feeds are
mirror images. Below the row the tail mirror is one row of single fingers
with the reference in the middle and a dummy at each end. The base step keeps
its 8 fingers of 2.125 um and the code steps have 2 um units, so the row
cannot be symmetric, and every step's fingers are placed so that their
positions about the reference add up to zero, which holds every ratio under a
linear gradient. The switches and the decode logic are single fingers in
their own rings under the mirror. The planted fault puts one finger of the
code7 step on the code6 line.

Magic's extraction puts 43 fF on each gate beyond the devices, of which 22 fF
lies across the coupling MIM and adds to it. The rest, 21 fF on gp and 20 fF
on gn, compares with the 30 fF a gate that the schematic had estimated.

pair_alone loads three copies of the drawn pair at code 63 in test mode with
the board, the extracted array through tune_driver, the extracted input
stage with gain_driver, the limiter and the bias cell, in one AC deck: one with the pair's itail at
vss, one as code 63 runs (the base step and the code5 step), and one with the
code5 step held off. It reads the differential admittance into out_p and
out_n where the susceptance of the copy with its tail off rises through zero,
and prints loop_gain, the pair's negative conductance over that copy's loss,
and loop_gain_base for the base step alone, which gates nothing. The figures
are from `signoff run signoff/osc_pair.toml` on the circuit of commit 16e940c.

| Corner | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| loop_gain | 3.04 | 2.34 | 2.66 | 4.17 |
| loop_gain_base | 2.57 | 1.96 | 2.24 | 3.52 |

![oscillator pair layout](doc/osc_pair_layout.png)

## Input resistance

The specification's input stage has 1/gm of 25 ohm a side. Beatank's input
devices have 1/(gm+gmb) of 17.7 ohm at tt (15.3 ohm at ff_cold, 20.6 ohm at
ss_hot and 21.0 ohm at ss_cold, figures from before the gain steps), which is
a departure from that description.
The reason is noise at ss_hot. There gm+gmb falls with the high resistor
corner and 105 C while the devices are hotter than the 290 K source, and the
same devices biased for about 24 ohm at tt give 5.97 dB at code 255 on the
schematic array, above the 5.5 dB limit. The cost is return loss at the fast
cold corner, where the input resistance is lowest: S11 was -12.3 dB at ff_cold
against -18.3 dB for the 24 ohm bias. The 24 ohm bias would also take 1.8 mA
less. The 1/(gm+gmb) values and the figures for the 24 ohm bias come from
scratch ngspice runs on the schematic array, made while the input devices of
commit 4002e32 were chosen and not kept in the project. The S11 of -12.3 dB
is from the sign-off run at commit 838de04. Since the gain steps the input
devices' reference sees their drain voltage, and the input resistance is
about 1.5 ohm higher at every corner, which gave -14.1 dB at ff_cold. With
the input stage drawn, the input devices run at 3.1 mA a side for NF at
ss_hot (section Input stage), which lowers the input resistance again, while
the straps' 0.64 ohm a side in the board fixture adds to it at the pin. S11
at ff_cold is now -13.5 dB (table below).

rx_ac prints rin_ohm, the real part of one pin's impedance to ground at the
centre. It is taken from the pin voltage and the source's current, so it
includes the choke, the pad capacitance and the strap resistance. The figures
are from the sign-off run on the circuit of commit 16e940c, on the drawn
blocks.

| Corner | rin_ohm, code 0 | code 128 | code 255 | Worst S11, code 0 / 128 / 255 (dB) |
|---|---|---|---|---|
| tt | 18.78 | 19.13 | 19.16 | -16.03 / -16.01 / -16.01 |
| ss_hot | 21.99 | 23.04 | 23.11 | -18.17 / -18.03 / -18.04 |
| ss_cold | 21.59 | 22.21 | 22.25 | -18.66 / -18.64 / -18.64 |
| ff_cold | 16.46 | 16.72 | 16.74 | -13.46 / -13.45 / -13.45 |

## Largest safe input

Under a large input the tank swings far above the supply before the gain
compresses, so the absolute maximum input is set by device voltage. p1db
steps a tone at the code's centre from -40 to 0 dBm and prints, for every
step, the largest voltage across a terminal pair of the devices on the tank
and the input in receive mode: the cascodes, the steering units, the
common-gate devices, the oscillator pair, the array's off switches, the limiter's input devices and
the board's mixer switches. safe_dbm is the available power at which that
voltage first reaches 1.98 V. An array switch that is on, and the limiter's
input clamp, have their gates at vdd against a drain that their own channel
holds at vss, so they read the supply plus a few tens of millivolts of ripple
whatever the input. They are printed apart as on_switch_max_v and left out of
safe_dbm. A steering twin's drain sits at vdd and its gate at a driver
level, so its drain-to-gate pair is a logic level and is left out too. The
probes are in benches/stress.spice, which the self-test and code-step
benches include as well. In test mode the input stage is off, and a twin
holds vdd against a source at vss that no signal drives, so it is printed
with the on switches there. The table is from p1db at full gain and
p1db_low at g = 3 in the sign-off run on the circuit of commit 16e940c, on
the drawn blocks.
p1db_step1, p1db_step2 and p1db_low raise the power steps by 6, 12 and
18 dB, and the datasheet gives their figures at every step.

| Corner | safe_dbm, code 0 | code 128 | code 255 | At g = 3, code 0 / 128 / 255 |
|---|---|---|---|---|
| tt | -19.8 | -13.7 | -10.9 | 1.8 / 2.3 / 2.3 |
| ss_hot | -18.7 | -10.7 | -7.5 | 4.2 / 5.9 / 5.9 |
| ss_cold | -19.9 | -12.4 | -9.3 | 1.9 / 6.0 / 6.0 |
| ff_cold | -20.3 | -15.8 | -13.3 | -4.6 / -4.6 / -4.6 |

The project row safe_input holds safe_dbm at -18 dBm or more at code 128. The
stretch row safe_input_edges prints codes 0 and 255, which gives the absolute
maximum input of -20.3 dBm at full gain (code 0, ff_cold). At g = 3 a
steering twin's drain-source voltage sets the limit at ff_cold, where vdd is
highest. Code 0, where the gain is
highest, stays below -18 dBm at every corner, with the oscillator pair's
drain-to-gate voltage reaching the limit first.

The curves below come from `make main` (rx_ac, rx_noise, the model and
gain_steps at tt, on the drawn blocks), here from those benches on the
circuit of commit 16e940c.

![gain](doc/gain_tt.png) ![S11](doc/s11_tt.png) ![noise figure](doc/nf_tt.png) ![tuning](doc/tuning_tt.png) ![gain steps](doc/gain_steps_tt.png)

## Self-test sequencer

rtl/beatank_seq.sv is held in reset while bias_ok is low, TEST is low or EN
is high. In test mode it latches code_pin as its start code, waits for the
oscillator, and for every code up to 255 counts osc_clk over a window of
the reference clock, checks the count and shifts out a 25-bit frame during
the next code. PASS rises after a sweep in which every count was at least
COUNT_MIN_ANY, at least 2 below the previous one, and inside
COUNT_TOP_MIN at code 0 and COUNT_BOTTOM_MAX at code 255. Those two limits
are the band edges moved inward by the largest test-mode offset that the
selftest bench measured and by the counting error, so PASS implies a
receive centre inside the band. The datasheet gives the tester procedure,
the frame format and the derivation.

The self-checking bench (tests/rtl/tb_beatank_seq.sv, around a behavioural
oscillator in tests/rtl/beatank_osc_model.sv) and the reset test run in
Icarus. flow/seq_flow.sh takes the sequencer through the kit's stock
OpenROAD flow on sky130hd with slow and fast corners and a 5 % derate, and
prints violations and slack from the routed result. In the selftest bench the
whole sequencer runs in ngspice's d_cosim with short parameters
(rtl/selftest_seq.sv), and owns the array's code in test mode.

## Model

beatank/model.py describes each tank node's admittance as the sum of the
inductor's branch, the pads, the mixer load, the limiter, the input stage,
the oscillator pair at its tail step and each bit's on or off branch of the
array, with a term for each pair of bits that the extracted array couples.
beatank/blocks.py simulates those blocks at the corner that signoff sets,
through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, and runs the whole circuit at
codes 0, 128 and 255 for fc_err_pct, and at code 128 at each gain step for
step_err_db. The input stage is simulated at each gain step, so the model
takes each step's current fraction, and the input stage's own load on the
tank, from the steering stage at the corner. From the admittances the model
gives every code's centre, gain at each step, rejection, noise figure and
test-mode loop gain, and writes the 256-code table that the datasheet's
tuning curve is drawn from.

## Datasheet

doc/datasheet.rst gives the pins, operating conditions, electrical
characteristics over the corners, the gain steps and their use with an AGC,
absolute maximum ratings, the tuning curve and the tester procedure.

## Tools

The project needs ngspice 45 with d_cosim, Icarus Verilog, Magic (for the
layout script), OpenROAD-flow-scripts under $FLOW_HOME with its sky130hd
platform (for the sequencer's flow), Yosys (for `make seq-synth`), Python 3
with numpy, scipy, scikit-rf, pytest and matplotlib,
KLayout's Python module under $PYTHON_EXE (for the layout picture only), the
SKY130 kit under $PDK_ROOT, and the sign-off command `signoff`, which is installed on the
machine and not part of this project. `signoff run` ends with its verdict.
Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item
stands in signoff/pending.

## Use

    make main        # receive benches, the model and the gain steps at typical, and the curves in doc/
    make layout      # build/gds/CELL.gds from layout/CELL.tcl for each drawn block
    make extracted   # Magic's extraction of each drawn block and its merged copy for the benches
    make layout-png  # doc/CELL_layout.png from each built GDS
    make seq-bench   # the sequencer's self-checking bench around an oscillator model
    make seq-reset   # the sequencer's reset test with TEST high from time zero
    make seq-synth   # generic Yosys synthesis of the sequencer, failing on a latch
    make test        # pytest, the counter's testbench, then signoff run on every configuration
    make -k crossings  # the shortest bench of each block at the corner crossings, outside CI

`bash .ci/run` installs the Python packages, runs `make test` (which builds
the layout and its extraction before the sign-off), prints signoff/pending
and its own wall time. On an 8-core machine its run at commit 9dfb088 in a
clean clone with an empty HOME took 34 min 15 s. The five configurations run
side by side, and it ended SIGNOFF PASS on beatank, tune_array, lna_cg and
osc_pair, and SIGNOFF OPEN on gain_driver, whose row gate_settle is listed.
The whole-circuit sign-off spent 28 minutes on its rows and 5 on the planted
faults. The whole-circuit transient decks use the KLU solver, which took the
clean-clone run from 40 min 36 s (commit 03240d3) to 34 min 45 s (commit
7ecbb0b) and moved no row's figure by more than 0.03 % against the sign-off
run at commit 22797f1. The
noise decks keep the default solver, since KLU breaks .noise.

The block bench benches/blocks/limiter_prescaler.sp is run outside CI at
the corner crossings. It has no model lines, so the models, temperature and
vdd are put in front of it for each run.

## Status

The whole specification is built. The circuit is transistors, and the model,
the sequencer with its benches and flow, and the planted faults are in.
Beyond the specification, the gain steps are built with their rows of the
project's own (gain_step, step_fc, step_s11, step_rej, safe_step1,
safe_step2, safe_low, step_settle, selftest_low, selftest_low_voltage and
model_step) and their planted fault, a stuck group 2 decode
(tests/faults/gain_group2_stuck.patch), which gain_step catches. Code steps
are rated with the rows plate_fall, code_step, code_kick and code_settle,
and their planted fault, every driver back to a fast edge
(tests/faults/fast_switch_edge.patch), is caught by code_kick. The tuning
array, the input stage, the oscillator pair and the gain driver are drawn,
and every row of the whole circuit is met with the four simulated from their
extraction. The bias cell, tune_driver, the limiter and the prescaler are
still simulated from their schematics. The stretch NF row is missed at ss_hot, and the
stretch row safe_input_edges at code 0. signoff/pending lists the crossing
ss_hot_rc_low, where the input stage leaves saturation (doc/crossings.rst),
and the gain driver's row gate_settle.
