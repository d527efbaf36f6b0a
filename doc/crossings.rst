Corner crossings
================

The four sign-off corners move devices, passives, supply and temperature
together. Three crossings are run outside CI, with `make crossings` (the
corners are defined in benches/crossings.toml), to find a block that only
fails when they move apart. Each crossing runs the shortest bench of every
block: rx_ac at codes 0, 128 and 255, rx_noise at codes 0, 128 and 255,
selftest at codes 0, 128 and 255 (and the device_voltage point at code 0 and
105 C), bias_start, and the limiter and prescaler block bench.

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

The table describes an earlier circuit, not the one on this branch. It was
made before the oscillator pair was widened to 150 um (it had a pair of
60 um), before the gain steps were added to the input stage and before the
sequencer's window became 1024 cycles. It is kept as the record of that run
until the crossings are run again on the drawn core.

Every figure below comes from one `make crossings JOBS=7` run on the
circuit of commit 873a33e, with the tuning array simulated from its extraction (Magic,
capacitance only, parallel devices merged) and every other cell from its
schematic. Every row of the specification that these benches print is met at
every crossing, except the stretch NF row at ff_hot_low and code 255 (4.61 dB
against 4.6 dB).

.. list-table::
   :header-rows: 1
   :widths: 34 12 12 12 14

   * - Figure
     - ff_hot_low
     - ss_hot_rc_low
     - ff_cold_rc_high
     - Limit
   * - Centre at code 0 (MHz)
     - 556.4
     - 537.9
     - 555.9
     - at least 512
   * - Centre at code 255 (MHz)
     - 190.3
     - 190.3
     - 168.2
     - at most 200
   * - Gain, least over codes 0, 128, 255 (dB)
     - 25.6
     - 26.4
     - 22.9
     - at least 12
   * - Rejection, least (dB)
     - 15.1
     - 15.4
     - 14.9
     - at least 10
   * - Worst S11, worst code (dB)
     - -14.26
     - -12.23
     - -19.97
     - -10 or better
   * - Input resistance at code 128 (ohm)
     - 17.5
     - 15.6
     - 21.9
     -
   * - NF at code 255 (dB)
     - 4.61
     - 4.39
     - 3.57
     - at most 5.5
   * - Self-test count error, worst code (%)
     - 0.52
     - 0.70
     - 0.59
     - within 5
   * - Self-test swing a side, codes 0 / 255 (V)
     - 0.59 / 0.50
     - 0.76 / 0.60
     - 0.25 / 0.23
     -
   * - Largest test-mode terminal pair, code 0 at 105 C (V)
     - 1.44
     - 1.58
     - 1.72
     - at most 1.98
   * - Bias start-up (us)
     - 1.08
     - 1.15
     - 1.24
     - at most 10
   * - Receive supply current (mA)
     - 7.28
     - 8.89
     - 3.74
     -
   * - Limiter and prescaler working, idle current (uA)
     - yes, 0.91
     - yes, 0.02
     - yes, 0.0009
     -

Observations
------------

At ss_hot_rc_low the low resistors raise the constant-gm reference, so the
oscillator's tail current is highest there and code 0 swings 0.76 V a side,
above the 0.65 V that the architecture allows. At 1.62 V this puts at most
1.58 V across a device, and no row is missed. The same crossing has the
lowest input resistance of the crossings (15.6 ohm) and the worst S11,
-12.23 dB.

At ff_cold_rc_high, codes 128 and 255, an on array switch has 1.981 V from
gate to drain in test mode, because its gate is at the 1.98 V supply and its
drain rings a millivolt or two below vss. The same reading appears at
ff_cold in the sign-off run. The device_voltage row is taken at code 0, where
bit 7 is off.
