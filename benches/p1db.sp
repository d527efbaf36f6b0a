Beatank input 1 dB compression and device voltages at the code centre, one stepped transient
.include cells/beatank.spice
.include benches/board.spice
.include benches/pins.spice
.param gain=0
.param ftone=250meg

* available power steps of -40 -24 -21 -19 -17 -15 -13 -11 -9 -6 -3 0 dBm, 100 ns each after the first,
* raised by 6 dB for each gain step below full gain
vamp amp0 0 pwl(0 0.00632456 200n 0.00632456 200.001n 0.0399052 300n 0.0399052 300.001n 0.0563677
+ 400n 0.0563677 400.001n 0.0709627 500n 0.0709627 500.001n 0.0893367 600n 0.0893367 600.001n 0.112468
+ 700n 0.112468 700.001n 0.141589 800n 0.141589 800.001n 0.17825 900n 0.17825 900.001n 0.224404
+ 1000n 0.224404 1000.001n 0.316979 1100n 0.316979 1100.001n 0.447744 1200n 0.447744 1200.001n 0.632456
+ 1300n 0.632456)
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

.control
set num_threads=1
ac lin 701 100meg 800meg
let gain = db(v(out_p)-v(out_n)) - db(v(rf_inp)-v(rf_inn))
meas ac fc_hz max_at gain
echo $&fc_hz > ftone.txt
alterparam ftone = $&fc_hz
reset

save vdd emf out_p out_n rf_inp rf_inn cell_inp cell_inn xdut.vbcg xdut.vbcas xdut.xlna.xp xdut.xlna.xn xdut.xlna.cp xdut.xlna.cn
+ xdut.vbst xdut.s1 xdut.s2 xdut.s4 xdut.d1 xdut.d2 xdut.d4
+ xdut.xosc.gp xdut.xosc.gn xdut.xosc.tail
+ xdut.b0 xdut.b1 xdut.b2 xdut.b3 xdut.b4 xdut.b5 xdut.b6 xdut.b7
+ xdut.xarray.ap0 xdut.xarray.ap1 xdut.xarray.ap2 xdut.xarray.ap3
+ xdut.xarray.ap4 xdut.xarray.ap5 xdut.xarray.ap6 xdut.xarray.ap7
+ xdut.xarray.an0 xdut.xarray.an1 xdut.xarray.an2 xdut.xarray.an3
+ xdut.xarray.an4 xdut.xarray.an5 xdut.xarray.an6 xdut.xarray.an7
+ xdut.xlim.in_p xdut.xlim.in_n xdut.xlim.a1 xdut.xlim.a1d xdut.xlim.on_b
+ xboard.mp xboard.mn xboard.map xboard.man xboard.mbp xboard.mbn
* time step of an 80th of the tone's period
let tstep = 1/(80*fc_hz)
tran $&tstep 1300n 0 $&tstep
let out = v(out_p)-v(out_n)
let emf = v(emf)
meas tran swing_v max v(out_p)

* largest terminal-pair voltage of each device group, point by point
* the larger of a and b is (a+b+abs(a-b))/2, which ngspice takes elementwise
define larger(a, b) (a+b+abs(a-b))/2
define pair3(d, g, s) larger(larger(abs(d-g), abs(d-s)), abs(g-s))

* cascodes and common-gate devices
let cascode = larger(pair3(v(out_p), v(xdut.vbcas), v(xdut.xlna.cp)), pair3(v(out_n), v(xdut.vbcas), v(xdut.xlna.cn)))
let common_gate = larger(pair3(v(xdut.xlna.xp), v(xdut.vbcg), v(cell_inp)), pair3(v(xdut.xlna.xn), v(xdut.vbcg), v(cell_inn)))

* steering units, their gates at vbst, s1 s2 s4 or d1 d2 d4, the twins' drains at vdd
* A twin's drain and gate sit at vdd and at a driver level, neither of which the
* signal moves, so that pair reads the supply as any logic gate does and is left out.
let steering = 0*v(vdd)
foreach gate vbst s1 s2 s4
  let steering = larger(steering, larger(pair3(v(xdut.xlna.cp), v(xdut.$gate), v(xdut.xlna.xp)), pair3(v(xdut.xlna.cn), v(xdut.$gate), v(xdut.xlna.xn))))
end
foreach gate d1 d2 d4
  let twin_p = larger(abs(v(vdd)-v(xdut.xlna.xp)), abs(v(xdut.$gate)-v(xdut.xlna.xp)))
  let twin_n = larger(abs(v(vdd)-v(xdut.xlna.xn)), abs(v(xdut.$gate)-v(xdut.xlna.xn)))
  let steering = larger(steering, larger(twin_p, twin_n))
end

* oscillator pair, its tail held at vdd
let osc_pair = larger(pair3(v(out_p), v(xdut.xosc.gp), v(xdut.xosc.tail)), pair3(v(out_n), v(xdut.xosc.gn), v(xdut.xosc.tail)))

* array switches, gate b and source vss
* An on switch is kept out of the groups and reported as on_switch. Its gate
* sits at vdd against a drain that its own channel holds at vss, so it reads
* the supply plus only the ripple across its on resistance.
let array_off = 0*v(vdd)
let on_switch = 0*v(vdd)
foreach bit 0 1 2 3 4 5 6 7
  let off = v(xdut.b$bit) lt 0.5*v(vdd)
  let both = larger(pair3(v(xdut.xarray.ap$bit), v(xdut.b$bit), 0), pair3(v(xdut.xarray.an$bit), v(xdut.b$bit), 0))
  let array_off = larger(array_off, both*off)
  let on_switch = larger(on_switch, both*(1-off))
end

* limiter input devices, off in receive mode, and its input clamps, which
* on_b holds on and which count as on switches
let limiter = larger(pair3(v(xdut.xlim.a1), v(xdut.xlim.in_p), 0), pair3(v(xdut.xlim.a1d), v(xdut.xlim.in_n), 0))
let on_switch = larger(on_switch, larger(pair3(v(xdut.xlim.in_p), v(xdut.xlim.on_b), 0), pair3(v(xdut.xlim.in_n), v(xdut.xlim.on_b), 0)))

* board mixer switches, one gate at vdd and one at vss, sources returned to 0.6 V
let mixer = larger(larger(pair3(v(xboard.mp), v(vdd), v(xboard.map)), pair3(v(xboard.mn), v(vdd), v(xboard.man))), larger(pair3(v(xboard.mp), 0, v(xboard.mbp)), pair3(v(xboard.mn), 0, v(xboard.mbn))))

set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata p1db.txt out emf cascode steering common_gate osc_pair array_off limiter mixer on_switch
.endc
.end
