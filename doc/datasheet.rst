Beatank datasheet
=================

Beatank is a tunable receive LNA for 200 to 512 MHz on SKY130 at 1.8 V. Each
input pin drives the source of a common-gate nfet_01v8 with a cascode above
it, and each cascode drain is one end of an off-chip centre-tapped tank
inductor returned to the supply. An 8-bit binary array of cap_mim_m3_1
capacitors and nfet switches on each output tunes the tank, code 0 tuning
highest. In test mode a switched cross-coupled pair turns the same tank into
an oscillator, a limiter and a divide-by-4 prescaler give the clock osc_clk,
and the self-test sequencer counts it for every code over windows of the
tester's reference clock, checks the counts and reports PASS and a serial
readback.

::

           vdd ──┬── tank L/2 ── out_p ──┬── tune_array (p half) ── tune_driver ── code[7:0]
                 └── tank L/2 ── out_n ──┼── tune_array (n half)
                                         ├── osc_pair ── itail, osc_on, code[7:5]
   rf_inp ──┬── lna_cg, common gate, ────┤
   rf_inn ──┘   steering, cascodes       └── limiter ── prescaler ── osc_clk ──> beatank_seq
                vbcg, vbcas, vbst                        ref_clk, test, en, bias_ok ──┘
                s1 s2 s4 d1 d2 d4 ── gain_driver ── g0, g1, rx_on
   bias: beta multiplier with start-up ── vbcg, vbcas, vbst, itail, rx_on, osc_on, bias_ok

In receive mode (EN high) the bias runs the input pair at 2.8 mA a side, the
oscillator's tail is off and its gates sit at vdd/2, and the code pins reach
the array through the sequencer, which is held in reset. In test mode (TEST
high, EN low) the input pair is off, the cascode gates stay at vdd, the tail
current takes one of five values, chosen by code[7:6] and, while code[7:6] is
zero, by code[5], and the sequencer owns the code.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 8 50

   * - Pin
     - Type
     - Function
   * - rf_inp, rf_inn
     - analog in
     - Differential RF input, each pin on the source of a common-gate device. Each pin needs
       a DC path to vss through the off-chip bias choke.
   * - out_p, out_n
     - analog out
     - Tank nodes, one end each of the centre-tapped tank inductor whose tap is vdd, and the
       inputs of the downstream mixer.
   * - en
     - digital in
     - Receive enable, high for receive. EN high also holds the sequencer in reset and blocks
       test mode.
   * - test
     - digital in
     - Self-test, high with EN low for test mode.
   * - g0, g1
     - digital in
     - Gain step g = 2 g1 + g0: 0, -6, -12 or -18 dB from full gain. Static, and ignored in
       test mode.
   * - code_pin[7:0]
     - digital in
     - Tuning code, passed to the array outside test mode and latched as the start code
       when test mode begins.
   * - ref_clk
     - digital in
     - Tester reference clock, 10 MHz in test mode. It may stop in receive mode.
   * - pass
     - digital out
     - High after a complete sweep in which every check held.
   * - sdo
     - digital out
     - Serial readback, one frame for each code counted.
   * - vdd, vss
     - supply
     - 1.8 V supply and ground.

osc_clk, bias_ok and code[7:0] run between the analog top (cells/beatank.spice)
and the sequencer (rtl/beatank_seq.sv) and are not pins of the IP.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Quantity
     - Range
     - Note
   * - Supply vdd
     - 1.62 to 1.98 V
     -
   * - Junction temperature
     - -40 to 105 C
     -
   * - Reference clock in test mode
     - 10 MHz within 100 ppm
     - the count limits below assume this
   * - Tank inductor
     - 30 nH end to end, Q of 30, centre tap at vdd
     - lumped; the benches model two uncoupled 15 nH halves, so a coupled inductor is chosen by its end-to-end inductance
   * - Input bias choke
     - 780 nH a pin, self-resonant near 600 MHz
     - lumped
   * - Source
     - 50 ohm balanced, AC-coupled
     -
   * - Load
     - passive mixer on each output, nfet_01v8 switch pair behind 2 pF
     -

