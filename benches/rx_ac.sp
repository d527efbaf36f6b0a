Beatank receive AC response at one code
.include cells/beatank.spice
.include benches/board.spice
.include benches/pins.spice
.param gain=0

vsup vdd 0 {vdd}
ven ens 0 {vdd}
ren ens en 1k
vtest tests 0 0
rtest tests test 1k
vs emf 0 dc 0 ac 1

xboard emf rf_inp rf_inn cell_inp cell_inn out_p out_n vdd 0 board
xdut cell_inp cell_inn out_p out_n en test c0 c1 c2 c3 c4 c5 c6 c7 g0 g1 osc_clk bias_ok vdd 0 beatank
xcode c0 c1 c2 c3 c4 c5 c6 c7 vdd 0 codepins code={code}
xgain g0 g1 vdd 0 gainpins gain={gain}
xclk osc_clk vdd 0 clkload

.control
set num_threads=1
op
let vbcg_v = v(xdut.vbcg)
let idd_ma = -i(vsup)*1000
print vbcg_v idd_ma
ac lin 701 100meg 800meg
let out = v(out_p)-v(out_n)
let pin = v(rf_inp)-v(rf_inn)
let term = v(xboard.term_p)-v(xboard.term_n)
let emf = v(emf)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata rx_ac.txt out pin term emf
.endc
.end
