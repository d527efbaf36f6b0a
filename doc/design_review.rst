Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification, the plan and the locked limits. Each finding below was worked by
hand from a concrete failing case. The table gives the fix that the design
carries and the test or run that covers it. The status column says whether that
test exists in the project now.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 20 6

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - Band edges at the corners. MIM spread of +13.7/-12.7 %, junctions near ±20 % with
       temperature and the met3 bottom plate push code 255 above 200 MHz at ff_cold and code 0
       below 512 MHz at ss_hot.
     - blocks fc_top, fc_bottom, cap_ratio
     - Code 0 placed near 600 MHz and code 255 near 184 MHz at typical. The bottom plate faces the
       switch and is counted in the off capacitance.
     - rx_ac and tank_ratio at every corner
     - exists
   * - R2
     - NF at ss_hot. gm falls about 16 % at res high and 105 C while the device noise is 1.26 times
       hotter than the 290 K source.
     - risks nf
     - 5.5 mA a side. The input devices use l = 0.35 um, which keeps their flicker noise low at
       200 MHz and gives 1/(gm+gmb) of 18 ohm at typical and 21 ohm at ss_hot.
     - rx_noise at ss_hot, with the source noise taken at 290 K
     - exists
   * - R3
     - The first self-test window can open before the bias has settled, so code 0 fails on a good part.
     - risks selftest
     - bias_ok from the bias is the sequencer's reset, then a STARTUP wait and a seen osc_clk.
     - seq_bench case with an oscillator that starts 356 cycles after osc_on, which still
       passes; selftest at every corner through the sequencer
     - exists
   * - R4
     - ngspice devices are noiseless in transient and the circuit is symmetric, so the oscillator
       starts from round-off or not at all.
     - risks selftest
     - A 10 uA, 1 ns differential seed into the tank, printed by the bench.
     - selftest at every corner
     - exists
   * - R5
     - Codes 128 and 255 are reached only after hundreds of microseconds when the sweep starts at 0.
     - risks selftest
     - The sequencer latches code_pin as its start code.
     - selftest at start codes 0, 128 and 255 through the sequencer in d_cosim, which drives the
       array's code in test mode
     - exists
   * - R6
     - A 25-bit frame does not fit the settle time, and code 255 has no slot.
     - other
     - A frame shifts during the next code's settle and window, and a last slot follows code 255.
     - seq_bench decodes every frame of sweeps from codes 0, 128 and 255, the last slot included
     - exists
   * - R7
     - A dead oscillator or a stuck count LSB passes the checks.
     - other
     - COUNT_MIN_ANY on every code, a counter cleared from the ref_clk domain, WINDOW = 1024 and each
       count at least 2 below the previous one.
     - seq_bench cases with the oscillator dead from code 252 and at code 255 alone, code bit 0
       stuck on and stuck off, and steps of 1 and 2 counts; the window counter's own testbench
       for the cleared count
     - exists
   * - R8
     - Powered up with TEST high and EN low, the sequencer never sees a reset.
     - other
     - bias_ok is the power-on reset.
     - seq_reset with TEST high from time zero (unknowns = 0), and the seq_bench case of power-up
       with TEST high
     - exists
   * - R9
     - A two-leg tail gives too little swing at code 127 at ss_cold and too much at code 0 fast and hot.
     - other
     - Four tail steps from code[7:6], a limiter that works from 0.1 V, swing held under 0.65 V.
     - selftest prints the swing at every corner
     - exists
   * - R10
     - The verification plan took about 140 CPU minutes.
     - other
     - Shorter imbalance sweeps, p1db as one stepped transient, selftest as one window.
     - .ci/run prints its wall time
     - exists
   * - R11
     - In receive mode a DC-coupled cross-coupled pair conducts above about 0.37 V per side.
     - other
     - The pair's gates are coupled through MIMs and biased at vdd/2 in receive mode, with the tail
       held at vdd, so neither device turns on and no oxide sees more than vdd.
     - p1db runs
     - exists
   * - R12
     - In test mode at 1.98 V the idle cascode sees about 2.2 V.
     - other
     - vbcas goes to vdd in test mode.
     - selftest prints the cascode's peak drain-source voltage
     - exists

