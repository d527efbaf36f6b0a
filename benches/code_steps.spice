.param start=0
.param gain=0

* receive mode, start = 0: codes 0, 255 and 0, the edges at 20 ns and 1.8 us
* test mode, start > 0: oscillating at start from the operating point, start + 1 at 0.8 us
.param test_mode={start > 0 ? 1 : 0}
.param code_a={start}
.param code_b={start > 0 ? start + 1 : 255}
.param code_c={start > 0 ? start + 1 : 0}
.param t_on={start > 0 ? 0.8u : 20n}
.param t_off={start > 0 ? 1 : 1.8u}
.csparam test_mode={test_mode}
.csparam t_on={t_on}
.csparam t_off={t_off}
.csparam code_a={code_a}
.csparam code_b={code_b}

vsup vdd 0 {vdd}
ven ens 0 {vdd*(1-test_mode)}
ren ens en 1k
vtest tests 0 {vdd*test_mode}
rtest tests test 1k
vs emf 0 0

xboard emf rf_inp rf_inn cell_inp cell_inn out_p out_n vdd 0 board
xdut cell_inp cell_inn out_p out_n en test c0 c1 c2 c3 c4 c5 c6 c7 g0 g1 osc_clk bias_ok vdd 0 beatank
xcode c0 c1 c2 c3 c4 c5 c6 c7 vdd 0 codesteps code_a={code_a} code_b={code_b} code_c={code_c} t_on={t_on} t_off={t_off}
xgain g0 g1 vdd 0 gainpins gain={gain}
xclk osc_clk vdd 0 clkload

* test mode: 10 uA of differential current for 1 ns starts the oscillator, since
* ngspice devices make no noise in transient
* receive mode: a centre probe rings the tank with 1 mA for 0.3 ns at probe_at
.param probe_at=1
iseed out_p out_n pwl(0 0 1n 0 1.01n {10u*test_mode} 2n {10u*test_mode} 2.01n 0
+ {probe_at} 0 {probe_at+10p} 1m {probe_at+0.3n} 1m {probe_at+0.31n} 0)

* A centre probe starts from the array's plates and gates as the long run left them
* at the probe's time, held for the operating point and released at zero time.
* Every other run holds them at their own operating point, which changes nothing.
.param hp0=0 hp1=0 hp2=0 hp3=0 hp4=0 hp5=0 hp6=0 hp7=0
.param hn0=0 hn1=0 hn2=0 hn3=0 hn4=0 hn5=0 hn6=0 hn7=0
.param hb0=0 hb1=0 hb2=0 hb3=0 hb4=0 hb5=0 hb6=0 hb7=0
.ic v(xdut.xarray.ap0)={hp0} v(xdut.xarray.an0)={hn0} v(xdut.b0)={hb0}
.ic v(xdut.xarray.ap1)={hp1} v(xdut.xarray.an1)={hn1} v(xdut.b1)={hb1}
.ic v(xdut.xarray.ap2)={hp2} v(xdut.xarray.an2)={hn2} v(xdut.b2)={hb2}
.ic v(xdut.xarray.ap3)={hp3} v(xdut.xarray.an3)={hn3} v(xdut.b3)={hb3}
.ic v(xdut.xarray.ap4)={hp4} v(xdut.xarray.an4)={hn4} v(xdut.b4)={hb4}
.ic v(xdut.xarray.ap5)={hp5} v(xdut.xarray.an5)={hn5} v(xdut.b5)={hb5}
.ic v(xdut.xarray.ap6)={hp6} v(xdut.xarray.an6)={hn6} v(xdut.b6)={hb6}
.ic v(xdut.xarray.ap7)={hp7} v(xdut.xarray.an7)={hn7} v(xdut.b7)={hb7}
.save xdut.vmid


* KLU for the transient, faster than the default solver on the whole circuit
.option klu
