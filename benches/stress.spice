* terminal-pair voltages of every device that a tank or input swing reaches
* included after a deck's analyses, so that its control lines run on their last plot
.save vdd out_p out_n cell_inp cell_inn xdut.vbcg xdut.vbcas xdut.xlna.xp xdut.xlna.xn xdut.xlna.cp xdut.xlna.cn
+ xdut.vbst xdut.s1 xdut.s2 xdut.s4 xdut.d1 xdut.d2 xdut.d4
+ xdut.xosc.gp xdut.xosc.gn xdut.xosc.tail
+ xdut.b0 xdut.b1 xdut.b2 xdut.b3 xdut.b4 xdut.b5 xdut.b6 xdut.b7
+ xdut.xarray.ap0 xdut.xarray.ap1 xdut.xarray.ap2 xdut.xarray.ap3
+ xdut.xarray.ap4 xdut.xarray.ap5 xdut.xarray.ap6 xdut.xarray.ap7
+ xdut.xarray.an0 xdut.xarray.an1 xdut.xarray.an2 xdut.xarray.an3
+ xdut.xarray.an4 xdut.xarray.an5 xdut.xarray.an6 xdut.xarray.an7
+ xdut.xlim.in_p xdut.xlim.in_n xdut.xlim.a1 xdut.xlim.a1d xdut.xlim.on_b
+ xboard.mp xboard.mn xboard.map xboard.man xboard.mbp xboard.mbn

.control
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
* With the input stage off (test mode, vbcg at vss) a twin also holds vdd against
* a source that the off stage keeps at vss and that no signal drives, so it reads
* the supply as an off logic gate does and is reported with the on switches.
let on_switch = 0*v(vdd)
let stage_off = v(xdut.vbcg) lt 0.1*v(vdd)
let steering = 0*v(vdd)
foreach gate vbst s1 s2 s4
  let steering = larger(steering, larger(pair3(v(xdut.xlna.cp), v(xdut.$gate), v(xdut.xlna.xp)), pair3(v(xdut.xlna.cn), v(xdut.$gate), v(xdut.xlna.xn))))
end
foreach gate d1 d2 d4
  let twin_p = larger(abs(v(vdd)-v(xdut.xlna.xp)), abs(v(xdut.$gate)-v(xdut.xlna.xp)))
  let twin_n = larger(abs(v(vdd)-v(xdut.xlna.xn)), abs(v(xdut.$gate)-v(xdut.xlna.xn)))
  let twins = larger(twin_p, twin_n)
  let steering = larger(steering, twins*(1-stage_off))
  let on_switch = larger(on_switch, twins*stage_off)
end

* oscillator pair, its tail held at vdd when off
let osc_pair = larger(pair3(v(out_p), v(xdut.xosc.gp), v(xdut.xosc.tail)), pair3(v(out_n), v(xdut.xosc.gn), v(xdut.xosc.tail)))

* array switches, gate b and source vss
* An on switch is kept out of the groups and reported as on_switch. Its gate
* sits at vdd against a drain that its own channel holds at vss, so it reads
* the supply plus only the ripple across its on resistance. A gate still below
* half the supply counts as off.
let array_off = 0*v(vdd)
foreach bit 0 1 2 3 4 5 6 7
  let off = v(xdut.b$bit) lt 0.5*v(vdd)
  let both = larger(pair3(v(xdut.xarray.ap$bit), v(xdut.b$bit), 0), pair3(v(xdut.xarray.an$bit), v(xdut.b$bit), 0))
  let array_off = larger(array_off, both*off)
  let on_switch = larger(on_switch, both*(1-off))
end

* limiter input devices, and its input clamps, which on_b holds on in receive
* mode, when they count as on switches
let limiter = larger(pair3(v(xdut.xlim.a1), v(xdut.xlim.in_p), 0), pair3(v(xdut.xlim.a1d), v(xdut.xlim.in_n), 0))
let clamp_on = v(xdut.xlim.on_b) gt 0.5*v(vdd)
let clamps = larger(pair3(v(xdut.xlim.in_p), v(xdut.xlim.on_b), 0), pair3(v(xdut.xlim.in_n), v(xdut.xlim.on_b), 0))
let limiter = larger(limiter, clamps*(1-clamp_on))
let on_switch = larger(on_switch, clamps*clamp_on)

* board mixer switches, one gate at vdd and one at vss, sources returned to 0.6 V
let mixer = larger(larger(pair3(v(xboard.mp), v(vdd), v(xboard.map)), pair3(v(xboard.mn), v(vdd), v(xboard.man))), larger(pair3(v(xboard.mp), 0, v(xboard.mbp)), pair3(v(xboard.mn), 0, v(xboard.mbn))))

let stress = larger(larger(larger(cascode, common_gate), larger(steering, osc_pair)), larger(larger(array_off, limiter), mixer))

* each group's largest, over the whole record
let cascode_max_v = vecmax(cascode)
let common_gate_max_v = vecmax(common_gate)
let steering_max_v = vecmax(steering)
let osc_pair_max_v = vecmax(osc_pair)
let array_off_max_v = vecmax(array_off)
let limiter_max_v = vecmax(limiter)
let mixer_max_v = vecmax(mixer)
print cascode_max_v common_gate_max_v steering_max_v osc_pair_max_v array_off_max_v limiter_max_v mixer_max_v
.endc
