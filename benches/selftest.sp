Beatank self-test: receive centre from an impulse, then one counted window in test mode
.include cells/beatank.spice
.include benches/board.spice
.include benches/pins.spice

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

xboard emf rf_inp rf_inn out_p out_n vdd 0 board
xdut rf_inp rf_inn out_p out_n en test c0 c1 c2 c3 c4 c5 c6 c7 osc_clk bias_ok vdd 0 beatank
xcode c0 c1 c2 c3 c4 c5 c6 c7 vdd 0 codepins code={code}
xclk osc_clk vdd 0 clkload

* start seed: ngspice devices make no noise in transient, so the oscillator is
* started by 10 uA of differential current for 1 ns at the osc_on edge
iseed out_p out_n pwl(0 0 292n 0 292.01n 10u 293n 10u 293.01n 0)

* tester reference, 10 MHz through 50 ohm with 1 ns edges
vref refs 0 pulse(0 {vdd} 100n 1n 1n 49n 100n)
rref refs ref_clk 50
cref ref_clk 0 1p

* window counter in d_cosim, held in reset while test is low and started by bias_ok
* WINDOW = 16 and SETTLE = 4; one threshold, so that no input passes through X,
* which Verilog takes as an edge
aadc [ref_clk test osc_clk bias_ok] [d_ref d_rst d_osc d_start] adc
.model adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12
adut [d_ref d_rst d_osc d_start] [d_done dc15 dc14 dc13 dc12 dc11 dc10 dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0] counter
.model counter d_cosim simulation="ivlng" sim_args=["$ROOT/build/selftest_counter.vvp"] delay=1e-12
adac [d_done dc15 dc14 dc13 dc12 dc11 dc10 dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0] [done q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0] dac
.model dac dac_bridge out_low=0 out_high=1 t_rise=100p t_fall=100p

* one transient only, because the co-simulation runs once an ngspice session
* time step about 1/30 of the period expected at this code
.param tmax={55.6p*sqrt(1+0.038*code)}
.tran 10p 3.2u 0 {tmax}
.save vdd rf_inp rf_inn out_p out_n bias_ok done q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ xdut.xlna.xp xdut.xlna.xn xdut.vbcas xdut.xosc.gp xdut.xosc.gn xdut.xosc.tail
+ xdut.xarray.ap7 xdut.b7 xboard.mp

.control
set num_threads=1
echo "seed_ua = 10"
echo "seed_ns = 1"
echo "seed_at_ns = 292"
run

meas tran done_v find v(done) at=3.19u
if done_v < 0.5
  echo "error: the counter did not finish its window"
  quit 1
end
let count = 0
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran bit_v find v(q$bit) at=3.19u
  let count = count + (bit_v gt 0.5) * 2^$bit
end
echo $&count > count.txt
print count

* receive-mode record for the centre
let out = v(out_p)-v(out_n)
let pin = v(rf_inp)-v(rf_inn)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata selftest_rx.txt out pin

* start of the oscillation and its swing once settled
let vdiff = v(out_p)-v(out_n)
meas tran osc_start_s when vdiff=0.1 rise=1 from=290n
let osc_start_us = osc_start_s*1e6 - 0.292
meas tran top max v(out_p) from=2.2u to=3.2u
meas tran bottom min v(out_p) from=2.2u to=3.2u
let swing_pk_v = (top-bottom)/2
print osc_start_us swing_pk_v

* terminal pairs that the tank swing stresses
let cascode_vds_v = max(vecmax(v(out_p)-v(xdut.xlna.xp)), vecmax(v(out_n)-v(xdut.xlna.xn)))
let cascode_vdg_v = max(vecmax(v(out_p)-v(xdut.vbcas)), vecmax(v(out_n)-v(xdut.vbcas)))
let pair_vdg_v = max(vecmax(v(out_p)-v(xdut.xosc.gp)), vecmax(v(out_n)-v(xdut.xosc.gn)))
let pair_vds_v = max(vecmax(v(out_p)-v(xdut.xosc.tail)), vecmax(v(out_n)-v(xdut.xosc.tail)))
let pair_vgs_v = max(vecmax(v(xdut.xosc.gp)-v(xdut.xosc.tail)), vecmax(v(xdut.xosc.gn)-v(xdut.xosc.tail)))
let array_vdg_v = vecmax(abs(v(xdut.xarray.ap7)-v(xdut.b7)))
let mixer_vgs_v = vecmax(v(vdd)-v(xboard.mp))
let vdev_max_v = max(max(max(cascode_vds_v, cascode_vdg_v), max(pair_vdg_v, pair_vds_v)), max(max(pair_vgs_v, array_vdg_v), mixer_vgs_v))
print cascode_vds_v cascode_vdg_v pair_vdg_v pair_vds_v pair_vgs_v array_vdg_v mixer_vgs_v vdev_max_v
.endc
.end
