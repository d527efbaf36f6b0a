Corner crossings
================

The four sign-off corners move devices, passives, supply and temperature
together. Three crossings are run outside CI, with `make crossings` (the
corners are defined in benches/crossings.toml), to find a block that only
fails when they move apart. Each crossing runs the shortest bench of every
block: rx_ac at codes 0 and 255, rx_noise at code 255, selftest at codes 0
and 255 at full gain and the crossing's own temperature, gain_steps at code
128, bias_start, and the limiter and prescaler block bench. `make -k
crossings` runs them, each bench as its own target, so that a missed row
stops no other bench.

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
   * - ff_cold_rc_high
     - ff
     - 1.98
     - -40
     - high

Results
-------

Every figure below comes from one `make -k crossings JOBS=4` run on the
circuit of commit 396df4a, with the tuning array, the input stage and the
oscillator pair simulated from their extraction (Magic, capacitance only,
parallel devices merged), the input stage's strap resistance in the board
fixture, and every other cell from its schematic. Rows that a crossing
misses are marked, and signoff/pending lists them.

.. list-table::
   :header-rows: 1
   :widths: 34 12 12 12 14

   * - Figure
     - ff_hot_low
     - ss_hot_rc_low
     - ff_cold_rc_high
     - Limit
   * - Centre at code 0 (MHz)
     - 547.9
     - 530.6
     - 547.9
     - at least 512
   * - Centre at code 255 (MHz)
     - 190.0
     - 190.0
     - 168.0
     - at most 200
   * - Gain, least over codes 0 and 255 (dB)
     - 24.0
     - 13.4
     - 22.4
     - at least 12
   * - Rejection, least (dB)
     - 15.4
     - 14.6
     - 15.4
     - at least 10
   * - Worst S11, worse code (dB)
     - -15.80
     - -5.41 (missed)
     - -19.25
     - -10 or better
   * - Input resistance, codes 0 / 255 (ohm)
     - 19.3 / 20.5
     - 23.8 / 58.9
     - 22.4 / 23.2
     -
   * - NF at code 255 (dB)
     - 4.44
     - 8.16 (missed)
     - 3.49
     - at most 5.5
   * - Gain step gap, code 128 (dB)
     - 0.38
     - 1.64 (missed)
     - 0.15
     - at most 0.5
   * - Worst S11 at any gain step, code 128 (dB)
     - -15.31
     - -5.76 (missed)
     - -19.25
     - -10 or better
   * - Self-test count error, worse code (%)
     - 0.50
     - 0.30
     - 0.69
     - within 5
   * - Self-test swing a side, codes 0 / 255 (V)
     - 0.65 / 0.53
     - 0.82 / 0.63
     - 0.28 / 0.24
     -
   * - Largest test-mode terminal pair, codes 0 / 255 (V)
     - 1.48 / 1.62
     - 1.66 / 1.63
     - 1.65 / 2.12
     - at most 1.98 at code 0
   * - Bias start-up (us)
     - 1.24
     - 1.32
     - 1.47
     - at most 10
   * - Receive supply current (mA)
     - 8.37
     - 11.06
     - 4.09
     -
   * - Limiter and prescaler working, idle current (uA)
     - yes, 0.91
     - yes, 0.02
     - yes, 0.0009
     -

Observations
------------

At ss_hot_rc_low the input stage leaves saturation. The low resistors raise
the constant-gm reference, and with slow devices at 105 C the receive
current is 11.1 mA against 6.3 mA at tt. At 1.62 V the cascode's source then
sits near 0.6 V, and a steering unit needs a vdsat of about 0.6 V at that
current, so the common-gate drains fall to a few tens of millivolts and the
input devices work in their linear region. An operating point of the
schematic stage at this crossing, with the input devices' bias of 2.8 mA
at tt (a scratch run, not kept), gave 5.5 mA a side, 0.59 V on the cascode's
source and 59 mV on the common-gate drain. The input resistance then follows the
tank (23.8 ohm at code 0, 58.9 ohm at code 255), and S11, NF and the gain
steps are missed at that crossing. The same crossing passed on the circuit
of commit 873a33e, before the steering stage took part of the headroom. The
input devices' bias cannot be set to meet both this crossing and NF at
ss_hot (design notes, section Open observations), so the case stays on the
pending list.

At ff_cold_rc_high and code 255 the board's mixer switch read 2.12 V from
gate to source in test mode, as it did at ff_cold. It came from the kick of
the full-scale code step that the self-test bench made when the sequencer
first drove the code, not from the steady swing (review finding R19). The
tuning driver now slows every switch's edges and the self-test bench holds
the code from its operating point, and at ff_cold the sign-off run at
commit 22797f1 gives 1.968 V at code 255 on the wider probes of
benches/stress.spice. The self-test crossings were not run again on that
circuit, so the figures of this table for them are those of commit 396df4a.

At ss_hot_rc_low the oscillator swings 0.82 V a side at code 0, above the
0.65 V that the architecture allows, because the low resistors raise its
tail current too. At 1.62 V this puts at most 1.66 V across a device.