A second review of the plan, also by reading, added two cases.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 20 6

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - S1
     - Test mode at code 0, fast, 105 C and 1.98 V, with 0.5 V a side. The mixer's 2 pF passes
       nearly the whole swing to its switches, whose 2 kohm loads return to vss, so the on switch
       sees about 2.5 V from gate to source. No CI corner is fast and hot, and no row bounds
       device voltage.
     - other; reliability
     - The mixer loads return to 0.6 V on the board. The project's own row device_voltage runs
       selftest at ff_cold with the temperature set to 105 C, at code 0, and bounds the largest
       probed terminal pair at 1.98 V.
     - device_voltage row (1.92 V at the mixer switch in the last run)
     - exists
   * - S2
     - The PASS count limits equal the band edges but are applied to the test-mode frequency, so a
       2 % test-mode offset passes a part whose receive centre misses the band.
     - other; wrong PASS
     - COUNT_TOP_MIN = 13220 and COUNT_BOTTOM_MAX = 5118 at WINDOW = 1024, from the largest
       test-mode offset that selftest measured (+0.842 % at code 0) and one count with a reference
       within 100 ppm. The datasheet gives the derivation.
     - selftest prints osc_offset_pct at every corner; seq_bench holds a part one count outside
       each limit to a fail and one on the limit to a pass
     - exists

A review of the first cut ran the landed circuit and added these cases.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 20 6

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R13
     - The stretch P1dB is reached with the tank near 3.9 V peak. The cascode alone took the tank's
       peak, because the common-gate drains sat at 0.3 to 0.4 V, and passed 1.98 V from drain to
       source at -19 dBm at ff_cold.
     - reliability; stretch p1db reads too well
     - vbcas is at vdd in receive mode as in test mode, which puts the common-gate drains one
       cascode vgs below the supply. p1db prints the largest probed terminal pair at every step and
       safe_dbm, and the project row safe_input holds safe_dbm at -18 dBm or more at code 128.
     - p1db at every corner, gated at code 128 by the safe_input row and printed at codes 0 and
       255 by the stretch row safe_input_edges
     - exists; code 0 stays below -18 dBm, set by the oscillator pair
   * - R14
     - The input devices have 1/(gm+gmb) of 18 ohm at tt, against the 25 ohm of the
       specification's input stage.
     - departure from the block description
     - rx_ac prints rin_ohm at the centre, and the README states the departure, its reason and cost.
     - rx_ac at every corner
     - exists
   * - R15
     - NF at ss_hot and code 255 was 5.40 dB against 5.5 dB.
     - margin
     - Input devices of 384 fingers at half the current, trimmed for S11 at ff_cold, which gives
       5.15 dB there on the schematic array and 5.19 dB on the extracted one.
     - rx_noise at ss_hot on the extracted array
     - exists
   * - R16
     - The imbalance row sees only MOS mismatch, because the kit's MIM model has one global
       spread parameter and no per-device mismatch.
     - the figure reads too well
     - The README says so beside the row. The drawn array's own asymmetry enters through the
       extraction, which every bench simulates.
     - imbalance with 30 fixed-seed samples on the extracted array
     - exists

A review of the plan for the gain steps and the drawn core, by reading and
hand calculation, added these cases.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 20 6

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - G1
     - Steering at the cascode itself leaves a tank-side group with the output resistance of
       one unit held low by its conducting twin, about 1.5 kohm against a tank of 0.79 kohm at
       code 0, so the current splits by admittance and the -6 dB step comes out near -9.6 dB.
     - blocks gain_step; risks step_rej and step_fc
     - The 100 um cascode stays the only device on the tank. A steering stage of eight equal
       units of l = 0.7 um a side sits between the common-gate drain and the cascode's source,
       with the twins' drains at vdd and both on-gates at the decoupled level vbst.
     - gain_steps at codes 0, 128 and 255 at every corner (rows gain_step, step_fc, step_s11,
       step_rej); the model's steps from the simulated stage (row model_step)
     - exists
   * - G2
     - pair_loop on the pair alone divides by a tank loss that the pair does not hold.
     - the locked row cannot be measured as worded
     - The row's bench loads the drawn pair with the tank, mixer, array and cells it meets at
       code 63.
     - pair_alone in signoff/osc_pair.toml, row pair_loop, on the drawn pair: three copies of
       the circuit in test mode at code 63 in one AC deck (tail off, the tail that code 63
       selects, and the base step alone)
     - exists
   * - G3
     - The pair's loop gain had 3.5 % of margin (2.07 at ss_hot, code 63), and each 6 fF that
       drawing adds to a gate costs 1 %.
     - risks the locked row after layout
     - The coupling MIMs face the tank with their bottom plates, the estimated drawn gate
       parasitics are in the schematic, and a code5 tail step raises the loop gain at codes 32
       to 63.
     - model at every corner, loop_gain_min at least 2.15 at ss_hot
     - exists
   * - G4
     - 3 to 5 ohm of series resistance in the input's source path spends the NF margin at
       ss_hot, and a capacitance-only extraction does not see it.
     - risks nf after layout
     - A budget of 1 ohm a side in the source path and 0.5 ohm in the gate path, with the
       strap resistances carried in the board fixture.
     - The straps are computed from their squares in layout/lna_cg.tcl (0.20 ohm source path and
       0.45 ohm gate path a side) and carried as Rstp and Rstn in the board fixture; rx_noise at
       every corner on the drawn input stage (row nf)
     - exists
   * - G5
     - The plan's port list of lna_cg left out vbcas, so the always-on path's gate would have
       had only a capacitive path.
     - plan error
     - vbcas and vbst are ports of lna_cg, wired from bias in cells/beatank.spice.
     - every whole-circuit bench, which biases the cascodes through the port; LVS of the drawn
       stage and cg_alone, which biases it from the bias cell
     - exists

