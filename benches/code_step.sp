Beatank code steps: receive mode from 0 to 255 and back, or test mode from a rested start code up by one
.include cells/beatank.spice
.include benches/board.spice
.include benches/pins.spice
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
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12

* holds at the start code's own operating point
op
foreach k 0 1 2 3 4 5 6 7
  let level = v(xdut.xarray.ap$k)
  alterparam hp$k = $&level
  let level = v(xdut.xarray.an$k)
  alterparam hn$k = $&level
  let level = v(xdut.b$k)
  alterparam hb$k = $&level
end
let vmid_v = v(xdut.vmid)
let vdd_v = v(vdd)
print vmid_v
echo "$&test_mode $&t_on $&t_off $&vmid_v $&code_a $&code_b $&vdd_v" > code_step_edges.txt
reset

* the edges, at a time step of about a 30th of the tank's period at code_b
let tmax = 55.6p*sqrt(1+0.038*code_b)
let t_stop = t_on + 1.6u
if test_mode = 0
  let t_stop = t_off + 0.2u
end
tran $&tmax $&t_stop 0 $&tmax
.endc

.include benches/stress.spice

.control
let plate6_p = v(xdut.xarray.ap6)
let plate6_n = v(xdut.xarray.an6)
let plate7_p = v(xdut.xarray.ap7)
let plate7_n = v(xdut.xarray.an7)
let gate6 = v(xdut.b6)
let gate7 = v(xdut.b7)
wrdata code_step.txt out_p out_n plate6_p plate6_n plate7_p plate7_n gate6 gate7 stress on_switch
if test_mode = 0
  * receive mode: the centre after each edge, from probes that start where a long
  * run at a coarse step leaves the array, against the final code's own centre,
  * a probe with no time after its edge
  tran 4n 12u 0 4n
  set long_run = $curplot
  set on_at = "$&t_on"
  set off_at = "$&t_off"
  alterparam t_on = 1
  alterparam t_off = 2
  alterparam probe_at = 3n
  echo "edge after_s centre_hz" > code_step_probes.txt
  compose probe_edge values 1 1 0 0 0 0 0 0
  let probes = length(probe_edge)
  set probe_count = "$&probes"
  set probe = 0
  while $probe < $probe_count
    * a vector belongs to the plot that was current when it was made, so the
    * lists are made again in each pass, and loop state lives in variables
    compose probe_edge values 1 1 0 0 0 0 0 0
    compose probe_after values 0 1u 0 2u 4u 6u 8u 10u
    let value = probe_edge[$probe]
    set edge = "$&value"
    let value = probe_after[$probe]
    set after = "$&value"
    if $edge = 1
      alterparam code_a = 255
      set ring_step = 80p
      set ring_stop = 80n
    else
      alterparam code_a = 0
      set ring_step = 30p
      set ring_stop = 30n
    end

    * holds from the long run, or from the final code's operating point
    if $after > 0
      setplot $long_run
      if $edge = 1
        let at = $on_at + $after
      else
        let at = $off_at + $after
      end
      foreach k 0 1 2 3 4 5 6 7
        meas tran level find v(xdut.xarray.ap$k) at=$&at
        alterparam hp$k = $&level
        meas tran level find v(xdut.xarray.an$k) at=$&at
        alterparam hn$k = $&level
        meas tran level find v(xdut.b$k) at=$&at
        alterparam hb$k = $&level
      end
    else
      reset
      op
      foreach k 0 1 2 3 4 5 6 7
        let level = v(xdut.xarray.ap$k)
        alterparam hp$k = $&level
        let level = v(xdut.xarray.an$k)
        alterparam hn$k = $&level
        let level = v(xdut.b$k)
        alterparam hb$k = $&level
      end
    end

    * ten periods of the ring from the fourth zero crossing
    reset
    tran $ring_step $ring_stop 0 $ring_step
    let ring = v(out_p)-v(out_n)
    meas tran first when ring=0 cross=4 td=4n
    meas tran last when ring=0 cross=24 td=4n
    let centre = 10/(last-first)
    echo "$edge $after $&centre" >> code_step_probes.txt
    let next = $probe + 1
    set probe = "$&next"
  end
end
.endc
.end
