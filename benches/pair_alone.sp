Beatank oscillator pair at code 63 in test mode: loop gain from the tank's admittance with the pair's tail off and on
.include cells/bias.spice
.include build/extracted/lna_cg_merged.spice
.include cells/gain_driver.spice
.include cells/tune_driver.spice
.include cells/limiter.spice
.include build/extracted/tune_array_merged.spice
.include benches/board.spice
.include benches/pins.spice
.param code=63
.param gain=0

* the cells on the tank as the top level connects them, with the pair's
* itail and code5 brought out so that one copy can have its tail off and
* another its code5 step held off
.subckt tank_load rf_inp rf_inn out_p out_n en test c0 c1 c2 c3 c4 c5 c6 c7 g0 g1
+ bias_itail pair_itail b5 pair_code5 vdd vss
xbias en test bias_itail vbcg vbcas vbst rx_on osc_on bias_ok vdd vss bias
xlna rf_inp rf_inn out_p out_n vbcg vbcas vbst s1 s2 s4 d1 d2 d4 vdd vss lna_cg
xgain g0 g1 rx_on vbst s1 s2 s4 d1 d2 d4 vss gain_driver
xdrv c0 c1 c2 c3 c4 c5 c6 c7 b0 b1 b2 b3 b4 b5 b6 b7 vmid vdd vss tune_driver
xarray out_p out_n b0 b1 b2 b3 b4 b5 b6 b7 vmid vss tune_array
xosc out_p out_n pair_itail pair_code5 b6 b7 osc_on vdd vss osc_pair
xlim out_p out_n osc_on lim_out vdd vss limiter
.ends tank_load

* test mode, the source at rest
vsup vdd 0 {vdd}
ven ens 0 0
ren ens en 1k
vtest tests 0 {vdd}
rtest tests test 1k
vs emf 0 0
xcode c0 c1 c2 c3 c4 c5 c6 c7 vdd 0 codepins code={code}
xgain g0 g1 vdd 0 gainpins gain={gain}

* tail off: itail at vss, so that the tank keeps only its own loss
xboard_off emf inp_off inn_off cinp_off cinn_off op_off on_off vdd 0 board
xoff cinp_off cinn_off op_off on_off en test c0 c1 c2 c3 c4 c5 c6 c7 g0 g1 0 0 b5_off b5_off vdd 0 tank_load

* tail on, with the step that code 63 selects
xboard_on emf inp_on inn_on cinp_on cinn_on op_on on_on vdd 0 board
xon cinp_on cinn_on op_on on_on en test c0 c1 c2 c3 c4 c5 c6 c7 g0 g1 it_on it_on b5_on b5_on vdd 0 tank_load

* tail on, code5 step held off
xboard_base emf inp_base inn_base cinp_base cinn_base op_base on_base vdd 0 board
xbase cinp_base cinn_base op_base on_base en test c0 c1 c2 c3 c4 c5 c6 c7 g0 g1 it_base it_base b5_base 0 vdd 0 tank_load

* one ampere of differential current into each tank
ioff on_off op_off dc 0 ac 1
ion on_on op_on dc 0 ac 1
ibase on_base op_base dc 0 ac 1

.control
set num_threads=1
op
ac lin 1801 150meg 600meg
let y_off = 1/(v(op_off)-v(on_off))
let y_on = 1/(v(op_on)-v(on_on))
let y_base = 1/(v(op_base)-v(on_base))
let b_off = imag(y_off)
let g_off = real(y_off)
let g_on = real(y_on)
let g_base = real(y_base)

* the resonance at code 63 is where the tank's susceptance, tail off, rises through zero
meas ac fres when b_off=0 rise=1
meas ac goff find g_off at=$&fres
meas ac gon find g_on at=$&fres
meas ac gbase find g_base at=$&fres
let loop_gain = (goff - gon) / goff
let loop_gain_base = (goff - gbase) / goff
let fres_mhz = fres / 1e6
let goff_ms = goff * 1e3
let gon_ms = gon * 1e3
print fres_mhz goff_ms gon_ms loop_gain loop_gain_base
.endc
.end
