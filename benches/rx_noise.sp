Beatank noise figure at the receive centre of one code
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

* the default sparse solver is kept, because KLU breaks .noise
.control
set num_threads=1
ac lin 701 100meg 800meg
let gain = db(v(out_p)-v(out_n)) - db(v(rf_inp)-v(rf_inn))
meas ac fc_hz max_at gain
let fc_mhz = fc_hz/1e6
print fc_mhz

* the board's source is noiseless, so its 290 K noise is added here
noise v(out_p,out_n) vs lin 1 $&fc_hz $&fc_hz
setplot noise1
let source_v2 = 4*1.380649e-23*290*50
let nf_db = 10*log10(1 + inoise_spectrum^2/source_v2)
print nf_db

* noise figure across the band, for the datasheet
noise v(out_p,out_n) vs lin 101 150meg 650meg
setplot noise2
let nf = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata nf_sweep.txt nf
.endc
.end
