Beatank receive AC response and noise at the four gain steps, one code
.include cells/beatank.spice
.include benches/board.spice
.include benches/pins.spice
.param step=0

vsup vdd 0 {vdd}
ven ens 0 {vdd}
ren ens en 1k
vtest tests 0 0
rtest tests test 1k
vs emf 0 dc 0 ac 1

xboard emf rf_inp rf_inn cell_inp cell_inn out_p out_n vdd 0 board
xdut cell_inp cell_inn out_p out_n en test c0 c1 c2 c3 c4 c5 c6 c7 g0 g1 osc_clk bias_ok vdd 0 beatank
xcode c0 c1 c2 c3 c4 c5 c6 c7 vdd 0 codepins code={code}
xgain g0 g1 vdd 0 gainpins gain={step}
xclk osc_clk vdd 0 clkload

* the default sparse solver is kept, because KLU breaks .noise
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
let source_v2 = 4*1.380649e-23*290*50
foreach g 0 1 2 3
  alterparam step=$g
  reset
  ac lin 701 100meg 800meg
  let out = v(out_p)-v(out_n)
  let pin = v(rf_inp)-v(rf_inn)
  let term = v(xboard.term_p)-v(xboard.term_n)
  let emf = v(emf)
  wrdata gain_steps_g{$g}.txt out pin term emf
  let gain = db(out) - db(pin)
  meas ac fc_hz max_at gain

  * noise figure at this step's centre, against the 290 K source
  noise v(out_p,out_n) vs lin 1 $&fc_hz $&fc_hz
  let nf = 10*log10(1 + inoise_spectrum^2/source_v2)
  echo "nf_g{$g}_db = $&nf"
end
.endc
.end
