Design notes
============

Each note records a design failure met while building the circuit, its cause
and its fix. Figures are from schematic simulations at the corner named.

Input stage
-----------

Noise figure of 5.5 dB at code 128, tt.
  The first input devices (l = 0.15 um, 140 um) put a quarter of the added noise
  into flicker noise at 250 MHz. Fix: l = 0.35 um and 320 um (128 fingers of
  2.5 um), which brought the figure to about 4.1 dB at the same current.

Common-gate drains at 0.23 V at ss_cold.
  With vbcas 0.36 V above its diode, the input devices had too little
  drain-source voltage at the cold slow corner. Fix: the level resistor in the
  cascode bias was lengthened, putting vbcas 0.46 V above its diode and the
  drains near 0.3 V at ss_cold and 0.4 V at tt.

Cascode drain-source voltage above 1.98 V from -19 dBm at ff_cold.
  The cascode bias left the common-gate drains at 0.3 to 0.4 V, so under a
  large input the cascode alone took the tank's peak, and the safe input at
  code 128 was -14.7 dBm at tt and -19.8 dBm at ff_cold. A drain near half the
  supply was out of reach with a level below vdd: the cascode's vgs is about
  0.95 V once its source sits high, and the pfet that made the level was already
  out of saturation at ss_hot. Fix: vbcas is taken to vdd in receive mode as
  in test mode, and the level branch is removed. The common-gate drains now
  sit at 0.66 V at ss_hot and ss_cold, 0.85 V at tt and 1.05 V at ff_cold, and
  the cascode's peak at -17 dBm, ff_cold, fell from 2.12 V to 1.41 V. The
  oscillator pair now sets the safe input.

Noise figure of 5.40 dB at ss_hot and code 255.
  The input pair made 85 % of the output noise there, a fifth of it flicker.
  More gm at the same current was not open, because S11 at ff_cold, where
  1/(gm+gmb) is lowest, was already -12.8 dB, and the cascode change above
  took it to -11.4 dB by raising the input devices' current 6 %. Each attempt
  below widened the input devices at l = 0.35 um and trimmed their current
  (XMP22) until S11 at ff_cold came near -12.3 dB. The figures are from the
  rx_ac and rx_noise analyses run in ngspice with the sign-off corners' model
  lines, and the kept attempt was rerun through signoff.

  .. list-table::
     :header-rows: 1

     * - Attempt
       - Input devices
       - Current a side, tt
       - NF, ss_hot, worst code
       - S11, ff_cold
       - Result
     * - 1
       - 640 um, 256 fingers, one-finger reference, XMP22 12.5 um
       - 3.4 mA
       - 5.25 dB (code 255)
       - -12.4 dB
       - short of 5.2 dB
     * - 2
       - 960 um, 384 fingers, four-finger reference, XMP22 28 um
       - 2.8 mA
       - 5.15 dB (code 255)
       - -12.3 dB
       - kept
     * - 3
       - 1280 um, 512 fingers, four-finger reference, XMP22 16.8 um
       - 2.5 mA
       - 5.10 dB (code 0)
       - -12.1 dB
       - not kept

  At nearly the first cut's current (11.2 mA at tt), attempt 1 reached
  4.55 dB but put S11 at ff_cold at -8.5 dB. In attempt 3 the worst code moved
  to code 0, where the larger capacitance on the common-gate drains raised the
  cascodes' share of the noise from 2.3 % to 3.8 %, and S11 kept only 0.1 dB
  of margin. With attempt 2 the input pair makes 84 % of the output noise at
  ss_hot and code 255, of which flicker is 7 %, and the margin is 0.35 dB.
  The receive current fell from 12.2 mA to 6.0 mA at tt.

Gain steps
----------

The figures in these notes come from scratch ngspice decks on the whole
circuit with the extracted array, at the sign-off corners' model lines, with
the gain pins stepped by alterparam. The decks were not kept.

Steps 0.45 dB long at ss_cold, code 0, and gain lost at ss_hot (attempt 1).
  Units of 5 um by 0.3 um with vbst fixed 0.2 to 0.3 V below vdd. At ss_hot
  a unit's vdsat is near 0.4 V, so the common-gate drains fell to 0.12 to
  0.18 V and the gain at code 255 fell by up to 3 dB. At ss_cold the tank-side
  units sat near the knee of their output curve while the twins, with their
  drains at vdd, did not, and the current split by drain voltage as well as by
  width. The input devices also lost 9 to 17 % of their current, by barrier
  lowering, once their drains were 0.4 V lower than their reference's.

Steps up to 1.1 dB long with wider units (attempt 2).
  Units of 10 to 20 um at l = 0.3 to 0.5 um lowered vdsat, but left the
  tank-side units with less margin over it, and the error grew. It fell only
  where a unit had 0.2 V or more over its vdsat, which a fixed vbst gave at
  one corner and not at the others.

Fix (attempt 3).
  Units of 10 um by 0.7 um, whose output resistance stays far above the
  cascode's source impedance at the low steps. vbst is set one unit vgs (a
  copy at a twelfth of the width) above the drop of the reference current
  across a poly resistor, which holds the common-gate drains near 0.2 to
  0.25 V at every corner, and the reference device of the input pair has a
  copy of a unit above it, so its drain sits where the input devices' drains
  do and their current no longer depends on the drain level. The worst step
  error on these decks was 0.26 dB (ss_cold, code 0), and NF at ss_hot and
  code 255 was 5.13 dB against 5.19 dB before the steps.

