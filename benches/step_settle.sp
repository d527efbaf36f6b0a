Beatank gain step settling: a tone at the code 128 centre, gain from full to the lowest step and back
.include cells/beatank.spice
.include benches/board.spice
.include benches/pins.spice
.param ftone=250meg

* powered and enabled from the start, a -40 dBm tone (6.32 mV peak emf into 50 ohm)
vsup vdd 0 {vdd}
ven ens 0 {vdd}
ren ens en 1k
vtest tests 0 0
rtest tests test 1k
vs emf 0 dc 0 ac 1 sin(0 6.325m {ftone})

* both gain pins rise at 0.3 us and fall at 1.3 us, through 1 kohm with 1 ns edges
vg gs 0 pwl(0 0 0.3u 0 0.301u {vdd} 1.3u {vdd} 1.301u 0)
rg0 gs g0 1k
rg1 gs g1 1k

xboard emf rf_inp rf_inn cell_inp cell_inn out_p out_n vdd 0 board
xdut cell_inp cell_inn out_p out_n en test c0 c1 c2 c3 c4 c5 c6 c7 g0 g1 osc_clk bias_ok vdd 0 beatank
xcode c0 c1 c2 c3 c4 c5 c6 c7 vdd 0 codepins code={code}
xclk osc_clk vdd 0 clkload


* KLU for the transient, faster than the default solver on the whole circuit
.option klu
.control
set num_threads=1

* centre from a small-signal sweep at full gain
ac lin 701 100meg 800meg
let gain = db(v(out_p)-v(out_n)) - db(v(rf_inp)-v(rf_inn))
meas ac fc_hz max_at gain
echo $&fc_hz > ftone.txt
alterparam ftone = $&fc_hz
reset

save out_p out_n xdut.vbst
* time step of an 80th of the tone's period
let tstep = 1/(80*fc_hz)
tran $&tstep 2.3u 0 $&tstep
let out = v(out_p)-v(out_n)
let vbst = v(xdut.vbst)
meas tran vbst_dip_v min v(xdut.vbst) from=0.3u to=0.8u
meas tran vbst_v find v(xdut.vbst) at=0.29u
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata step_settle.txt out vbst
.endc
.end
