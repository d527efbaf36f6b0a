Beatank input 1 dB compression and device voltages at the code centre, one stepped transient
.include cells/beatank.spice
.include benches/board.spice
.include benches/pins.spice
.param gain=0
.param ftone=250meg

* available power steps of -40 -24 -21 -19 -17 -15 -13 -11 -9 -6 -3 0 dBm, 100 ns each after the
* second, which lasts 200 ns so that the tank settles from the 16 dB jump before its window,
* raised by 6 dB for each gain step below full gain
vamp amp0 0 pwl(0 0.00632456 200n 0.00632456 200.001n 0.0399052 400n 0.0399052 400.001n 0.0563677
+ 500n 0.0563677 500.001n 0.0709627 600n 0.0709627 600.001n 0.0893367 700n 0.0893367 700.001n
+ 0.112468 800n 0.112468 800.001n 0.141589 900n 0.141589 900.001n 0.17825 1000n 0.17825 1000.001n
+ 0.224404 1100n 0.224404 1100.001n 0.316979 1200n 0.316979 1200.001n 0.447744 1300n 0.447744
+ 1300.001n 0.632456 1400n 0.632456)
bamp amp 0 v = v(amp0)*pwr(10, 0.3*gain)
bs emfb 0 v = v(amp)*sin(2*pi*ftone*time)
vac emf emfb dc 0 ac 1

vsup vdd 0 {vdd}
ven ens 0 {vdd}
ren ens en 1k
vtest tests 0 0
rtest tests test 1k

xboard emf rf_inp rf_inn cell_inp cell_inn out_p out_n vdd 0 board
xdut cell_inp cell_inn out_p out_n en test c0 c1 c2 c3 c4 c5 c6 c7 g0 g1 osc_clk bias_ok vdd 0 beatank
xcode c0 c1 c2 c3 c4 c5 c6 c7 vdd 0 codepins code={code}
xgain g0 g1 vdd 0 gainpins gain={gain}
xclk osc_clk vdd 0 clkload
.save emf rf_inp rf_inn


* KLU for the transient, faster than the default solver on the whole circuit
.option klu
.control
set num_threads=1
ac lin 701 100meg 800meg
let gain = db(v(out_p)-v(out_n)) - db(v(rf_inp)-v(rf_inn))
meas ac fc_hz max_at gain
echo $&fc_hz > ftone.txt
alterparam ftone = $&fc_hz
reset

* time step of an 80th of the tone's period
let tstep = 1/(80*fc_hz)
tran $&tstep 1400n 0 $&tstep
let out = v(out_p)-v(out_n)
let emf = v(emf)
meas tran swing_v max v(out_p)

.endc

.include benches/stress.spice

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata p1db.txt out emf cascode steering common_gate osc_pair array_off limiter mixer on_switch
.endc
.end