The benches model the board as benches/board.spice gives it: each tank half
is 15 nH, uncoupled from the other, with 0.5 ohm in series and 1.81 kohm
across it, each choke 780 nH
with 2 ohm and 90 fF, each pad 0.3 pF, and each mixer switch returns through
2 kohm to 0.6 V.

Electrical characteristics
--------------------------

Figures are from the sign-off run named under each table. Corners are tt
(1.80 V, 27 C), ss_hot (ss, 1.62 V, 105 C, resistors and capacitors high),
ss_cold (ss, 1.62 V, -40 C, high) and ff_cold (ff, 1.98 V, -40 C, low). The
tuning array, the input stage, the oscillator pair and the gain driver are
simulated from their extracted layout (Magic, capacitance only), with the
input stage's
strap resistance in series at each pin, and every other cell from its
schematic. Model figures come from the Python
model fed by block simulations at the same corner.

Receive mode at full gain, from `signoff run signoff/beatank.toml` on the
circuit of commit 16e940c, on transistors with the drawn blocks extracted:

.. list-table::
   :header-rows: 1
   :widths: 34 10 10 10 22 14

   * - Figure
     - Code 0
     - Code 128
     - Code 255
     - Worst of four corners
     - Limit
   * - Gain, pins to tank at centre (dB)
     - 32.0
     - 26.5
     - 24.1
     - 21.2 (ss_hot, code 255)
     - at least 12
   * - Centre frequency (MHz)
     - 552.9
     - 238.9
     - 178.3
     - 537.7 (ss_hot, code 0), 190.0 (ff_cold, code 255)
     - at least 512 at code 0, at most 200 at code 255
   * - Rejection 20 % above centre (dB)
     - 15.3
     - 16.6
     - 16.7
     - 15.0 (ff_cold, code 0)
     - at least 10
   * - Worst S11, 200 to 512 MHz (dB)
     - -16.0
     - -16.0
     - -16.0
     - -13.5 (ff_cold)
     - -10 or better
   * - NF from .noise, source at 290 K (dB)
     - 4.09
     - 3.84
     - 3.94
     - 5.33 (ss_hot, code 0)
     - 5.5 or less (4.6 stretch)
   * - Input P1dB (dBm, stretch)
     -
     - -6.0
     -
     - -7.1 (ss_hot)
     - -18 or more

The columns are at tt.

.. list-table::
   :header-rows: 1
   :widths: 44 12 26 18

   * - Figure
     - tt
     - Worst of four corners
     - Limit
   * - Receive power (mW)
     - 11.5
     -
     - 30 or less
   * - Transient gain from power-up, code 128 (dB)
     - 26.5
     - 23.6 (ss_hot)
     - at least 12
   * - Bias start-up after supply, EN or TEST (us)
     - 1.39
     - 2.24 (ss_cold)
     - 10 or less
   * - Ring-down after a kick into the tank (dB)
     - 49.5
     - 47.2 (ss_cold, code 255)
     - at least 20
   * - Tank capacitance ratio, code 255 over code 0
     - 9.61
     - 8.96 (ff_cold)
     - at least 8
   * - P/N centre-frequency imbalance, 30 samples (%)
     - 0.017
     -
     - 1 or less

Test mode and the model, from the same run:

