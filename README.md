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

## Blocks

| Cell | File | Content |
|---|---|---|
| lna_cg | cells/lna_cg.spice | Common-gate pair, 960 um by 0.35 um (384 fingers), a steering stage of eight units of 10 um by 0.7 um a side between each common-gate drain and its cascode (one always on, groups of 1, 2 and 4 with twins that dump into vdd), cascodes of 100 um with their gates at vdd, 5 pF MIM decoupling on vbcg, vbcas and vbst |
| bias | cells/bias.spice | Cascoded beta multiplier against res_high_po, start-up branch, en and test decode, vbcg (its reference's drain held under a copy of a steering unit), vbcas (vdd whenever the bias runs), vbst, itail and bias_ok |
| gain_driver | cells/gain_driver.spice | Static decode of g0 and g1 into the steering gates, powered from vbst, so each line swings between vss and vbst; with rx_on low every group steers to the cascode and no twin conducts |
| tune_array | cells/tune_array.spice | Both halves. Bit k is 2^k unit MIMs of 9.7 um square in series with 2^k unit switches of 24 um, each switch node held at vmid through 200 kohm |
| tune_driver | cells/tune_driver.spice | Two inverters a bit, sized for the switch gates, and the vmid divider |
| osc_pair | cells/osc_pair.spice | Cross-coupled pair of 150 um coupled through 0.48 pF MIMs whose bottom plates sit on the tank, gate bias at vdd in test mode and vdd/2 in receive mode, five tail currents from code 7:5 by mirror ratio (0.85 mA for codes 0 to 31, 1.05 mA for codes 32 to 63, then 1.35, 1.55 and 2.05 mA), the code5 step decoded in the cell |
| limiter | cells/limiter.spice | MIM-coupled from both outputs, two resistor-loaded gain stages, two inverters, powered only in test mode |
| prescaler | cells/prescaler.spice | Two TSPC divide-by-2 stages |
| beatank | cells/beatank.spice | Top level, connects the cells |
| beatank_seq | rtl/beatank_seq.sv | Self-test sequencer in SystemVerilog: reset from bias_ok, TEST and EN, the start code from code_pin, a window per code, the range and decrease checks, PASS and the serial readback |
| osc_counter | rtl/osc_counter.sv | The sequencer's window counter in the osc_clk domain, cleared from the ref_clk domain |
| selftest_seq | rtl/selftest_seq.sv | The sequencer with one input and one output vector for ngspice's d_cosim, simulation only |

The board fixture (benches/board.spice) holds the balanced 50 ohm source, the
780 nH input chokes, the 15 nH tank halves with Q = 30 at 320 MHz, and the
passive-mixer load on each output, whose 2 kohm loads return to 0.6 V.

## Layout

The tuning array is drawn by layout/tune_array.tcl, a Magic script that places
the kit's generated devices and draws the straps (`make layout` writes
build/gds/tune_array.gds). The n half is the mirror image of the p half about
the centre line, so every strap has the same length in both halves. Each half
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
nfet_01v8 cells of 12 um fingers in their own substrate ring, in one row
under each half, and the gate lines on met3 below the row serve both halves.
The array measures 565 um by 280 um (tune_array.area_um2 = 158,047 um2 and
tune_array.wiring_fF = 11,335 fF, from `signoff run signoff/tune_array.toml` at commit 54d8a93).

signoff/tune_array.toml checks the array alone: DRC in the kit's KLayout deck
and in Magic's full rules, LVS against cells/tune_array.spice, capacitance
extraction, and the row array_ratio from the array_c bench, which reads each
half's capacitance from its port admittance at 300 MHz with the gates and vmid
driven through 500 ohm and 3 kohm. Its planted fault,
tests/faults/layout_top_row_strap.patch, stops the bottom-plate strap of every
whole column one unit short, and LVS must fail on it. signoff/beatank.toml
gives tune_array its layout, so every bench of the whole circuit simulates the
extraction. Magic writes 1,684 device instances, which made a self-test run
several times slower than on the schematic, so those benches read
build/extracted/tune_array_merged.spice, in which layout/merge_parallel.py has
joined the exactly parallel fingers and units and kept every parasitic
capacitor.

