Beatank input stage alone, S11 at full gain through the board's input network
.include benches/board.spice
.include benches/pins.spice
.include cells/bias.spice
.include cells/gain_driver.spice

vsup vdd 0 {vdd}
ven ens 0 {vdd}
ren ens en 1k
vtest tests 0 0
rtest tests test 1k
vs emf 0 dc 0 ac 1

xboard emf rf_inp rf_inn cell_inp cell_inn out_p out_n vdd 0 board
xbias en test itail vbcg vbcas vbst rx_on osc_on bias_ok vdd 0 bias
xdut cell_inp cell_inn out_p out_n vbcg vbcas vbst s1 s2 s4 d1 d2 d4 vdd 0 lna_cg
xdrv g0 g1 rx_on vbst s1 s2 s4 d1 d2 d4 0 gain_driver
xgain g0 g1 vdd 0 gainpins gain=0

* the oscillator's tail mirror is parked off in receive mode, so its drain
* only needs a dc path
rtail itail 0 10k

.control
set num_threads=1
op
let vbcg_v = v(vbcg)
let vxp_v = v(xdut.xp)
print vbcg_v vxp_v
ac lin 321 180meg 540meg
let term = v(xboard.term_p)-v(xboard.term_n)
let emf = v(emf)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata cg_alone.txt term emf
.endc
.end
