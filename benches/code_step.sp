Beatank code steps: receive mode from 0 to 255 and back, or test mode from a rested start code up by one
.include cells/beatank.spice
.include benches/board.spice
.include benches/pins.spice
.include benches/code_steps.spice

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
.endc
.end