![layout](doc/tune_array_layout.png)

The picture is generated by `make layout-png` (layout/render.py, KLayout's
Python module under $PYTHON_EXE) from the built GDS.

The oscillator pair is drawn by layout/osc_pair.tcl in the same way
(build/gds/osc_pair.gds). The two cross-coupled devices share one row of 60
fingers of 5 um, 15 of xm1, 30 of xm2 and 15 of xm1 (ABBA, with the two B
groups side by side), between two dummy devices of two fingers whose
terminals are all on the row's substrate ring. Poly bars join each group's
gates over the top of the row, the gate lines gn and gp run on met2 just
above it, out_p leaves both A groups on met3 and out_n the B group on met4.
The coupling MIMs xc1 and xc2 stand left and right of the row as mirror
images, each top plate reaching its gate line through a via stack 1.5 um
clear of the capm. The gate feeds and the bias divider are one generated
array of 16 bodies of 27 um above the row, four in series for each resistor
in the order xr1, xr3, xr4, xr2, so that the two gate feeds are mirror
images. Below the row the tail mirror is one row of single fingers with the
reference in the middle, a dummy at each end, and every step's fingers
placed so that their positions about the reference add up to zero. The
switches and the decode logic are single fingers in their own rings under
the mirror, wired through met2 channels above and below them, and vgb, vdd
and vss come down from the resistor array on met4.

signoff/osc_pair.toml checks the pair alone: DRC in both decks, LVS against
cells/osc_pair.spice, capacitance extraction and the locked row pair_loop.
Its bench, benches/pair_alone.sp, loads three copies of the drawn pair at
code 63 in test mode with the board, the extracted array through
tune_driver, lna_cg with gain_driver, the limiter and the bias cell: one
with the pair's itail at vss, one as code 63 runs, and one with the code5
step held off. It reads the differential admittance into out_p and out_n
where the susceptance of the copy with its tail off rises through zero, and
prints loop_gain, the pair's negative conductance over that copy's loss, and
loop_gain_base for the base step alone, which gates nothing. The planted
fault, tests/faults/layout_code7_unit_on_code6.patch, puts one finger of the
code7 step on the code6 line, and LVS must fail on it. The figures below
come from `signoff run signoff/osc_pair.toml` at commit 8a75262, on the
extracted layout (osc_pair.area_um2 = 5,410 um2, osc_pair.wiring_fF = 325 fF).

| Corner | Resonance at code 63 (MHz) | Tank loss, differential (mS) | loop_gain | loop_gain_base |
|---|---|---|---|---|
| tt | 310.1 | 0.959 | 3.11 | 2.62 |
| ss_hot | 294.4 | 1.082 | 2.41 | 2.02 |
| ss_cold | 294.7 | 0.994 | 2.72 | 2.29 |
| ff_cold | 327.4 | 0.853 | 4.24 | 3.58 |

Magic's extraction puts 43 fF on each gate beyond the devices, of which
22 fF lies across the coupling MIM (gp to out_n, gn to out_p) and adds to
it. The rest, 21 fF on gp and 20 fF on gn, compares with the 30 fF that the
schematic had estimated for each gate. On the schematic with no wiring the
bench gives 2.48 at ss_hot (`signoff sim` with `--schematic`).
signoff/beatank.toml gives osc_pair its layout as it does the array, and the
whole-circuit benches read build/extracted/osc_pair_merged.spice. On that
circuit, `signoff sim` at commit 8d1d861 (model at ss_hot, selftest at
ff_cold, rx_ac at ss_hot) gave these figures. The schematic column, with the
pair's estimated wiring, is from the model and selftest runs at commit
476e424 and from the sign-off run at commit be5c8f1 for rx_ac.