A run of the signed-off circuit (the whole CI in a clean clone, every code on
transistors at three corners, a receive-test-receive transient, a blocker,
receive-mode stress and the self-test at a crossing) added these cases.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 20 6

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R17
     - The decrease check needs a fall of 2 counts, and a good part's fall is more than the true
       step less 2. At WINDOW = 512 the least true step was 3.05 counts (model, ff_cold, code
       254 to 255; 3.27 on transistors), so the check held by 0.05 count, and a good part with a
       slightly smaller step would fail.
     - yield; wrong FAIL
     - WINDOW = 1024, which doubles every step in counts. The least true step is 6.1 counts, so
       a good part reads a fall of at least 5. COUNT_MIN_ANY, COUNT_TOP_MIN and COUNT_BOTTOM_MAX
       are derived again (3840, 13220 and 5118). A stuck code bit still reads a fall of at most 1.
     - seq_bench, whose part with the least step read under the worst window phase must pass,
       and whose stuck-bit and dead-oscillator parts must fail; the datasheet's derivation
     - exists
   * - R18
     - doc/crossings.rst holds runs of the 60 um oscillator pair, which the circuit no longer
       has.
     - stale record
     - The crossings are run again on the drawn core (`make -k crossings` at commit 396df4a),
       and doc/crossings.rst names that run.
     - the crossing table; signoff/pending lists the rows missed at ss_hot_rc_low
     - closed

A review of the gain steps, which ran the landed circuit at the lowest step
and stepped the code in receive mode, gave these cases.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 20 6

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R19
     - A full-scale code step kicked the tank. Bit 7's gate rose in 6.1 ns and its bottom
       plate fell by vmid within one period of the tank at code 255, so 0 to 255 rang out_p
       from 1.16 to 2.87 V and put 2.12 V on the board's mixer switch at ff_cold. The self-test
       bench saw the same step when its sequencer first drove the code, and device_voltage was
       run at code 0 only, where no bit switches.
     - reliability; a device limit not gated
     - tune_driver charges and discharges every switch gate from current sources in proportion
       to the switch width, so bit 7's plate falls over ten periods of the tank or more and
       the tank follows it.
       The self-test bench holds the code from its operating point, and device_voltage and
       selftest_low_voltage run at codes 0, 128 and 255 and 0 and 255 at every corner, with
       no stretch row.
     - plate_fall, code_step, code_kick and code_kick_test at every corner; device_voltage,
       device_voltage_hot and selftest_low_voltage; the fault fast_switch_edge, caught by
       code_kick
     - exists
   * - R20
     - The AGC table rated the steps by device stress only. The input stage compresses first
       at every step, because the steering sits behind the common-gate device, whose signal
       current clips at its 2.8 mA bias. P1dB at g = 3 was about -7 dBm at ff_cold and code 128,
       as at full gain, so an AGC that steps down for a -11 dBm signal gains no linearity.
     - datasheet; a user's wrong expectation
     - The datasheet's gain-step table gives P1dB at every step and at codes 0, 128 and 255,
       and the AGC text says what a step buys (tank swing and device stress) and what it does
       not (input compression).
     - p1db at each step: p1db, p1db_step1, p1db_step2 and p1db_low print p1db_dbm at
       codes 0, 128 and 255 at every corner
     - exists
   * - R21
     - The safe input at g = 1 and g = 2 was the full-gain rating raised by 6 and 12 dB, not
       simulated. At g = 3 the steering twins set the rating, not the tank, so the ratings do
       not step by the 6 dB that the AGC table assumed.
     - datasheet figure from no run
     - safe_dbm is simulated at every step, and the AGC table is built from those runs at the
       worst code and corner, each step's upper level at least 6 dB under its own safe input.
     - rows safe_step1 (at least -15 dBm), safe_step2 (at least -9 dBm) and safe_low at codes
       0, 128 and 255 at every corner
     - exists

