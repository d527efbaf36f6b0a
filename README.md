# Beatank

Beatank is a tunable receive LNA for a sub-GHz radio microcontroller on SKY130.
It covers 200 to 512 MHz in one band. Each input pin drives the source of a
common-gate nfet_01v8 with a cascode above it, and each cascode drain is one end
of an off-chip centre-tapped tank inductor returned to the supply. An on-chip
8-bit binary array of cap_mim_m3_1 capacitors and nfet switches on each output
tunes the tank, with code 0 tuning highest. In test mode a switched
cross-coupled pair turns the same tank into an oscillator, and a limiter and a
divide-by-4 prescaler give a clock that a production tester counts through the
TEST pin.

```
           vdd ──┬── tank L/2 ── out_p ──┬── tune_array (p half) ── tune_driver ── c0..c7
                 └── tank L/2 ── out_n ──┼── tune_array (n half)
                                         ├── osc_pair ── itail, osc_on, code 7:6
 rf_inp ──┬── lna_cg, common gate ───────┤
 rf_inn ──┘   and cascodes               └── limiter ── prescaler ── osc_clk ──> counter
              vbcg, vbcas                                              ref_clk, test, bias_ok
 bias: beta multiplier with start-up ── vbcg, vbcas, itail, rx_on, osc_on, bias_ok
```

## Blocks

| Cell | File | Content |
|---|---|---|
| lna_cg | cells/lna_cg.spice | Common-gate pair, 320 um by 0.35 um (128 fingers), 5.5 mA a side, cascodes of 100 um, 5 pF MIM decoupling on both gate biases |
| bias | cells/bias.spice | Cascoded beta multiplier against res_high_po, start-up branch, en and test decode, vbcg, vbcas (vdd in test mode), itail and bias_ok |
| tune_array | cells/tune_array.spice | Both halves. Bit k is 2^k unit MIMs of 9.7 um square in series with 2^k unit switches of 30 um, each switch node held at vmid through 200 kohm |
| tune_driver | cells/tune_driver.spice | Two inverters a bit, sized for the switch gates, and the vmid divider |
| osc_pair | cells/osc_pair.spice | Cross-coupled pair of 60 um coupled through MIMs, gate bias at vdd in test mode and vdd/2 in receive mode, four tail steps from code 7:6 |
| limiter | cells/limiter.spice | MIM-coupled from both outputs, two resistor-loaded gain stages, two inverters, powered only in test mode |
| prescaler | cells/prescaler.spice | Two TSPC divide-by-2 stages |
| beatank | cells/beatank.spice | Top level, connects the cells |
| osc_counter | rtl/osc_counter.sv | Window counter of the self-test, the part of the sequencer built so far |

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
nfet_01v8 cells of 15 um fingers in their own substrate ring, in one row
under each half, and the gate lines on met3 below the row serve both halves.
The array measures 565 um by 280 um (tune_array.area_um2 = 158,047 um2 and
tune_array.wiring_fF = 12,021 fF, from `signoff run signoff/tune_array.toml`).

## Results at typical

Each figure below comes from one `signoff run signoff/beatank.toml` on the
netlists of commit d26611b, simulated on the schematic (no layout is extracted
yet) at tt (1.80 V, 27 C). The full table over the corners is left in
build/signoff/beatank/spec/table.md by such a run.

| Figure | Code 0 | Code 128 | Code 255 | Limit |
|---|---|---|---|---|
| Gain, pins to tank at centre (dB) | 31.4 | 27.4 | 25.0 | at least 12 |
| Centre frequency (MHz) | 601.5 | | 183.6 | at least 512 / at most 200 |
| Rejection 20 % above centre (dB) | 13.1 | 16.6 | 16.9 | at least 10 |
| Worst S11, 200 to 512 MHz (dB) | -16.2 | -16.0 | -16.1 | -10 or better |
| NF from .noise, source at 290 K (dB) | 3.78 | 4.09 | 4.30 | 5.5 or less |
| Test-mode count against receive centre (%) | 0.53 | 0.20 | 0.26 | within 5 |
| Input P1dB (dBm, stretch) | | -4.4 | | -18 or more |

| Figure | Value | Limit |
|---|---|---|
| Tank capacitance ratio, code 255 over code 0 | 10.7 | at least 8 |
| Receive power (mW) | 21.9 | 30 or less |
| Transient gain from power-up, code 128 (dB) | 27.4 | at least 12 |
| Bias start-up (us) | 1.16 | 10 or less |
| Ring-down after a kick, code 255 (dB) | 49.3 | at least 20 |

The curves below come from `make main` (rx_ac and rx_noise at tt, schematic).

![gain](doc/gain_tt.png) ![S11](doc/s11_tt.png) ![noise figure](doc/nf_tt.png)

## Tools

The project needs ngspice 45 with d_cosim, Icarus Verilog, Python 3 with
numpy, scipy, scikit-rf, pytest and matplotlib, the SKY130 kit under
$PDK_ROOT, and the sign-off command `signoff`, which is installed on the
machine and not part of this project. `signoff run` ends with its verdict.
Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item
stands in signoff/pending.

## Use

    make main     # receive benches at typical and the curves in doc/
    make test     # pytest, the counter's testbench, then signoff run on every configuration

`bash .ci/run` installs the Python packages, runs `make test`, prints
signoff/pending and its own wall time. On an 8-core machine its run at commit
09d3072 took 8 min 50 s, of which the sign-off's spec check took 522 s.

The block bench benches/blocks/limiter_prescaler.sp is run outside CI at
the corner crossings. It has no model lines, so the models, temperature and
vdd are put in front of it for each run.

## Status

This is the first cut: the whole circuit as transistors, with a bench for
every transistor row of the specification. Every binding transistor row is met
on the schematic at all four corners of the sign-off run, with the least
margin on NF at ss_hot and code 255 (5.40 dB against 5.5 dB). The stretch NF
row is missed there (against 4.6 dB). The project's own device_voltage row
runs the self-test at code 0 with fast devices, 1.98 V and 105 C, and bounds
the largest probed terminal pair (1.92 V, at the mixer switch, in the CI run
at commit d26611b). The Python model, the self-test sequencer beyond its window counter, the
sequencer's flow, the planted faults other than the layout one, the array_c
bench of the drawn array and the datasheet are not built yet, and stand in
signoff/pending. In the self-test bench the code pins drive the
array directly, since the sequencer that will own the code in test mode is
not built yet.