Planted group 2 fault caught nothing.
  The first fault patch took g1 off the pull-down of the group 2 decode only.
  With both pull-ups off at g = 2 and 3, s2 floated and leaked to vss, so
  group 2 was dumped as in the good circuit and gain_step held. Fix: the patch
  takes g1 off both the pull-down and the pull-up, so s2 stays at vbst.

P1dB at g = 3 read several dB low at codes 128 and 255.
  p1db's source steps from -40 dBm to 16 dB higher, and its window opened
  60 ns after that jump. At codes 128 and 255 the tank had not settled from
  it, and the second power read 0.3 dB (code 128) to 0.8 dB (code 255) low
  at full gain. Where P1dB lies near the start of the list, as at g = 3, the
  bench then put the point on a line across the 16 dB: -10.5 dBm at ss_cold
  and code 128, and -13.5 dBm at code 255 (`signoff sim` of p1db_low at
  commit b9ade6c). Fix: the second power is held for 200 ns. The sign-off
  run at commit 22797f1 gives -5.3 and -5.5 dBm there, and the safe inputs
  at codes 128 and 255 within 0.04 dB of before. At code 0 they rose by up to
  0.13 dB, from the added holds of the array, which lower the tank's Q.

p1db read 1.98 V at the first step at ff_cold.
  An off twin has vdd on its drain and vss on its gate, which is 1.98 V at
  ff_cold whatever the input. That pair is a logic level, not a stress that the
  tank's swing sets, so p1db leaves a twin's drain-to-gate pair out and keeps
  its drain-source and gate-source pairs, which the common-gate drain moves.

Tuning array
------------

No model for a 1920 um switch.
  The kit's nfet_01v8 bins stop at a width near 1000 um, so ngspice found no
  model for bits 6 and 7 drawn as one device. Fix: those bits are two and four
  copies of a 960 um switch, multiplied with m and mult.

