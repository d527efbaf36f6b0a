Beatank input 1 dB compression at the code centre, one stepped transient
.include cells/beatank.spice
.include benches/board.spice
.include benches/pins.spice
.param ftone=250meg

* available power steps of -40 -25 -18 -13 -9 -6 -3 0 dBm, 100 ns each after the first
vamp amp 0 pwl(0 0.00632456 200n 0.00632456 200.001n 0.0355656 300n 0.0355656 300.001n 0.0796214
+ 400n 0.0796214 400.001n 0.141589 500n 0.141589 500.001n 0.224404 600n 0.224404 600.001n 0.316979
+ 700n 0.316979 700.001n 0.447744 800n 0.447744 800.001n 0.632456 900n 0.632456)
bs emfb 0 v = v(amp)*sin(2*pi*ftone*time)
vac emf emfb dc 0 ac 1

vsup vdd 0 {vdd}
ven ens 0 {vdd}
ren ens en 1k
vtest tests 0 0
rtest tests test 1k

xboard emf rf_inp rf_inn out_p out_n vdd 0 board
xdut rf_inp rf_inn out_p out_n en test c0 c1 c2 c3 c4 c5 c6 c7 osc_clk bias_ok vdd 0 beatank
xcode c0 c1 c2 c3 c4 c5 c6 c7 vdd 0 codepins code={code}
xclk osc_clk vdd 0 clkload

.control
set num_threads=1
ac lin 701 100meg 800meg
let gain = db(v(out_p)-v(out_n)) - db(v(rf_inp)-v(rf_inn))
meas ac fc_hz max_at gain
echo $&fc_hz > ftone.txt
alterparam ftone = $&fc_hz
reset

save out_p out_n emf
tran 20p 900n 0 20p
let out = v(out_p)-v(out_n)
let emf = v(emf)
meas tran swing_v max v(out_p)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata p1db.txt out emf
.endc
.end
