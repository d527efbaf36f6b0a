Corner crossings
================

The four sign-off corners move devices, passives, supply and temperature
together. Four crossings are run outside CI, with `make crossings` (the
corners are defined in benches/crossings.toml), to find a block that only
fails when they move apart. The first three run the shortest bench of every
block: rx_ac at codes 0 and 255, rx_noise at code 255, selftest at codes 0
and 255 at full gain and the crossing's own temperature, gain_steps at code
128, bias_start, and the limiter and prescaler block bench. tank_ratio runs
at ss_hot_rc_low and ss_cold_rc_low, where slow devices meet low passives,
and its row cap_ratio_crossed holds the tank capacitance ratio there at 8 or
more. `make -k crossings` runs them, each bench as its own target, so that a
missed row stops no other bench.

.. list-table::
   :header-rows: 1
   :widths: 16 12 8 8 14

   * - Crossing
     - Devices
     - Supply (V)
     - Temperature (C)
     - Resistors and capacitors
   * - ff_hot_low
     - ff
     - 1.62
     - 105
     - low
   * - ss_hot_rc_low
     - ss
     - 1.62
     - 105
     - low
   * - ss_cold_rc_low
     - ss
     - 1.62
     - -40
     - low
   * - ff_cold_rc_high
     - ff
     - 1.98
     - -40
     - high

Results
-------

Every figure below comes from one run of the benches of `make -k crossings`
(JOBS=4) on the circuit of commit 16e940c, with the tuning array, the input
stage, the oscillator pair and the gain driver simulated from their
extraction (Magic, capacitance only, parallel devices merged), the input
stage's strap resistance in the board fixture, and every other cell from
its schematic. Rows that a crossing misses are marked, and signoff/pending
lists them.

.. list-table::
   :header-rows: 1
   :widths: 34 12 12 12 14

   * - Figure
     - ff_hot_low
     - ss_hot_rc_low
     - ff_cold_rc_high
     - Limit
   * - Centre at code 0 (MHz)
     - 562.4
     - 544.9
     - 562.3
     - at least 512
   * - Centre at code 255 (MHz)
     - 190.0
     - 190.0
     - 168.0
     - at most 200
   * - Gain, least over codes 0 and 255 (dB)
     - 23.9
     - 13.2
     - 22.3
     - at least 12
   * - Rejection, least (dB)
     - 15.1
     - 14.3
     - 15.1
     - at least 10
   * - Worst S11, worse code (dB)
     - -15.80
     - -5.59 (missed)
     - -19.24
     - -10 or better
   * - Input resistance, codes 0 / 255 (ohm)
     - 19.3 / 20.5
     - 23.0 / 58.9
     - 22.3 / 23.2
     -
   * - NF at code 255 (dB)
     - 4.45
     - 8.17 (missed)
     - 3.49
     - at most 5.5
   * - Gain step gap, code 128 (dB)
     - 0.38
     - 1.63 (missed)
     - 0.15
     - at most 0.5
   * - Worst S11 at any gain step, code 128 (dB)
     - -15.31
     - -5.76 (missed)
     - -19.24
     - -10 or better
   * - Self-test count error, worse code (%)
     - 0.41
     - 0.40
     - 0.81
     - within 5
   * - Self-test swing a side, codes 0 / 255 (V)
     - 0.64 / 0.53
     - 0.82 / 0.61
     - 0.28 / 0.24
     -
   * - Largest test-mode terminal pair, codes 0 / 255 (V)
     - 1.61 / 1.61
     - 1.78 / 1.62
     - 1.97 / 1.97
     - at most 1.98
   * - Bias start-up (us)
     - 1.24
     - 1.30
     - 1.47
     - at most 10
   * - Receive supply current, code 0 (mA)
     - 8.39
     - 11.07
     - 4.11
     -
   * - Limiter and prescaler working, idle current (uA)
     - yes, 0.91
     - yes, 0.02
     - yes, 0.0009
     -

The tank capacitance ratio from tank_ratio in the same run:

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 12 12

   * - Crossing
     - Centre, code 0 (MHz)
     - Centre, code 255 (MHz)
     - Ratio
     - Limit
   * - ss_hot_rc_low
     - 544.9
     - 190.0
     - 8.23
     - at least 8
   * - ss_cold_rc_low
     - 546.8
     - 190.0
     - 8.29
     - at least 8

Observations
------------

At ss_hot_rc_low the input stage leaves saturation. The low resistors raise
the constant-gm reference, and with slow devices at 105 C the receive
current is 11.1 mA against 6.4 mA at tt. At 1.62 V the cascode's source then
sits near 0.6 V, and a steering unit needs a vdsat of about 0.6 V at that
current, so the common-gate drains fall to a few tens of millivolts and the
input devices work in their linear region. An operating point of the
schematic stage at this crossing, with the input devices' bias of 2.8 mA
at tt (a scratch run, not kept), gave 5.5 mA a side, 0.59 V on the cascode's
source and 59 mV on the common-gate drain. The input resistance then follows the
tank (23.0 ohm at code 0, 58.9 ohm at code 255), and S11, NF and the gain
steps are missed at that crossing. The same crossing passed on the circuit
of commit 873a33e, before the steering stage took part of the headroom. The
input devices' bias cannot be set to meet both this crossing and NF at
ss_hot (design notes, section Open observations), so the case stays on the
pending list.

The tank ratio is lowest where slow devices meet low passives. Code 0's
capacitance is mostly the off switches' junctions, which are largest with
slow devices, while code 255's is mostly MIM, which is smallest at its low
corner, and the four sign-off corners never put the two together. The unit
switch of 22 um holds the ratio above 8 at both such crossings (design
notes, section Tuning array).

At ss_hot_rc_low the oscillator swings 0.82 V a side at code 0, above the
0.65 V that the architecture allows, because the low resistors raise its
tail current too. At 1.62 V this puts at most 1.78 V across a device. At
ff_cold_rc_high the largest test-mode terminal pair, 1.97 V at both codes,
is the limiter's first stage, whose drain swings to the 1.98 V supply.