Tank ratio under 8 where slow devices meet low passives.
  The cap_ratio row held at the four sign-off corners (8.49 at ff_cold), but
  with slow devices and low resistors and capacitors at 1.62 V the tank ratio
  was 7.787 at 105 C and 7.844 at -40 C, with code 0 at 530.1 and 532.0 MHz
  and code 255 at 190.0 MHz (`make crossing-tank_ratio` at commit 93ef705).
  Code 255 is mostly MIM and falls with the MIM's low corner. Code 0 is
  mostly the off switches' junction and overlap capacitance in series with
  their units, which does not fall with the MIMs and rises with slow devices
  (the kit's n+ junction capacitance is 15 % above typical at ss). At the four
  sign-off corners low MIMs meet only fast devices. Two changes were compared
  on a scratch copy with `signoff sim`, giving the ratio at ss_hot_rc_low,
  code 0 at ss_hot, code 255 at ff_cold, the model's least loop gain at
  ss_hot and NF at ss_hot and code 0:

  - as built: 7.787, 522.8 MHz, 190.0 MHz, 2.230 and 5.296 dB;
  - unit MIM of 10.1 um instead of 9.7 um, set in the schematic and in the
    extracted netlist by hand with the drawn wiring kept, not drawn: 8.333,
    521.4 MHz, 183.0 MHz, 2.117 and 5.291 dB;
  - unit switch of 22 um instead of 24 um, drawn as two 11 um fingers and
    extracted: 8.228, 537.7 MHz, 190.0 MHz, 2.189 and 5.334 dB.

  Fix: the unit switch is 22 um. It takes capacitance off code 0, where the
  cause lies, and moves code 0 at ss_hot from 2 % to 5 % above 512 MHz, while
  the larger MIM would have taken code 0 closer to 512 MHz and the loop gain
  closer to 2. The array's Q at 300 MHz with every switch on falls from 50.0
  to 45.8 at ss_hot (array_c). No listed miss at ss_hot_rc_low worsened by
  more than 0.1 dB on the same scratch copy: the worst S11 at codes 0 and 255
  went from -5.397 to -5.588 dB, NF at code 255 from 8.163 to 8.175 dB and
  the gain step gap at code 128 from 1.637 to 1.626 dB. The NF stretch
  figure at ss_hot rose by 0.038 dB. The drawn array then gives 8.228 at ss_hot_rc_low and
  8.287 at ss_cold_rc_low (`make crossing-tank_ratio`).

Tuning array layout
-------------------

MIM too close to the exit tab of every whole column (Magic capm.11).
  Each whole column leaves the array through a met3 tab in the gap under its
  first unit, with a via2 down to the met2 strap that passes under the bottom
  dummy row. The first tab came within 0.89 um of the dummy's capm, and once
  moved to the contact side, within 1.11 um of the next column's first unit.
  Magic requires 1.34 um from a capm to metal3 of another net. Fix: the tab
  spans 11.0 to 11.62 um of the unit, which clears all three capm edges around
  it. The kit's KLayout deck passed both versions, because it writes its capm
  rules against met2 and via2.

n half placed off the centre line.
  Magic refuses a second instance of a cell at the origin of the first, and
  flipping the moved copy about its selection box put the n half 694 um off.
  Fix: the copy is placed at 2 x_c minus the sum of the half's left and right
  edges and then flipped in place, which maps x to 2 x_c - x.

Code 0 below 512 MHz and a tank ratio under 8 with the drawn array.
  In the first extraction every unit's bottom plate carried about 8.5 fF to
  vss, of which 5.9 fF lay in the switch's own source and drain stripes and
  straps (an extraction of one 64-finger switch cell alone), against the 2 fF
  that the schematic had estimated. The output carried 0.25 pF to vss. With
  30 um unit switches, array_c gave 5.86 pF at code 0 and a ratio of 8.4 at
  ff_cold, and tank_ratio and rx_ac on the whole circuit (signoff sim at the
  four corners) put code 0 at 492.3 MHz at ss_hot and the tank ratio at 7.54
  at ff_cold. Fix: the unit switch was made 24 um (two 12 um fingers, 22 um
  since the note on slow devices with low passives), which takes
  the off capacitance at code 0 to 4.98 pF at tt. The same runs then gave
  531.4 MHz at ss_hot and a ratio of 8.73 at ff_cold. The array's Q with every
  switch on fell from 63 to 50 at 300 MHz at ss_hot (array_c), about 75 at
  200 MHz, and NF at ss_hot and code 255 rose from 5.17 dB to 5.19 dB
  (rx_noise). Halving the height of the drain and source straps would have
  saved only 0.6 fF a unit and added series resistance.

Test-mode swing of 0.66 V at code 0 with the drawn array.
  The tail steps had been set on the schematic array of the first cut. With
  the extracted array the self-test at code 0, ff_cold and 105 C swung 0.66 V
  a side, above the 0.65 V that the architecture allows. The board's mixer switch then saw
  1.970 V from gate to source against the device_voltage row's 1.98 V
  (signoff run at commit 8ea00a5). Fix: the oscillator's base tail step is
  0.8 mA instead of 0.9 mA and the code6 step 0.5 mA instead of 0.4 mA, which
  leaves codes 64 to 127 and 192 to 255 as they were. selftest at the four
  corners then gave 0.58 V and 1.914 V there, and at least 0.255 V a side at
  every code and corner.

Test-mode loop gain of 1.70 at ss_hot, code 63 (model).
  The model bench gave loop_gain_min of 1.70 at ss_hot and 1.88 at ss_cold,
  both at code 63, the slow end of the base tail step, where the test-mode
  resonance has fallen from 548 MHz to 296 MHz and the tank's loss is 2.16 mS
  a side (inductor 1.19 mS, array 0.55 mS, mixer 0.41 mS) against 3.67 mS
  from the pair. The base step could not simply rise, because it sets the
  swing at code 0, ff_cold and 105 C. Attempts, each by the model at ss_hot
  and selftest at ff_cold, code 0 and 105 C, on the extracted array:

  1. Pair of 90 um with 0.29 pF coupling: loop gain 1.82.
  2. Pair of 120 um with 0.39 pF coupling: 1.91, swing 0.59 V and 1.917 V on
     the mixer switch, code 0 at 527.5 MHz at ss_hot. With the base step at
     0.9 mA as well: 2.12, but 0.67 V and 1.971 V. A pair of 180 um at
     0.8 mA gave 2.00 with code 0 at 523.6 MHz.
  3. Pair of 150 um with 0.48 pF coupling and the base step at 0.85 mA:
     2.07 at ss_hot and 2.36 at ss_cold, swing 0.63 V and 1.946 V, code 0 at
     525.5 MHz at ss_hot.

  Fix: attempt 3. The pair now adds about 0.25 pF a side against
  the architecture's 60 fF, which costs code 0 about 6 MHz at ss_hot.

Code steps
----------

The figures in these notes come from `signoff sim` of code_step and selftest
on the working tree of the change that brought the code-step bench, and from
scratch decks on the whole circuit where a note says so. The decks were not
kept.

A full-scale code step rang the tank.
  Bit 7's gate rose in 6.1 ns and its bottom plate fell by vmid in 0.83 ns at
  ff_cold, within one period of the tank at code 255, so the charge pulled
  through the MIMs rang out_p from 1.16 V to 2.87 V and put 2.12 V on the
  board's mixer switch (scratch deck, receive mode, 0 to 255). On the
  switch's Miller plateau the plate slews at the gate current over cgd, so
  a slower gate alone does not slow the plate. Fix: each output stage of
  tune_driver charges the switch gate from a pfet current source and
  discharges it through an nfet source, each bit's current in proportion to
  its switch width. Bit 7's plate now falls over 87 ns at ff_cold and 132 ns
  at ss_cold (10 to 90 %), and the kick after 0 to 255 is under 1.5 mV at
  every corner.

Narrow current sources ran the small bits' plates early.
  With every bit's source built from fingers of 0.5 um to 64 um at one
  length, bit 0's plate fell halfway 100 ns before bit 7's at ff_cold. The
  kit's pfet carries up to four times more current per micron in a single
  narrow finger than in a wide multi-finger device. Fix: bits 3 to 7 use
  fingers of 2 um (1 um for the nfet sources), two to 32 of them, and bits 0
  to 2 are set by width and length. Every plate's halfway point now lies
  within 17 % of bit 7's at ff_cold and 12 % at ss_cold.

Centre 0.27 % low 10 us after 255 to 0.
  A switch that turns off leaves its plate at 0 V, and the plate recovers to
  vmid through its hold. With one 200 kohm hold a bit, bit 7's plate took
  about 5 us, and its junction capacitance held the centre low. With bit 7's
  hold halved the centre was still 0.27 % low after 10 us at ff_cold and
  0.81 % at ss_cold (code_step probes). Fix: bits 6 and 7 have two and four
  holds in parallel, so every plate from bit 5 up recovers with about the
  same time constant, near 1.3 us. code_settle is now 4.2 us at ff_cold and
  7.7 us at ss_hot. Each hold loads the tank through its MIM, so the added
  holds cost Q where bits 6 and 7 are off. Between the sign-off runs at
  commits 396df4a and 22797f1 the gain at code 0 fell by 0.11 dB at tt
  (32.08 to 31.97 dB), about 1.3 % of the tank's Q, and the rejection at
  code 0 by 0.11 dB at ff_cold (15.25 to 15.14 dB). NF at code 0 did not
  move at tt (4.06 dB), and code 0's centre at ss_hot fell by 0.65 MHz to
  522.8 MHz with the resistors' own capacitance.

Parallel hold resistors simulated as one.
  The extracted array's four bit 7 holds came out of layout/merge_parallel.py
  as one res_high_po_0p35 instance with mult=4 and m=4. The kit's
  fixed-width wrapper passes mult to the resistor, which uses it only for
  mismatch, and ngspice does not carry m through the wrapper, so the merged
  netlist held one 200 kohm hold, and the centre's recovery did not change.
  Fix: merge_parallel keeps every resistor one an instance.

The oscillator stopped at 127 to 128 in test mode.
  With the pull-down left fast, bits 0 to 6 turned off in a few ns while bit
  7 turned on over a microsecond, so the tank passed through the
  capacitance of code 0 between the two codes. With the tail steps on the
  slow code lines the tail fell to its base step there, and the oscillation
  stopped for 0.4 us at tt. With the tail steps on the code pins instead,
  the swing rose to 0.91 V a side (2.71 V on out_p) before the oscillation
  stopped. Fix: the pull-down is a current source of the pull-up's size. A
  gate that turns off takes longer to reach the threshold from vdd than a
  gate that turns on takes from vss, so a carry makes before it breaks and
  the capacitance never falls below the lower code's. code_kick in test
  mode is now under 0.3 mV at every corner, and the tail steps stay on the
  code lines.

Steering twins at 1.9802 V in test mode at ff_cold.
  In test mode the input stage is off, its drains xp and xn sit at vss, and
  a steering twin holds vdd from drain to source. The tank's swing couples
  0.2 mV below vss onto xp, so the twin read 1.9802 V at 127 to 128 and 191
  to 192 at ff_cold, where vdd is 1.98 V. The pair reads the supply as any
  off logic gate does, and no signal drives its source. Fix: the stress
  probes report the twins with the on switches (on_switch_max_v) whenever
  vbcg is below a tenth of the supply, and with the steering units
  otherwise.

The self-test's receive record rang a tank still near code 0.
  The co-simulated sequencer drives its code outputs from its first event,
  so the array received its code at the start of the run, and the receive
  centre's pulse at 20 ns was recorded while the plates fell. The same
  step put 2.11 V on the mixer switch at code 255 and 2.05 V at code 128 at
  ff_cold, and an on switch of the array read 1.982 V against a probe that
  took it as off. Fix: the bench's code lines take the code pins until 2 ns,
  by when the sequencer drives the same code, so the array holds its code
  from the operating point. The probes are the p1db bench's, with an on
  switch kept apart. device_voltage is 1.968 V at ff_cold and code 255, set
  by the limiter's first stage, whose drain swings to its supply.

Input stage layout
------------------

Via1 not enclosed on the finger stripes (Magic via.5a and met2.5, KLayout m2.5).
  The generated devices' source and drain stripes are 0.23 um of met1, and a
  via1 of the least size is 0.26 um wide, so past the ends of the via the
  stripe did not cover it. The first build gave 9,936 such errors in Magic,
  and the steering gates' via1, with met2 starting below the via, 120 in
  Magic and 30 in KLayout (`signoff run signoff/lna_cg.toml --only drc,lvs`).
  Fix: every via1 on a stripe carries met1 and met2 of its own width 0.06 um
  past both ends, and each steering gate's met2 starts above its via.

Gate bars wider than 3 um (Magic met1.3b, KLayout m1.3ab).
  A 0.56 um met1 bar along each row's gate contacts would have taken 0.13 ohm
  of the 0.5 ohm gate budget, so the bars were first joined over each channel
  into one 5.5 um plate. Met1 that wide needs 0.28 um to other met1, and the
  source and drain stripes stop 0.14 um from it (13,920 errors in Magic, same
  command). Fix: each row has a bar of 2.16 um on one side and of 0.56 um on
  the other, both under 3 um, which gives 0.073 ohm for the bars.

Noise figure of 6.43 dB at ss_hot, code 0, on the drawn stage.
  The first layout put the sources on the outer contacts of each finger pair
  and shared every channel between the two devices. Magic's extraction
  (`signoff extract signoff/lna_cg.toml`) gave 350 fF between rf_inp and
  rf_inn, against the 30 fF a side that the schematic had estimated. Moving
  the sources to the middle of each pair cut that to 138 fF but put the
  drains of the two sides next to each other, and xp then carried 820 fF,
  365 fF of it to xn. rx_noise on the whole circuit (`signoff sim` at
  ss_hot, extracted stage) gave 6.43 dB at code 0 (526 MHz) against the
  5.5 dB limit, and 5.42 dB at code 255. Scratch ngspice runs of that deck,
  with the sign-off's settings and part of the extracted capacitors removed,
  on the layout of commit afa2de9 (drains in the middle, 5.70 dB), gave
  5.24 dB with none of them. Of the 0.46 dB, 111 fF between xp and xn
  took 0.15 dB, about 150 fF from the drains to other nets 0.10 dB, the
  coupling of each input to the drains 0.07 dB and 351 fF between the
  inputs 0.08 dB. A capacitor on the common-gate drains costs signal
  current and lets the steering units' noise through at the top of the
  band, and one to the other side's drain counts twice. The runs were not
  kept. Fix, checked the same way at each step: the drains take the middle
  of each pair (192 stripes a side), the channels alternate between the two
  devices so that no stripe passes under the other side's bus, each source
  drops through a pad to a bus over its own row's edge, the drain buses are
  0.8 um wide, the drain vias sit at the row's edge, the wide gate bars stop
  short of the drain stripes that cross them, the channels are 3 um, and the
  steering units have their sources in the middle (as the schematic's
  junctions assume), their vias at the top of the unit and 0.7 um between
  their buses. rx_noise (`signoff sim` at ss_hot, extracted stage, commit
  9d86863) then gave 5.496 dB at code 0. xp still carries 208 fF to rf_inp
  and 112 fF to vbcg, mostly the generated devices' own contact stripes next
  to their sources and gates.

Noise figure 0.009 dB under its limit with both blocks drawn.
  With the drawn input stage and oscillator pair merged, rx_noise at ss_hot
  (`signoff sim` at commit 8bcc5c7, extracted stage and pair) gave 5.491 dB
  at code 0 against the 5.5 dB limit. A noise breakdown of that run at
  524 MHz (a scratch .noise deck with per-device output, not kept) put 73 %
  of the output noise in the common-gate devices, 15 % in the steering units
  and 8 % in resistors, of which the board's strap resistors took 1.5 %, so
  neither the layout nor the straps had much left to give. Fix: the input
  devices' reference legs (xmp22 and xmp29 in the bias cell) go from 28 to
  31 um, which raises each input device from 2.8 to 3.1 mA. The same runs at
  commit 396df4a gave 5.29 dB at ss_hot and code 0 and a worst S11 of
  -13.46 dB at ff_cold, against -14.55 dB before.

MIM of 50 um by 50 um.
  The kit's generator stops cap_mim_m3_1 at 30 um on a side. Fix: each 5 pF
  decoupling capacitor is four 25 um units, two beside each end of its
  block, and the schematic lists the four units, which LVS compares one to
  one.

Oscillator pair
---------------

Test-mode loop gain of 2.00 at ss_hot with the estimated drawn gate wiring (model).
  Before the pair is drawn, its coupling MIMs were turned so that their bottom
  plates sit on the tank nodes, and the drawn parasitics were estimated in the
  schematic: 7 fF of bottom plate on each tank node, and on each gate 15 fF for
  the strap past the other device's drain and 10 fF for the gate resistor's
  heads and met1. That is the upper end of the 15 to 25 fF expected, and on the
  safe side, because the kit's resistor model already puts half of the body's
  capacitance (about 9 fF at the high capacitance corner) on the gate. Turning
  the MIMs changes nothing in simulation by itself, because the kit's MIM
  model has no bottom-plate capacitance (only the met3 and via3 series
  resistance on its second terminal), so the plate is carried as an estimated
  capacitor. The
  model bench at ss_hot gave loop_gain_min of 1.999 at code 63, against 2.073
  at commit 110bf55 (signoff sim, extracted array, the circuit of commit
  67c38f3 with the code5 step held off). Fix: a code5 step of two mirror
  units, decoded in the cell from code5 high with code6 and code7 low, so that
  codes 32 to 63 get more tail current while code 0 keeps the base step. At
  commit 476e424 the model gives 2.383 at code 63 and 2.389 at code 31 at
  ss_hot, and loop_gain_min is 2.211 at code 191. At code 0, ff_cold and
  105 C the selftest bench gives a swing of 0.629 V and 1.945 V on the mixer
  switch, against 0.63 V and 1.946 V in the sign-off run at commit 838de04.

Code5 step short of its two units at ss_hot.
  The first code5 step put two 4 um switches in series above its mirror
  device. At the ss_hot operating point they dropped 0.38 V and left the
  mirror device 0.42 V, in triode, so the step was 0.198 mA against about
  0.245 mA for two units of the base step (an operating-point deck outside
  signoff, on the cells of commit 67c38f3 with the ss_hot model lines). Fix:
  switches of 8 um, twice the code6 switch's width per milliampere, which leave
  the mirror device 0.54 V, as much as the code6 leg has, and a step of
  0.213 mA (the same deck on the cells of commit 476e424).

Oscillator pair layout
----------------------

Tail mirror of 1 um units moved the tail currents by up to 1.7 %.
  The base step (xm9, 17 um in 8 fingers) is no whole number of the
  reference's 2 um units. Drawn as 1 um units throughout (2, 17, 10, 14 and 4
  fingers), the mirror would have given a row that is the mirror image of
  itself about the reference, but an operating-point deck outside signoff,
  with the pair's drains at vdd and 100 uA into itail, gave tail currents 1.3 %
  above the schematic's at tt (0.911 mA to 0.922 mA at code 0) and 1.7 % above
  at ss_hot, where at most 1 % was allowed. Fix: the schematic keeps its sizes.
  The row holds the reference's 2 um finger, the 2 um fingers of the three
  code steps and the base step's 8 fingers of 2.125 um. The code6 and code7
  steps have odd counts, so the row cannot be symmetric. Instead each step's
  fingers are placed so that their positions, counted from the reference in
  the middle, add up to zero, which holds every ratio under a linear gradient.