.. list-table::
   :header-rows: 1
   :widths: 44 12 26 18

   * - Figure
     - tt
     - Worst of four corners
     - Limit
   * - Count against receive centre, codes 0, 128, 255 (%, transistors)
     - 0.69
     - 1.12 (ss_cold, code 0)
     - within 5
   * - Largest test-mode terminal pair, codes 0, 128, 255, an on switch apart (V, transistors)
     - 1.79
     - 1.968 (ff_cold, code 255)
     - 1.98 or less
   * - Largest test-mode terminal pair, code 0 at 105 C (V, transistors)
     -
     - 1.966 (ff_cold)
     - 1.98 or less
   * - Test-mode swing a side, codes 0, 128, 255 (V, transistors)
     - 0.40 to 0.48
     - 0.26 (ss_cold, code 255) to 0.64 (ff_cold, code 0, 105 C)
     -
   * - Loop gain, least of 256 codes (model)
     - 2.87
     - 2.19 (ss_hot, code 191)
     - at least 2
   * - Centre frequency falls at every code (model)
     - yes
     - yes
     -
   * - Deepest crossing of adjacent codes below peak (dB, model)
     - 0.44
     - 0.56 (ss_hot)
     - 1 or less
   * - Model centre against transistors, codes 0, 128, 255 (%)
     - 0.027
     - 0.027 (ff_cold)
     - 2 or less

Loop gain is the pair's negative conductance, net of its own output
conductance, over the tank's loss conductance with the pair off, at that
resonance. The return ratio, which counts the pair's output conductance as
loss, reads lower.

The count error is taken with the short sequencer parameters of the bench
(WINDOW = 16), where one count is 2.5 MHz, so it is mostly the window's own
resolution. The offset of the oscillation itself is given under Guard bands.
The imbalance row sees MOS mismatch and the drawn blocks' asymmetry only.

The sequencer's routed layout comes from seq_flow run alone with
`signoff sim` at commit a327917 and NUM_CORES = 1, which is not a whole
sign-off run. The flow
is the kit's stock OpenROAD flow on sky130hd (flow/seq_flow.sh), with the
slow and fast corners each timed alone with a 5 % derate and parasitics
extracted from the routed wires.

.. list-table::
   :header-rows: 1
   :widths: 50 20 20

   * - Figure
     - Value
     - Limit
   * - DRC, antenna and unrouted violations
     - 0
     - 0
   * - Worst setup slack (ns)
     - 1.12 (slow)
     - at least 0
   * - Worst hold slack (ns)
     - 0.097 (fast)
     - at least 0

The flow's clocks are ref_clk at 100 ns and osc_clk at 6.0 ns, asynchronous
to each other. The prescaled oscillator is at most 650 MHz / 4 = 162.5 MHz.
The violation count is the router's last pass with the antenna and unrouted
counts. The router's fresh check of the final database (drc_recheck_markers)
reports one marker, a short li1 overlap at the output pin of a clock-tree
buffer (clkbuf_4_13_0_ref_clk), which is not in that count. Magic's full
rules found no error in a 2 um box around it in the same run's GDS. No
other check of the whole GDS was made.

Gain steps
----------

g0 and g1 select the gain step g = 2 g1 + g0. Each step below full gain
steers half of the remaining common-gate current into vdd through the twins
of the steering stage, so the current that reaches the cascode is 8, 4, 2 or
1 units of 8. The input devices always see eight conducting units, so the
input match, the tank's load and the centre frequency stay where they are,
and the receive power is the same at every step. In test mode, or with EN
low, every group steers to the cascode and the pins are ignored.

