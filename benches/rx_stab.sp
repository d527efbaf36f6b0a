Beatank receive-mode ring-down after a kick into the tank
.include cells/beatank.spice
.include benches/board.spice
.include benches/pins.spice
.param gain=0

vsup vdd 0 {vdd}
ven ens 0 {vdd}
ren ens en 1k
vtest tests 0 0
rtest tests test 1k
vs emf 0 dc 0

xboard emf rf_inp rf_inn cell_inp cell_inn out_p out_n vdd 0 board
xdut cell_inp cell_inn out_p out_n en test c0 c1 c2 c3 c4 c5 c6 c7 g0 g1 osc_clk bias_ok vdd 0 beatank
xcode c0 c1 c2 c3 c4 c5 c6 c7 vdd 0 codepins code={code}
xgain g0 g1 vdd 0 gainpins gain={gain}
xclk osc_clk vdd 0 clkload

* 1 mA differential for 1 ns at 50 ns, about 40 mV of ring
ikick out_p out_n pwl(0 0 50n 0 50.01n 1m 51n 1m 51.01n 0)


* KLU for the transient, faster than the default solver on the whole circuit
.option klu
.control
set num_threads=1
op
let vbcg_v = v(xdut.vbcg)
print vbcg_v
save out_p out_n
tran 20p 260n 0 20p
let ring = abs(v(out_p)-v(out_n))
meas tran early max ring from=51n to=61n
meas tran late max ring from=241n to=251n
let decay_db = 20*log10(early/(late+1e-12))
print decay_db
.endc
.end