Met1 below its least area on the pair's gate contacts (met1.6).
  At l = 0.15 um the kit's generator puts the poly contacts of a multi-finger
  device alternately at the top and the bottom, and the met1 of a contact that
  is not strapped is 0.067 um2 against 0.083 um2 (Magic and KLayout). Fix: a
  poly bar over the top joins each group's fingers, the top contacts are
  strapped in met1, and the unused bottom contacts, and those of the dummies,
  are grown to 0.29 um by 0.36 um.

out_n strap 0.395 um from the top plate of xc1 (met4.5b).
  Met4 wider than 3 um needs 0.4 um of space, and the coupling MIM's top-plate
  met4 is about 15 um wide. Fix: the out_n strap stops 0.12 um shorter, and its
  via3 onto the bottom plate moves with it.

make extracted-osc_pair failed once signoff/osc_pair.toml named the merged netlist.
  With extracted set, `signoff extract` writes the named netlist in place of
  Magic's, so layout/merge_parallel.py read a netlist that was already merged
  and refused it, and in a clean build the named file would not exist yet.
  Fix: the pair's own configuration simulates Magic's netlist, whose 124
  devices keep pair_alone at a few seconds a corner, and only
  signoff/beatank.toml reads the merged copy. pair_alone gave the same
  loop_gain on both netlists to six digits at every corner, which also shows
  that the merge, with vss as the source side, keeps this cell as drawn.