The table gives each step's figures at code 128 from gain_steps in `signoff
run signoff/beatank.toml` on the circuit of commit 16e940c, on transistors
with the drawn blocks extracted. Gain is the loss from full gain at the
centre, and NF is from .noise at that step's centre with the source at 290 K.
gain_steps gives the worst S11 and the least rejection over the four steps, so
those are given as bounds at steps 1 to 3.

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 12 22

   * - Figure at code 128
     - g = 0
     - g = 1
     - g = 2
     - g = 3
     - Worst of four corners, any code
   * - Gain below full gain, tt (dB)
     - 0
     - 6.18
     - 12.23
     - 18.26
     - step within 0.29 dB of 6.02 dB a step (ss_cold, code 0)
   * - Gain at centre, tt (dB)
     - 26.5
     - 20.4
     - 14.3
     - 8.29
     - 3.1 at g = 3 (ss_hot, code 255)
   * - NF, tt (dB)
     - 3.84
     - 7.13
     - 10.74
     - 14.80
     - 17.0 at g = 3 (ss_hot, code 255)
   * - Worst S11, 200 to 512 MHz, tt (dB)
     - -16.0
     - -15.9 or better
     - -15.9 or better
     - -15.9 or better
     - -13.4 (ff_cold)
   * - Rejection 20 % above centre, tt (dB)
     - 16.6
     - 16.6 or more
     - 16.6 or more
     - 16.6 or more
     - 15.0 (ff_cold, code 0)
   * - Centre move from full gain (%)
     - 0
     - under 0.01
     - under 0.01
     - under 0.01
     - 0.15 (ss_hot, code 0)

P1dB and the safe input at every step come from p1db (g = 0), p1db_step1,
p1db_step2 and p1db_low (g = 3) in `signoff run signoff/beatank.toml` on the
circuit of commit 16e940c, on transistors with the drawn blocks extracted. The
four benches share one deck, whose source steps through twelve powers, raised
by 6 dB for each step below full gain. The second power lies 16 dB above the
first and is held for 200 ns, so that the tank settles before its window, and
the rest for 100 ns each. The safe input is the available power at which a
probed terminal pair first reaches 1.98 V, and it is lowest at ff_cold at
every step and code. Each figure is the worst of the four corners.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Worst of four corners (dBm)
     - g = 0
     - g = 1
     - g = 2
     - g = 3
   * - P1dB, code 0
     - -11.4 (ss_hot)
     - -7.2 (ff_cold)
     - -2.7 (ff_cold)
     - -5.5 (ff_cold)
   * - P1dB, code 128
     - -7.1 (ss_hot)
     - -4.8 (ss_hot)
     - -6.0 (ss_hot)
     - -6.6 (ss_hot)
   * - P1dB, code 255
     - -7.2 (ss_hot)
     - -6.2 (ss_hot)
     - -6.7 (ss_hot)
     - -6.5 (ss_hot)
   * - Safe input, code 0
     - -20.3
     - -14.1
     - -7.8
     - -4.6
   * - Safe input, code 128
     - -15.8
     - -9.4
     - -4.6
     - -4.6
   * - Safe input, code 255
     - -13.3
     - -6.6
     - -4.6
     - -4.6

A step settles within 0.13 us (step_settle, ss_cold, code 128, full gain to
g = 3 and back, with a -40 dBm tone at the centre, tone amplitude within
0.5 dB of its final value). The model bench gives every code's gain at every
step from the input stage simulated at each step, and its steps meet the
transistors at code 128 within 0.001 dB at every corner.

Use with an AGC
~~~~~~~~~~~~~~~

Each step lowers the tank's swing by 6 dB, and with it the voltage on the
devices on the tank, so each step raises the safe input by 6 dB or more
while a device on the tank sets it. The steering stage does not gain from a
step, because the twins' drains sit at vdd and the common-gate drains below
them swing with the input whatever the step. At ff_cold, where vdd is
highest, it reaches 1.98 V near -4.6 dBm, and it sets the safe input from
g = 2 at codes 128 and 255 and at g = 3 at every code. g = 3 therefore adds
3.2 dB of rating over g = 2 at code 0 and none at codes 128 and 255.

A lower step does not keep the input out of compression. The steering sits
behind the common-gate device, whose signal current clips at its bias at
every step. At codes 128 and 255, P1dB at steps 1 and 2 is never more than
3.1 dB above its full-gain value at the same corner, and at g = 3 it lies
within 1.4 dB of it. Only at code 0, where the gain is highest and the tank
compresses first at full gain (near -11 dBm), do steps 1 and 2 raise P1dB,
to -7.2 and -2.7 dBm at the worst corner, before the input stage sets it
again at g = 3 (-5.5 dBm). An AGC that steps down under a strong signal protects the
devices, but the signal compresses at the input as it would at full gain.

An AGC can take the step from the wanted signal's available power at the
pins as below. Each step's upper level lies at least 6 dB under that step's
own safe input at its worst code and corner, and the levels are 6 dB apart,
as the steps are.

.. list-table::
   :header-rows: 1
   :widths: 30 14 22 34

   * - Wanted signal at the pins
     - Step
     - Gain below full gain
     - Safe input of the step, worst code and corner
   * - below -27 dBm
     - g = 0
     - 0 dB
     - -20.3 dBm (code 0)
   * - -27 to -21 dBm
     - g = 1
     - 6 dB
     - -14.1 dBm (code 0)
   * - -21 to -15 dBm
     - g = 2
     - 12 dB
     - -7.8 dBm (code 0)
   * - -15 to -11 dBm
     - g = 3
     - 18 dB
     - -4.6 dBm (code 255)

Above -11 dBm the part runs within 6 dB of its absolute maximum input at
g = 3 (-4.6 dBm at ff_cold, code 255), and above -4.6 dBm it is outside its
ratings.

Absolute maximum ratings
------------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Quantity
     - Rating
     - Basis
   * - Supply vdd
     - 1.98 V
     - the kit's 1.8 V device rating
   * - Available RF input power, any code, full gain
     - -20.3 dBm
     - p1db safe_dbm at code 0, ff_cold, where the oscillator pair's drain-to-gate voltage
       first reaches 1.98 V
   * - Available RF input power, code 128, full gain
     - -15.8 dBm
     - p1db safe_dbm, worst corner (ff_cold)
   * - Available RF input power, any code, gain step 1
     - -14.1 dBm
     - p1db_step1 safe_dbm at code 0, ff_cold
   * - Available RF input power, any code, gain step 2
     - -7.8 dBm
     - p1db_step2 safe_dbm at code 0, ff_cold
   * - Available RF input power, any code, gain step 3
     - -4.6 dBm
     - p1db_low safe_dbm at ff_cold, where a steering twin's drain-source voltage first
       reaches 1.98 V
   * - Junction temperature
     - -40 to 105 C
     -

The input ratings come from p1db, p1db_step1, p1db_step2 and p1db_low in
`signoff run signoff/beatank.toml` on the circuit of commit 16e940c, on
transistors with the drawn blocks extracted. The tank swings far above the
supply before the gain compresses, so the input ratings are set by device
voltage, not by compression. safe_dbm is the available power at which the
largest probed terminal pair of a device on the tank or the input first
reaches 1.98 V.

Tuning
------

The tuning curve below is the model's, fed by block simulations at tt on
the drawn blocks extracted, with the whole circuit's centre at codes 0, 128 and 255
from the same model bench. The step to the next code falls from 1.89 % at
code 0 to 0.13 % at code 255 at tt. Over the corners it lies between
0.125 % (ff_cold, code 254) and 2.02 % (ss_cold, code 0).

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20

   * - Corner
     - Code 0 (MHz)
     - Code 255 (MHz)
     - Least step (%)
   * - tt
     - 552.9
     - 178.4
     - 0.130
   * - ss_hot
     - 537.7
     - 168.0
     - 0.135
   * - ss_cold
     - 540.6
     - 168.0
     - 0.135
   * - ff_cold
     - 568.7
     - 190.0
     - 0.125

These are model figures from `signoff run signoff/beatank.toml` on the circuit
of commit 16e940c. The model's centre meets the transistors within 0.027 % at
codes 0, 128 and 255 at every corner.

.. image:: tuning_tt.png

Code changes
~~~~~~~~~~~~

Each array switch's gate is charged and discharged by a current source in
tune_driver, each bit's current in proportion to its switch width. A switch
that turns on pulls its bottom plate from vmid to vss on its Miller plateau
at the gate current over its gate-drain capacitance, so the plate falls over
about 100 ns, ten periods of the tank or more, and the tank follows the new
capacitance without ringing. A switch that turns off leaves its plate at
vss, and the plate returns to vmid through its hold, in about 1.3 us for
bits 5 to 7, whose holds are one, two and four 200 kohm resistors. The
centre sits low until it has. The added holds of bits 6 and 7 load the tank
where those bits are off, and cost about 1.3 % of its Q at code 0. A gate that turns off takes
longer to reach the threshold than one that turns on, so a carry in test
mode connects the new bit before it disconnects the old ones, and the tank
never passes through a lower code's capacitance.

The table gives code_step and code_settle from `signoff run
signoff/beatank.toml` on the circuit of commit 16e940c, on transistors with
the drawn blocks extracted. Receive mode steps the code pins from 0 to 255 and
back at full gain with no input, through the sequencer's 1 kohm output. Test
mode starts oscillating at 127 or 191, with the array at rest since power-up,
and steps by one, as the sequencer does. The centre is taken from the tank
rung down by a short pulse at times after each edge, from the array's state
that a long run leaves there, against the final code's own centre.

.. list-table::
   :header-rows: 1
   :widths: 46 12 26 16

   * - Figure
     - tt
     - Worst of four corners
     - Limit
   * - Bottom plate fall, 10 to 90 %, of the largest bit turned on (ns)
     - 89.3
     - 80.0 (ff_cold, 127 to 128)
     - at least 50
   * - Switch gate within 1 % of the supply after an on-edge (us)
     - 0.96
     - 1.37 (ss_cold)
     - within 3.5
   * - Tank excursion after the on-edge, 0 to 255 (mV)
     - 1.3
     - 1.7 (ff_cold)
     - 150 or less
   * - Tank excursion beyond the steady swings, test-mode step (mV)
     - 0.075
     - 0.075 (tt, 191 to 192)
     - 150 or less
   * - Centre within 0.25 % of its final value after 255 to 0 (us)
     - 5.7
     - 7.5 (ss_hot)
     - 10 or less
   * - Centre within 0.25 % after 0 to 255 (us)
     - 1 or less
     - 1 or less
     - 10 or less
   * - Largest terminal-pair voltage over a step's run (V)
     - 1.78
     - 1.967 (ff_cold, 191 to 192)
     - 1.98 or less

The centre after 0 to 255 is within the band at the first probe, 1 us after
the edge, at every corner. The largest terminal pair over the test-mode
runs is the limiter's first stage, whose drain swings to its supply. An on
switch's gate-to-drain voltage, the supply plus the ripple across its on
resistance, is printed apart and reaches 1.988 V at ff_cold.

Self-test
---------

Sequence
~~~~~~~~

The sequencer is held in reset while bias_ok is low, TEST is low or EN is
high. Reset is asserted at once and released on the second rising ref_clk
edge after its cause has gone. On release the sequencer latches code_pin as
the start code, waits STARTUP cycles and until it has seen osc_clk, and then
steps through every code from the start code to 255. For each code it drives
the code, waits SETTLE cycles, counts osc_clk over WINDOW cycles, and reads
the count once the window flag has returned through its synchroniser. A
count is cleared before each window. A dead oscillator need not read 0: with
no signal on the tank the limiter rests near mid-supply, where the prescaler
ran by itself at fast, hot corners, and the count then reads above any
running code's, up to its saturation at 65,535.

.. list-table::
   :header-rows: 1
   :widths: 24 14 50

   * - Parameter
     - Value
     - Meaning
   * - STARTUP
     - 128
     - reference cycles before the first window, then until osc_clk is seen
   * - SETTLE
     - 32
     - reference cycles between a code change and its window (the code settles SETTLE + 3)
   * - WINDOW
     - 1024
     - reference cycles counted, 102.4 us at 10 MHz
   * - COUNT_MIN_ANY
     - 3840
     - least count at every code (150 MHz)
   * - COUNT_TOP_MIN
     - 13220
     - least count at code 0
   * - COUNT_BOTTOM_MAX
     - 5118
     - largest count at code 255

Each code takes SETTLE + WINDOW + 9 = 1065 reference cycles, the nine
covering the count's return through the synchroniser and the counter's
rearming. A full sweep from code 0 takes STARTUP + 256 x 1065 + SETTLE =
272,800 cycles after reset release, 27.28 ms at 10 MHz.

Checks
~~~~~~

A part passes when every count read holds all of these:

- the count is at least COUNT_MIN_ANY;
- the count is at most the previous code's count less 2;
- code 0's count, when the sweep starts at 0, is at least COUNT_TOP_MIN;
- code 255's count is at most COUNT_BOTTOM_MAX.

PASS rises at the end of the last frame slot after code 255 if every check
held, and stays low after any failure until reset. A count is off by less
than one in either direction, depending on where the window falls against
osc_clk, so the fall read between adjacent codes is more than the true step
less 2. The least true step is 6.1 counts (ff_cold, code 254 to 255, the
model's 0.125 % of 4868 counts), so a good part reads a fall of at least 5
counts, 3 more than the check needs. A good part can fail the check only if
its least true step is 3 counts or less, half of the model's least step. A
stuck code bit repeats a frequency, and two counts of one frequency differ by
at most 1, so the part fails at any window phase. The sequencer bench places
this least step at codes 254 and 255 and sets the window phases that read
it as a fall of 5, and the part passes (seq_bench from `signoff sim` at
commit a327917).

Readback
~~~~~~~~

Each code's frame is 25 bits: a start bit of 1, the 8-bit code and the 16-bit
count, MSB first. sdo changes on the rising edge of ref_clk and is sampled on
the falling edge. A frame shifts out during the following code's settle and
window, and a slot of 32 cycles after code 255 carries its frame. sdo is 0
between frames.

Tester procedure
~~~~~~~~~~~~~~~~

1. Power the part with EN and TEST low and the reference clock running at
   10 MHz.
2. Set code_pin to the start code, 0 for a full sweep.
3. Raise TEST with EN low. The bias starts (bias_ok) within the start-up
   time below, the oscillator starts, and the sweep begins. The code
   settles for SETTLE + 3 = 35 reference cycles (3.5 us) before each window,
   and the array's switch gates are within 1 % of the supply 1.37 us after a
   code edge at the slowest corner (code_step, ss_cold), a margin of 2.1 us.
4. Capture sdo on the falling edge of ref_clk, and read PASS once it rises,
   or 273,000 cycles (27.3 ms) after TEST rose, which covers the bias
   start-up, the reset release and the sweep.
5. Lower TEST to end the test. Raising EN, or lowering TEST, resets the
   sequencer at once, and the code pins pass through again.

A tester that needs a single code's frequency can start the sweep at that
code and read the first frame. The count gives the test-mode frequency as
4 x count x f_ref / WINDOW.

Guard bands
~~~~~~~~~~~

The oscillator runs slightly above the receive centre, because in test mode
the input pair is off and the oscillator pair carries its tail current. The
selftest bench measures both on transistors at codes 0, 128 and 255 at the
four corners, and at code 0 at ff_cold and 105 C: the receive centre from an
impulse through the input, and the test-mode frequency from the tank's zero
crossings over 1.1 us of the first window (osc_offset_pct, the test-mode
frequency over the receive centre, less 1).

.. list-table::
   :header-rows: 1
   :widths: 20 18 18 18

   * - Corner
     - Code 0 (%)
     - Code 128 (%)
     - Code 255 (%)
   * - tt
     - +0.735
     - +0.198
     - +0.114
   * - ss_hot
     - +0.668
     - +0.203
     - +0.136
   * - ss_cold
     - +0.842
     - +0.208
     - +0.097
   * - ff_cold
     - +0.712
     - +0.210
     - +0.136
   * - ff_cold at 105 C
     - +0.368
     -
     -

These offsets are from the selftest runs of `signoff run signoff/beatank.toml`
at commit 838de04, before the gain steps and the code5 tail step. The selftest
runs of `signoff run signoff/beatank.toml` on the circuit of commit 16e940c,
on the drawn blocks, give a largest code 0 offset of +0.764 % (ss_cold), below
the +0.842 % that the limit is derived from, so the limit was kept. A count
over the window T = WINDOW / f_ref lies within one count of f_osc T / 4, and
the reference is within 100 ppm. A part whose code 0 count is at least
COUNT_TOP_MIN then has a test-mode frequency above 4 (COUNT_TOP_MIN - 1)(1 -
100 ppm) / T, and a receive centre above that over 1.00842, the largest offset
measured:

    COUNT_TOP_MIN >= 1 + 13107.2 x 1.00842 / (1 - 100 ppm) = 13219.9, so 13220.

At code 255 the measured offsets are all positive, which would allow a count
slightly above the band edge. That is not credited, so the offset is taken
as 0:

    COUNT_BOTTOM_MAX <= 5120 / (1 + 100 ppm) - 1 = 5118.5, so 5118.

With these limits PASS implies a receive centre at or above 512 MHz at code 0
and at or below 200 MHz at code 255. A good part keeps room: the lowest
test-mode frequency at code 0 in the same selftest runs is 539.8 MHz
(ss_hot), 13,818 counts, and the highest at code 255 is 189.5 MHz (ff_cold),
4850 counts.

COUNT_MIN_ANY is 150 MHz over the window, 37.5 MHz x T = 3840, below the
lowest centre of any code at any corner (168.0 MHz, code 255, ss_hot, under
Tuning). It catches a collapsed oscillator, so it takes no guard band. A
dead one can read high instead (Sequence).

The largest count is at code 0 at ff_cold, where the test-mode frequency of
569.9 MHz in the same runs gives about 14,590 counts. The 16-bit count saturates at
65,535, which a tank at 2.56 GHz would reach.

The sequencer's routed timing is given under Electrical characteristics.

Estimated or not modelled
-------------------------

- Noise figures come from .noise in receive mode. The limiter and prescaler
  are off in receive mode, and no clocked circuit runs there, so no
  periodic noise analysis is needed. ngspice has none.
- The kit's MIM model has one global process parameter and no per-device
  mismatch. The imbalance row sees MOS mismatch and the drawn array's own
  asymmetry, not MIM unit mismatch.
- The drawn blocks are extracted for capacitance only. The input stage's
  strap resistance is computed from its squares and carried in series at
  each pin. The strap resistance of the array and of the oscillator pair,
  and the array's Q from its layout, are not in any figure.
- The bias cell, gain_driver, tune_driver, the limiter and the prescaler are
  simulated from their schematics with junction areas and estimated wire
  loads, not from a layout.
- The test-mode offsets are measured over the first microseconds of
  oscillation with short sequencer parameters. Drift of the offset over a
  102.4 us window is not simulated.
- The sequencer is simulated in RTL (Icarus, and in d_cosim with the
  transistors). Its routed netlist is timed but not simulated with the
  analog blocks.

Curves
------

The curves are made by `make main` (beatank/plots.py, from rx_ac, rx_noise,
the model bench and gain_steps at tt on the drawn blocks), here from those
benches on the circuit of commit 16e940c, and the layout pictures by `make
layout-png`.

.. image:: gain_tt.png
.. image:: s11_tt.png
.. image:: nf_tt.png
.. image:: gain_steps_tt.png
.. image:: tune_array_layout.png
.. image:: lna_cg_layout.png
.. image:: osc_pair_layout.png
