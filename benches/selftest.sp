Beatank self-test: receive centre from an impulse, then one counted window in test mode
.include cells/beatank.spice
.include benches/board.spice
.include benches/pins.spice
.param gain=0

* receive mode until 290 ns, then test mode
* test rises before en falls, so that the bias never stops, and osc_on follows en
vsup vdd 0 {vdd}
ven ens 0 pwl(0 {vdd} 290n {vdd} 291n 0)
ren ens en 1k
vtest tests 0 pwl(0 0 280n 0 281n {vdd})
rtest tests test 1k

* receive centre: a 50 mV pulse of 0.3 ns from the source at 20 ns, rung down by 270 ns
* its spectrum has no null below 2.5 GHz
vs emf 0 pwl(0 0 20n 0 20.1n 50m 20.3n 50m 20.4n 0)

xboard emf rf_inp rf_inn cell_inp cell_inn out_p out_n vdd 0 board
xdut cell_inp cell_inn out_p out_n en test c0 c1 c2 c3 c4 c5 c6 c7 g0 g1 osc_clk bias_ok vdd 0 beatank
xcode p0 p1 p2 p3 p4 p5 p6 p7 vdd 0 codepins code={code}
xgain g0 g1 vdd 0 gainpins gain={gain}
xclk osc_clk vdd 0 clkload

* start seed: ngspice devices make no noise in transient, so the oscillator is
* started by 10 uA of differential current for 1 ns at the osc_on edge
iseed out_p out_n pwl(0 0 292n 0 292.01n 10u 293n 10u 293.01n 0)

* tester reference, 10 MHz through 50 ohm with 1 ns edges
vref refs 0 pulse(0 {vdd} 100n 1n 1n 49n 100n)
rref refs ref_clk 50
cref ref_clk 0 1p

* the sequencer in d_cosim, with STARTUP = 4, SETTLE = 9 and WINDOW = 16
* it latches the code pins as its start code when test mode begins and drives
* the array's code from then on; in receive mode the pins pass through it
* one threshold, so that no input passes through X, which Verilog takes as an edge
aadc [ref_clk test en bias_ok osc_clk p7 p6 p5 p4 p3 p2 p1 p0]
+ [d_ref d_test d_en d_ok d_osc d_p7 d_p6 d_p5 d_p4 d_p3 d_p2 d_p1 d_p0] adc
.model adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12
adut [d_ref d_test d_en d_ok d_osc d_p7 d_p6 d_p5 d_p4 d_p3 d_p2 d_p1 d_p0]
+ [d_pass d_sdo d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_valid
+ dc15 dc14 dc13 dc12 dc11 dc10 dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/selftest_seq.vvp"] delay=1e-12
adac [d_pass d_sdo d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_valid
+ dc15 dc14 dc13 dc12 dc11 dc10 dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0]
+ [pass sdo s7 s6 s5 s4 s3 s2 s1 s0 valid q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0] dac
.model dac dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

* the sequencer's code outputs, through an estimated 1 kohm of output cell and wire
* In receive mode the sequencer passes the pins straight through, so the array
* holds the pins' code from power-up. The co-simulation drives its outputs from
* its first event only, so the pins stand in for them until 2 ns, by when both agree.
bh0 h0 0 v = time < 2n ? v(p0) : v(s0)
bh1 h1 0 v = time < 2n ? v(p1) : v(s1)
bh2 h2 0 v = time < 2n ? v(p2) : v(s2)
bh3 h3 0 v = time < 2n ? v(p3) : v(s3)
bh4 h4 0 v = time < 2n ? v(p4) : v(s4)
bh5 h5 0 v = time < 2n ? v(p5) : v(s5)
bh6 h6 0 v = time < 2n ? v(p6) : v(s6)
bh7 h7 0 v = time < 2n ? v(p7) : v(s7)
r0 h0 c0 1k
r1 h1 c1 1k
r2 h2 c2 1k
r3 h3 c3 1k
r4 h4 c4 1k
r5 h5 c5 1k
r6 h6 c6 1k
r7 h7 c7 1k

* one transient only, because the co-simulation runs once an ngspice session
* it stops once the sequencer has read the first count; 6 us is far beyond that
* time step about 1/30 of the period expected at this code
.param tmax={55.6p*sqrt(1+0.038*code)}
.tran 10p 6u 0 {tmax}
.save rf_inp rf_inn bias_ok valid c0 c1 c2 c3 c4 c5 c6 c7
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15


* KLU for the transient, faster than the default solver on the whole circuit
.option klu
.control
set num_threads=1
echo "seed_ua = 10"
echo "seed_ns = 1"
echo "seed_at_ns = 292"
stop when v(valid) > 0.5
run

let tend = time[length(time)-1]
let valid_v = v(valid)[length(time)-1]
if valid_v < 0.5
  echo "error: the sequencer did not read its first count"
  quit 1
end
let count = 0
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bit_v = v(q$bit)[length(time)-1]
  let count = count + (bit_v gt 0.5) * 2^$bit
end
echo $&count > count.txt
let read_us = tend*1e6
print count read_us

* the code that the sequencer drove during the window
let code_driven = 0
foreach bit 0 1 2 3 4 5 6 7
  let bit_v = v(c$bit)[length(time)-1]
  let code_driven = code_driven + (bit_v gt 0.5*v(vdd)[0]) * 2^$bit
end
print code_driven

* receive-mode record for the centre, and the test-mode record for its frequency
let out = v(out_p)-v(out_n)
let pin = v(rf_inp)-v(rf_inn)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata selftest_rx.txt out pin

* start of the oscillation and its swing over the last microsecond
let vdiff = v(out_p)-v(out_n)
meas tran osc_start_s when vdiff=0.1 rise=1 from=290n
let osc_start_us = osc_start_s*1e6 - 0.292
let swing_from = tend - 1u
meas tran top max v(out_p) from=$&swing_from to=$&tend
meas tran bottom min v(out_p) from=$&swing_from to=$&tend
let swing_pk_v = (top-bottom)/2
print osc_start_us swing_pk_v

.endc

.include benches/stress.spice

.control
let vdev_max_v = vecmax(stress)
let on_switch_max_v = vecmax(on_switch)
print vdev_max_v on_switch_max_v
.endc
.end