Planted weak base step gave no value once the pair was drawn.
  The fault osc_base_step_tenth patched the pair's schematic alone. With the
  pair drawn, signoff/beatank.toml simulates the pair's extraction and
  checks it against the schematic, so the patched copy stopped with "not an
  extraction of this cell" at every corner and caught nothing (`signoff run
  signoff/beatank.toml` at commit 396df4a). A narrower finger in the layout
  script broke its contacts, because the script places them for the 2 um
  units. Fix: tests/faults/osc_base_step_one_finger.patch draws and
  netlists the base step as one of its eight fingers, the layout still
  matches, and its build remakes the pair's layout and merged extraction.
  The model then gives a loop_gain_min of 0.48 at tt (`signoff sim` of the
  model on the patched copy).

Bias
----

gm times R fell to 0.79 at ss_cold.
  vbp sat at 0.36 V, so barrier lowering differed between the two 0.15 um core
  devices. Fix: matched cascodes hold both core drains near 0.25 V, which gives
  gm times R of 0.92 to 0.98.

Kick node driven to -0.65 V at start-up.
  The long start-up pull-up, switched by core_enb, dumped its channel charge
  onto the kick node. Fix: the long pfet stays on, the follower's drain is
  switched instead, and a 0.2 pF MIM sits on the kick node.

2.15 V across a decode device.
  Floating series nodes in the NAND and NOR were coupled below vss at logic
  edges. Fix: small keepers tie each node to the gate output while its
  rail-side device is off. A node of the core clamped the same way (x2) had
  put 2.03 V across a core device.

itail dipped to -0.3 V when its mirror leg turned on into the light pin.
  Fix: a 1 pF MIM on itail inside the cell.

No headroom for series pfet switches in the mirror legs.
  The pfet threshold is about 1.05 V at -40 C, so a series switch left the
  legs without headroom at ss and 1.62 V. Fix: the legs are switched at their
  gates, with a long nfet pass device and a pfet pull-up.

Self-test path
--------------

Five DC-coupled inverters latched at ss_cold.
  Offsets and rectification were multiplied by the subthreshold gain of about
  20 a stage. Fix: two DC-coupled gain stages, then AC coupling with a replica
  bias before the inverters.

Resistive feedback around each inverter killed the gain at ss_cold.
  The feedback resistor was comparable to 1/gm of the weakly biased inverter.
  Fix: resistor-loaded nfet gain stages in front, with a replica bias.

One shared limiter header dropped 100 mV with 100 mV of ripple.
  The inverters' switching current fed back into the gain stages through the
  supply. Fix: a 16 um header for the gain stages and a separate one for the
  inverters, which leaves about 20 mV of drop and 9 mV of ripple.

The co-simulated counter read every edge twice.
  An adc_bridge with in_low below in_high outputs X between the thresholds,
  and Verilog takes both 0 to X and X to 1 as rising edges. Fix: in_low and
  in_high are both vdd/2.

The counter's outputs stayed unknown in the self-test bench.
  Its reset was bias_ok, which is already high at the receive-mode operating
  point, so the counter never saw a reset edge. Fix: the bench holds the
  counter in reset while test is low, as the sequencer will be, and starts it
  with bias_ok.

The self-test bench lost its run to the co-simulation.
  Icarus runs once in an ngspice session, so an AC sweep before or after the
  transient re-initialised the co-simulation and failed. Fix: the receive
  centre is taken in the same transient, from the response to a short pulse
  from the source in receive mode, as the ratio of the spectra of the tank and
  pin voltages. The first pulse, 1.5 ns long, had a spectral null at 667 MHz,
  which the peak search found. It was shortened to 0.3 ns.

The bias stopped between receive and test mode.
  With en falling before test rose, both were low for 10 ns, which turned the
  core off and dropped bias_ok. Fix: in the self-test bench test rises before
  en falls. The decode keeps the oscillator off while en is high.

Sequencer
---------

COUNT_TOP_MIN set from the offsets of the 60 um oscillator pair.
  The first limit, 6602, came from a largest code 0 offset of +0.705 %. With
  the pair widened to 150 um the sign-off run at commit 838de04 measured
  +0.842 % at ss_cold, which the old limit no longer covered. Fix:
  COUNT_TOP_MIN is 6611, derived again from the new offsets.

The wrapper's output vector read one bit off in ngspice.
  The first selftest_seq declared dout one bit wider than its 27 fields, so a
  constant 0 took the MSB and every bridge node read its neighbour (start code
  128 came back as 64). d_cosim does not compare the vector width with the
  number of nodes. Fix: dout is exactly 27 bits wide, and
  tests/cases/cosim_seq.sp reads the start code and the first count back
  through the bridges.

A sequencer without the COUNT_MIN_ANY check still failed every bench case.
  With the oscillator dead from code 252, the second dead code already fails
  the decrease check, so the count floor was never the only check that could
  catch a dead part. Fix: seq_bench also kills the oscillator at code 255
  alone, where a count of 0 meets every other check.

seq_bench took 40 s.
  The oscillator model worked out the tuning law and an absolute edge time on
  every half period, and the idle copy of the model kept ticking. Fix: the
  half period is worked out only when the code or the run state changes, the
  model runs in femtosecond steps so that a plain delay loop stays within a
  small fraction of a count, and a stopped model waits for its start. The
  bench then took 15 s.

Tank model
----------

Code 127 above code 128 in the model, with each bit taken alone.
  The first model added each bit's change as measured with that bit alone
  on. At tt it put code 127 at 238.63 MHz and code 128 at 239.02 MHz, so
  monotonic read 0, while rx_ac gave 239.92 MHz at code 127. At code 255 the
  sum was 52.92 pF a side at 300 MHz against 52.30 pF simulated. The extracted
  array couples each bit's bottom-plate net to the others' (0.33 pF a half in
  all, 94 fF between bits 6 and 7). An off bit's net swings with the output
  through its MIM, so a coupling capacitor carries current while one of its
  two bits is on and the other off, and none when both are on. Each bit taken
  alone counts it once too often. Fix: the array deck also simulates every
  pair of bits, and the model adds a correction for each pair of set bits.
  The sum then misses codes 127 and 255 by 0.05 % at most, and fc_err_pct is
  0.02 % at tt.

Model gain 0.11 dB above rx_ac at code 0.
  With the output voltage the cascodes feed a little current back into the
  input devices' sources, which moves the pin voltage that the gain is taken
  against. Fix: the input stage's deck also gives the pin voltage that a
  differential output voltage makes with the source at rest (r), and the
  gain is H / (1 + r H). The model then meets the rx_ac curve within 0.001 dB
  at codes 0 and 128 at tt.

Model noise figure 0.012 dB above rx_noise at codes 128 and 255.
  The model had taken the array's noise as 4kT Re(Y). With bit 7 on, a half
  made the noise of 0.28 mS at 200 MHz against a loss of 0.35 mS, since
  the kit's switch at zero drain voltage is quieter than its loss. Fix: the
  array's noise current is simulated at code 0 and with each bit alone on.
  The model's noise figure then meets rx_noise within 0.002 dB at codes 0,
  128 and 255 at tt.

Benches
-------

A dead bias gave bias_start no value instead of a miss.
  With the start-up path open, every start-up measure failed and the deck
  quit, so the planted fault read as an error, not as a missed startup row.
  The segments were also only 6 us, under the 10 us limit. Fix: each segment
  runs 12 us, a segment that never settles counts as its whole length, and
  the bench lists the measures that may then fail.

Source noise at 317 K instead of 290 K.
  An ngspice 45 resistor given the instance parameter temp=16.85 made noise as
  if at 317 K (checked against 4kTR with a lone resistor). Fix: the board's
  source resistors are noiseless and rx_noise adds the 290 K source noise in the
  noise factor, F = 1 + v_n,in^2 / (4 k 290 K 50 ohm).

Supply ramp that did not start from zero.
  A source with both a dc value and a pwl takes the dc value for the operating
  point that starts a transient. Fix: rx_tran sets the pwl's first level by a
  parameter, at full supply for the sweep that finds the centre and at zero for
  the transient.

Self-test runs of over 14 minutes on the extracted array.
  Magic writes every switch finger and MIM unit of the array as its own
  instance, 1,684 in all, and a selftest run at tt had not finished after
  14 minutes of CPU time against about 3 minutes on the schematic. Fix: the
  whole-circuit benches simulate build/extracted/tune_array_merged.spice, which
  layout/merge_parallel.py makes from Magic's netlist by joining devices of
  one model, size and terminals into one instance with m, and keeps every
  parasitic capacitor. The same run then took 3.3 minutes. The array's own
  configuration still simulates Magic's netlist as written.

p1db found no compression up to -9 dBm.
  The input stage stays linear until the tank swing itself limits it. Fix: the
  power steps reach 0 dBm. The tank swing at the top steps is far above the
  device-voltage limit, which the bench prints as swing_v.

Planted fast_switch_edge fault no longer applied.
  tests/faults/fast_switch_edge.patch carries tune_driver's bit comments as
  context, so giving them the 22 um switch's gate widths made the patch fail
  and the sign-off's faults group fail with it (signoff run on the working
  tree of commit 16e940c). Fix: the patch carries the new comments, and the
  clean-clone CI run at commit 9dfb088 caught all five faults.

Open observations
-----------------

Safe input below -18 dBm at code 0.
  In receive mode the oscillator pair's gates sit at vdd/2 and take 80 % of
  the opposite side's swing, so its drain-to-gate voltage is vdd/2 plus 1.8
  times the swing. At code 0, where the gain is highest, it reaches 1.98 V
  at -19.3 dBm at tt and at -18.4 dBm to -20.2 dBm over the corners (p1db).
  At code 255 the safe input is -10.0 dBm to -14.1 dBm. The pair's receive
  gate bias is the place to gain it back, against its margin to conduction.

On switches in the p1db bench.
  An on switch of the array, and the limiter's input clamp, has its gate at
  vdd and a drain that its own channel holds at vss, so it reads the supply
  plus the ripple across its on resistance. p1db keeps these out of safe_dbm
  and prints them as on_switch_max_v, 2.00 V at 0 dBm at ff_cold, code 128.

Input stage out of saturation at the crossing ss_hot_rc_low.
  Slow devices at 105 C and 1.62 V with low resistors raise the constant-gm
  reference, and the input devices' current there outgrows the headroom of
  the cascode, the steering unit and the common-gate device stacked under
  vdd. On the drawn core at commit 396df4a (`make -k crossings`) S11 is
  -5.4 dB, NF at code 255 is 8.2 dB and the gain steps are 1.6 dB off, while
  the same crossing passed before the steering stage was added. The input
  devices' reference legs (xmp22 and xmp29) were tried at three widths, with
  rx_ac at the crossing and rx_noise at ss_hot and code 0 (`signoff sim` on
  a copy of commit d7e40dd):

  - 20 um: S11 -15.6 dB and NF 4.77 dB at the crossing, NF 6.08 dB at ss_hot;
  - 24 um: S11 -10.8 dB and NF 5.00 dB at the crossing, NF 5.75 dB at ss_hot;
  - 31 um, as built: S11 -5.4 dB at the crossing, NF 5.29 dB at ss_hot.

  No width meets both, because the current follows the resistor corner as
  its inverse square while NF at ss_hot needs it high with high resistors.
  A fix needs a reference whose current follows the resistors less steeply,
  or steering units with more headroom, which is a change to the drawn
  input stage. The crossing stays on signoff/pending with these figures.

Gain driver layout
------------------

The decode is one row of 22 single-finger devices, each in its own guard
ring, with the nfets on the left and the pfets on the right under one n-well
tied to vbst. Source and drain nets run on met2 lines above the row, and the
gate nets on met2 lines below it. The outputs leave the top edge on met3
straps, 1 um apart and mirrored about the row's centre, in the order of the
input stage's steering gate lines. Each s strap also lands on its own gate
line, which feeds the twin inverter.

The input stage's gate lines run on met3 across both of its halves. With the
driver placed on the input stage's centre line, each strap meets its line
within 2.5 um of that centre, so the p and n halves see the same strap
length.

=========  ======  ===========================
Port       Layer   Place
=========  ======  ===========================
s1 to d4   met3    top edge, s1 s2 s4 d1 d2 d4
g0 g1      met2    left end of their gate lines
rx_on      met2    left end of its gate line
vss        met2    left end of its line
vbst       met2    right end of its line
=========  ======  ===========================

The first build passed DRC in both decks and LVS (22 devices). Magic gives
966 um2 and 107 fF of wiring (`signoff run signoff/gain_driver.toml` at
commit 27d7764).

With the driver's merged extraction in signoff/beatank.toml, gain_steps and
step_settle at tt (`signoff sim`) give the figures of the driver's
schematic: a gain_step of 0.194 dB at code 128 in both, and a step_settle of
0.125 us in both, with vbst dipping to 1.297 V against 1.302 V.

gate_settle missed at every corner, 0.13 us to 0.21 us against 0.1 us.
  The row was run on the drawn driver and the drawn input stage, with the
  bias cell's schematic (`signoff run signoff/gain_driver.toml` at commit
  27d7764): 0.195 us at tt, 0.130 us at ss_hot, 0.212 us at ss_cold and
  0.156 us at ff_cold. The driver's schematic gives 0.188 us at tt
  (`signoff sim --schematic`), so the layout adds about 7 ns. Every line
  reaches vss or the present level of vbst within 7 ns to 17 ns (the bench's
  drive_settle_us), but each edge that charges a steering gate group draws
  its charge from vbst, which dips by about 0.1 V (7 %) at tt and takes
  close to 0.2 us to recover to within 1 %. The lines that end high follow
  vbst, and so does the row. The driver's sizes do not set this.
  More decoupling would not help. It would make the dip smaller but the
  recovery slower. The fix is a lower source impedance at vbst: four times
  the current in the bias cell's vbst branch (xmp29 w=124 nf=16, xmn30
  w=3.36 nf=2, xr5 l=7.3, so that vbst keeps its level). On a scratch copy of
  5f149c4 with that bias schematic (`signoff sim signoff/gain_driver.toml
  gate_settle` at each corner), gate_settle came out at 0.052 us at tt,
  0.030 us at ss_hot, 0.060 us at ss_cold and 0.043 us at ff_cold, for about
  0.1 mA more supply current. vbst moved by -16 mV at ss_cold, +10 mV at
  ff_cold and -6 mV at ss_hot. This change is not yet in cells/bias.spice or
  the drawn bias, and the whole circuit has not been rerun with it, so the
  row stays in signoff/pending with the figures above.

Bench operating point differed outside signoff.
  A scratch rerun of the gate_settle deck with plain ngspice gave vbst at
  1.556 V against 1.416 V in signoff's run, from the same netlist. signoff
  starts ngspice with its own start-up file (ngbehavior=hsa among other
  settings), and the bias cell's operating point depends on them. Fix:
  scratch runs set SPICE_USERINIT_DIR to the spice folder of a signoff run,
  and then give signoff's figures.

Planted group 2 fault with the drawn driver.
  tests/faults/gain_group2_stuck.patch changed the driver's schematic alone,
  which the extraction of the drawn driver would no longer match. Fix: the
  patch also moves the gates of xmn2b and xmp2b onto a vss gate line in the
  layout script, joined to the vss line on met3 left of the row, and its
  build remakes the driver's layout and merged extraction. On a patched copy,
  gain_steps at tt gave a gain_step of 9.39 dB at code 0 against 0.19 dB
  unpatched (`signoff sim`, extracted driver).
