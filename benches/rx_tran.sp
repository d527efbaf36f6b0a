Beatank whole receive path from power-up, tone at the code 128 centre
.include cells/beatank.spice
.include benches/board.spice
.include benches/pins.spice
.param gain=0
.param ftone=250meg rxcode=128 powered=1

* supply ramp, then enable, then a -40 dBm tone (6.32 mV peak emf into 50 ohm)
* powered=1 holds both at their final level for the sweep that finds the centre
vsup vdd 0 pwl(0 {powered*vdd} 1u {vdd})
ven ens 0 pwl(0 {powered*vdd} 1.2u {powered*vdd} 1.201u {vdd})
ren ens en 1k
vtest tests 0 0
rtest tests test 1k
vs emf 0 dc 0 ac 1 sin(0 6.325m {ftone})

xboard emf rf_inp rf_inn cell_inp cell_inn out_p out_n vdd 0 board
xdut cell_inp cell_inn out_p out_n en test c0 c1 c2 c3 c4 c5 c6 c7 g0 g1 osc_clk bias_ok vdd 0 beatank
xcode c0 c1 c2 c3 c4 c5 c6 c7 vdd 0 codepins code={rxcode}
xgain g0 g1 vdd 0 gainpins gain={gain}
xclk osc_clk vdd 0 clkload


* KLU for the transient, faster than the default solver on the whole circuit
.option klu
.control
set num_threads=1

* centre from a small-signal sweep at the powered operating point
ac lin 701 100meg 800meg
let gain = db(v(out_p)-v(out_n)) - db(v(rf_inp)-v(rf_inn))
meas ac fc_hz max_at gain
echo $&fc_hz > ftone.txt
alterparam ftone = $&fc_hz
alterparam powered = 0
reset

save out_p out_n rf_inp rf_inn vdd vsup#branch bias_ok
tran 50p 4u 3.4u 50p
let out = v(out_p)-v(out_n)
let pin = v(rf_inp)-v(rf_inn)
let supply_power = -v(vdd)*i(vsup)
meas tran bias_ok_v min v(bias_ok) from=3.4u to=4u
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata rx_tran.txt out pin supply_power
.endc
.end