A review of the plan for the code steps, by reading and hand calculation,
found these cases before the work began. The plan carried each fix.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 20 6

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - C1
     - The self-test's array probe had no on/off split, so an on switch's gate at 1.98 V over
       a drain just below vss read 1.982 V at ff_cold, and a fast-edge fault could turn no
       passing item into a failing one.
     - a row that could not pass, a fault that could not be caught
     - The self-test and code-step benches take p1db's probes from benches/stress.spice, every
       off bit of both halves against 1.98 V and an on switch printed as on_switch_max_v. A kick
       row measures the tank's excursion.
     - code_step, code_kick; the fault fast_switch_edge, caught by code_kick
     - exists
   * - C2
     - A slow gate does not make the plate fall slowly: on the Miller plateau the plate slews at
       the gate current over cgd, so a gate-rise row would pass while the tank is still kicked.
     - the fix would not work; its row would not see it
     - The row is on the plate, measured with the drawn array: bit 7's plate falls over at
       least 50 ns at every corner.
     - plate_fall
     - exists
   * - C3
     - In the self-test bench the code arrived at the start of the run, while the receive
       centre was recorded from 20 ns, so with slow plates the record would ring a tank still
       near code 0.
     - breaks a locked row
     - The bench's code lines take the code pins until 2 ns, so the array holds its code from
       the operating point.
     - selftest at codes 0, 128 and 255
     - exists
   * - C4
     - The product's own steps, one code up in test mode from plates rested since power-up, were
       not run by any bench.
     - the product's own steps untested
     - code_step runs test mode from 127 and 191, oscillating, stepped to 128 and 192. These
       runs showed that a fast turn-off took the tank through code 0 and stopped the
       oscillation, so the turn-off is current-sourced too, and a carry makes before it breaks.
     - code_step, code_kick_test and plate_fall at start codes 127 and 191
     - exists
   * - C5
     - After a switch turns off, its plate recovers to vmid through its hold with a time
       constant near 5 us for bit 7, and the centre sits several percent low meanwhile.
     - a settling row that would pass while retuning takes longer
     - code_settle probes the centre by ringing the tank from the array's state at times after
       each edge. Bits 6 and 7 have two and four holds in parallel.
     - code_settle
     - exists

A run of the tank ratio at the crossings gave this case.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 20 6

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R25
     - Slow devices with low passives at 1.62 V gave a tank ratio of 7.79 to 7.84: slow
       junctions load code 0, low MIMs set code 255.
     - margin
     - Unit switch 22 um, not 24 um.
     - cap_ratio_crossed (make crossing-tank_ratio)
     - closed

Departures from the plan
------------------------

These parts of the built design differ from the plan and were not reviewed
again. The steering stage puts about 0.28 pF on each common-gate drain
against the plan's 0.1 pF, because units of l = 0.7 um are needed for the
steps to follow the widths (the design notes give the attempts). Its cost
was looked for and not found: in the sign-off run at commit 0c3b206 NF at
ss_hot and code 255 is 5.13 dB against 5.19 dB before, and S11 is better at
every corner, because the input devices' reference now sees their drain
voltage. The bias reference of the input
devices is held at that drain voltage by a copy of a steering unit, and vbst
comes from the bias cell, one steering vgs above a resistor drop. The
oscillator pair is 150 um with a base tail step of 0.85 mA, so
that the model's loop gain holds 2 at code 63 at ss_hot, and it adds about
0.25 pF a side against the plan's 60 fF. The design notes give the attempts.
The sequencer's window is 1024 reference cycles against the plan's 512, for
the margin of the decrease check (R17). A full self-test sweep takes 272,800
reference cycles against the plan's 139,424, because of that window and
because each code also spends nine cycles on the count's return and the
counter's rearming.