| Figure | Drawn pair | Schematic pair | Limit |
|---|---|---|---|
| Model loop_gain_min at ss_hot | 2.233 (code 191) | 2.21 (code 191) | at least 2 |
| Model loop gain at code 63, ss_hot | 2.409 | 2.383 | |
| device_voltage, code 0, ff_cold at 105 C (V) | 1.951 | 1.945 | 1.98 or less |
| Test-mode swing a side, same run (V) | 0.638 | 0.629 | |
| rx_ac fc_mhz at code 0, ss_hot | 523.0 | 525.1 | at least 512 |

![oscillator pair layout](doc/osc_pair_layout.png)

### Input stage

The input stage is drawn by layout/lna_cg.tcl (`make layout-lna_cg` writes
build/gds/lna_cg.gds). The two common-gate devices share eight rows of
2.5 um fingers, interdigitated finger by finger as A BB AA ... BB A, with a
dummy finger at each end of a row whose terminals all sit on vbcg. Each
finger pair shares its drain. The channels between the rows alternate
between the two devices, so that no stripe passes under a bus of the other
side: a source drops through a pad to a met3 bus over its row's edge, and a
drain runs out to a 0.8 um met3 bus in the middle of its device's channel.
The sources reach rf_inp and rf_inn at the bottom edge through met4 and met5
spines placed as mirror images about the centre line, and the drains reach
the steering row through two met4 spines. Met1 gate bars run along both
edges of every row to met2 to met4 straps at both ends, which meet the vbcg
decoupling. The steering row holds all 30 units, each group of a side in
pairs of slots mirrored about the centre and the single units next to it.
The cascodes above it are mirror images, with out_p and out_n on short met3
buses over them. Each 5 pF decoupling capacitor is four 25 um MIM units (the
kit's MIM is at most 30 um on a side), two beside each end of the block that
it serves. Every device group has its own substrate ring. The cell measures
about 222 um by 127 um (lna_cg.area_um2 = 28,218 um2 and lna_cg.wiring_fF =
2,619 fF, from `signoff run signoff/lna_cg.toml` at commit 9d86863).

Extraction is capacitance only, so the series resistance of the straps is
computed from their squares and cuts and the kit's sheet and contact
resistances, in a table at the head of layout/lna_cg.tcl. Each side's source
path, pin to diffusion, is 0.195 ohm (rf_inp) and 0.196 ohm (rf_inn) against
a budget of 1 ohm. The gate path, decoupling to channel, is 0.448 ohm against
0.5 ohm, of which 0.334 ohm is the fingers' own poly and contacts, which the
kit's model leaves out. The board fixture carries each side's sum between the
pin and the cell as Rstp (0.643 ohm) and Rstn (0.644 ohm), where rx_noise
counts their noise.

signoff/lna_cg.toml checks the stage alone: DRC in the kit's KLayout deck
and in Magic's full rules, LVS against cells/lna_cg.spice, capacitance
extraction, and the row cg_s11 from the cg_alone bench. The bench drives the
extracted stage at full gain through the board's input network, with the
bias cell's and gain_driver's schematics included by the deck. Its planted
fault, tests/faults/steering_gate_line.patch, puts one s4 steering unit's
gate on the s2 line, and LVS must fail on it. signoff/beatank.toml gives
lna_cg its layout, and the benches of the whole circuit read
build/extracted/lna_cg_merged.spice, the extraction with its parallel
fingers merged. The figures below come from that run and from `signoff sim`
of rx_ac and rx_noise at commit 9d86863, with both drawn blocks extracted,
against the schematic figures of the sign-off run at commit be5c8f1.

| Figure | tt | ss_hot | ss_cold | ff_cold | Schematic, worst corner |
|---|---|---|---|---|---|
| cg_s11, stage alone (dB) | -17.25 | -18.58 | -19.12 | -14.55 | |
| Centre at code 0 / 255 (MHz) | | 525.7 / 168.0 | | 556.7 / 190.1 | 525.1 (ss_hot) / 190.0 (ff_cold) |
| Least gain, code 255 (dB) | | 20.95 | | 26.11 | 21.4 (ss_hot) |
| Worst S11, 200 to 512 MHz (dB) | | -18.56 | | -14.55 | -14.1 (ff_cold) |
| NF at code 0 (dB) | | 5.496 | | 3.06 | 5.14 (ss_hot) |

The drawn stage puts about 440 fF on each common-gate drain. At ss_hot and
code 0 the noise figure is about 0.25 dB above that of the schematic stage in
the same deck (a scratch run, not kept), and the margin to the 5.5 dB limit
is 0.004 dB (design notes, section Input stage layout).

## Results

Each figure below comes from `signoff run signoff/beatank.toml` at commit
be5c8f1, the clean-clone CI run, which ended SIGNOFF PASS (34 of 34 spec
items, and the four planted faults caught). The tuning array is simulated from its extraction
(Magic, capacitance only, parallel devices merged by
layout/merge_parallel.py), and every other cell from its schematic. Model
rows come from the Python model fed by block simulations at the same corner.
The full table over the corners is left in build/signoff/beatank/spec/table.md
by such a run, and the datasheet (doc/datasheet.rst) gives the rest.

| Figure | Code 0 | Code 128 | Code 255 | Worst of four corners | Limit |
|---|---|---|---|---|---|
| Gain, pins to tank at centre (dB) | 32.1 | 26.6 | 24.2 | 21.4 (ss_hot, code 255) | at least 12 |
| Centre frequency (MHz) | 540.2 | 238.5 | 178.4 | 525.1 (ss_hot) / 190.0 (ff_cold) | at least 512 / at most 200 |
| Rejection 20 % above centre (dB) | 15.5 | 16.8 | 16.8 | 15.2 (ff_cold, code 0) | at least 10 |
| Worst S11, 200 to 512 MHz (dB) | -16.6 | -16.6 | -16.6 | -14.1 (ff_cold) | -10 or better |
| NF from .noise, source at 290 K (dB) | 3.97 | 3.87 | 3.99 | 5.14 (ss_hot, code 0) | 5.5 or less |
| Test-mode count against receive centre (%) | 0.26 | 0.10 | 1.22 | 1.22 (tt, code 255) | within 5 |
| Input P1dB (dBm, stretch) | | -6.3 | | -7.2 (ss_hot) | -18 or more |
| Largest safe input (dBm) | -19.9 | -13.7 | -10.9 | -15.7 at code 128 (ff_cold) | -18 or more at code 128 |

The code columns are at tt (1.80 V, 27 C), at full gain.

| Figure | tt | Worst of four corners | Limit |
|---|---|---|---|
| Tank capacitance ratio, code 255 over code 0 | 9.17 | 8.56 (ff_cold) | at least 8 |
| Receive power (mW) | 10.9 | | 30 or less |
| Transient gain from power-up, code 128 (dB) | 26.6 | 23.9 (ss_hot) | at least 12 |
| Bias start-up (us) | 1.37 | 2.20 (ss_cold) | 10 or less |
| Ring-down after a kick (dB) | 48.9 | 46.6 (ss_cold, code 255) | at least 20 |
| Centre-frequency imbalance, 30 samples (%) | 0.0053 | | 1 or less |
| Largest test-mode terminal pair, code 0, ff_cold at 105 C (V) | | 1.945 | 1.98 or less |
| Test-mode loop gain, least of 256 codes (model) | 2.85 | 2.21 (ss_hot, code 191) | at least 2 |
| Centre frequency falls at every code step (model) | yes | yes | |
| Adjacent codes cross below peak (dB, model) | 0.42 | 0.54 (ss_hot) | 1 or less |
| Model centre against the transistors (%) | 0.022 | 0.023 (ff_cold) | 2 or less |
| Sequencer bench failures, reset unknowns | 0, 0 | | 0 |
| Routed sequencer: violations, setup and hold slack (ns) | 0, 1.12, 0.097 | | 0, at least 0 |

Gain steps, the project's own rows, from gain_steps, p1db_low, step_settle,
selftest and the model in the same run:

| Figure | tt | Worst of four corners | Limit |
|---|---|---|---|
| Gap of each step from 6.02 dB a step, codes 0, 128, 255 (dB) | 0.17 | 0.25 (ss_cold, code 0) | 0.5 or less |
| Centre move from full gain at any step (%) | 0.030 | 0.10 (ss_hot, code 0) | 0.5 or less |
| Worst S11 at any step, 200 to 512 MHz (dB) | -16.4 | -14.0 (ff_cold) | -10 or better |
| Least rejection at any step (dB) | 15.5 | 15.2 (ff_cold, code 0) | at least 10 |
| Safe input at g = 3, codes 0, 128, 255 (dBm) | 1.8 | -5.4 (ff_cold) | -6 or more |
| Settling after a step edge, code 128 (us) | 0.125 | 0.135 (ss_cold) | 0.5 or less |
| Test-mode count at g = 3, codes 0 and 255 (%) | 0.23 | 0.67 (ss_cold, code 0) | within 5 |
| Largest test-mode terminal pair at g = 3, code 0 (V) | 1.60 | 1.80 (ff_cold) | 1.98 or less |
| Model steps against the transistors, code 128 (dB) | 0.00001 | 0.0002 (ss_hot) | 0.3 or less |

The array alone (array_c, `signoff run signoff/tune_array.toml`) gives a
ratio of 10.50 at tt and 9.87 at ff_cold, from the CI run at commit ce831cc;
the array has not changed since. The stretch NF row is missed at ss_hot (5.14 dB
against 4.6 dB), and the stretch row safe_input_edges at code 0. The stretch
row selftest_low_voltage_edge prints the test-mode terminal pair at g = 3 and
code 255, where the board's mixer switch reads 2.11 V at ff_cold, at full gain
as well.

The code5 tail step raised the least loop gain at ss_hot from 2.07 (code 63)
to 2.21, now at code 191. At code 63 the model gives 2.38 at ss_hot. At code
32, where the code5 step first applies, ff_cold and 105 C give 0.569 V of
swing a side and 1.907 V on the largest test-mode terminal pair. These two
figures are from `signoff sim` at commit 476e424 (model at ss_hot, and a
selftest run outside the rows), not from the sign-off run.

The imbalance row sees MOS mismatch and the drawn array's own asymmetry, not
MIM unit mismatch. The kit models MIM process spread with one global
parameter and has no per-device MIM mismatch, so the two halves' units move
together in every sample. The merged netlist also gives each group of
parallel switch fingers one mismatch draw.

The corner crossings, run outside CI on the extracted array with the
oscillator pair of 60 um (commit 873a33e), are recorded in doc/crossings.rst.
That table describes the earlier circuit: it was not run again after the pair
was widened, the code5 step was added or the gain steps were built, and it is
to be rerun on the drawn core.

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
about 1.5 ohm higher at every corner (table below), which gives -14.1 dB at
ff_cold.

rx_ac prints rin_ohm, the real part of one pin's impedance to ground at the
centre. It is taken from the pin voltage and the source's current, so it
includes the choke and the pad capacitance on the pin. The figures are from
the sign-off run at commit be5c8f1, on transistors with the extracted array.

| Corner | rin_ohm, code 0 | code 128 | code 255 | Worst S11, code 0 / 128 / 255 (dB) |
|---|---|---|---|---|
| tt | 19.01 | 19.38 | 19.42 | -16.58 / -16.56 / -16.56 |
| ss_hot | 22.07 | 22.92 | 22.99 | -19.53 / -19.41 / -19.41 |
| ss_cold | 21.40 | 21.93 | 21.98 | -19.48 / -19.46 / -19.46 |
| ff_cold | 16.98 | 17.24 | 17.27 | -14.14 / -14.13 / -14.13 |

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
table is from p1db at full gain and p1db_low at g = 3 in the sign-off run at
commit be5c8f1, on transistors with the extracted array. p1db_low raises the
power steps by 18 dB and fails unless a step reaches the limit.

| Corner | safe_dbm, code 0 | code 128 | code 255 | At g = 3, code 0 / 128 / 255 |
|---|---|---|---|---|
| tt | -19.9 | -13.7 | -10.9 | 1.9 / 1.8 / 1.8 |
| ss_hot | -19.0 | -10.9 | -7.7 | 4.2 / 5.7 / 5.7 |
| ss_cold | -20.1 | -12.5 | -9.2 | 2.3 / 5.6 / 5.7 |
| ff_cold | -20.3 | -15.7 | -13.1 | -5.4 / -5.4 / -5.4 |

The project row safe_input holds safe_dbm at -18 dBm or more at code 128. The
stretch row safe_input_edges prints codes 0 and 255, which gives the absolute
maximum input of -20.3 dBm at full gain (code 0, ff_cold). At g = 3 a
steering twin's drain-source voltage sets the limit at ff_cold, where vdd is
highest. Code 0, where the gain is
highest, stays below -18 dBm at every corner, with the oscillator pair's
drain-to-gate voltage reaching the limit first.

The curves below come from `make main` (rx_ac, rx_noise, the model and
gain_steps at tt, on the extracted array, at commit 0938a49).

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
    make layout      # build/gds/CELL.gds from layout/CELL.tcl, for every drawn cell
    make extracted   # Magic's extraction of each drawn cell and its merged copy for the benches
    make layout-png  # doc/CELL_layout.png from each built GDS

    make layout      # build/gds/CELL.gds from layout/CELL.tcl for each drawn block
    make extracted   # Magic's extraction of each drawn block and its merged copy for the benches
    make layout-png  # doc/tune_array_layout.png from the built GDS
    make seq-bench   # the sequencer's self-checking bench around an oscillator model
    make seq-reset   # the sequencer's reset test with TEST high from time zero
    make seq-synth   # generic Yosys synthesis of the sequencer, failing on a latch
    make test        # pytest, the counter's testbench, then signoff run on every configuration
    make crossings   # the shortest bench of each block at the corner crossings, outside CI

`bash .ci/run` installs the Python packages, runs `make test` (which builds
the layout and its extraction before the sign-off), prints signoff/pending
and its own wall time. On an 8-core machine its run at commit be5c8f1 in a
clean clone took 23 min 28 s and ended SIGNOFF PASS on both configurations,
which run side by side.

The block bench benches/blocks/limiter_prescaler.sp is run outside CI at
the corner crossings. It has no model lines, so the models, temperature and
vdd are put in front of it for each run.

## Status

The whole specification is built. The circuit is transistors, the tuning
array is drawn and simulated from its extraction, and the model, the
sequencer with its benches and flow, and the planted faults are in. Beyond
the specification, the gain steps are built with their rows of the
project's own (gain_step, step_fc, step_s11, step_rej, safe_low,
step_settle, selftest_low, selftest_low_voltage and model_step) and their
planted fault, a stuck group 2 decode (tests/faults/gain_group2_stuck.patch),
which gain_step catches. signoff/pending holds no row. The stretch NF row is
missed at ss_hot, and the stretch rows safe_input_edges at code 0 and
selftest_low_voltage_edge at code 255. The tuning array and the oscillator
pair have layouts, and every other cell's figures come from its schematic.

selftest_low_voltage_edge at code 255. The tuning array and the input stage
have layouts, and every other cell's figures come from its schematic.
