Beatank code settling: the tank's centre after receive-mode code edges, 0 to 255 and back
.include cells/beatank.spice
.include benches/board.spice
.include benches/pins.spice
.include benches/code_steps.spice
.save out_p out_n xdut.b0 xdut.b1 xdut.b2 xdut.b3 xdut.b4 xdut.b5 xdut.b6 xdut.b7
+ xdut.xarray.ap0 xdut.xarray.ap1 xdut.xarray.ap2 xdut.xarray.ap3
+ xdut.xarray.ap4 xdut.xarray.ap5 xdut.xarray.ap6 xdut.xarray.ap7
+ xdut.xarray.an0 xdut.xarray.an1 xdut.xarray.an2 xdut.xarray.an3
+ xdut.xarray.an4 xdut.xarray.an5 xdut.xarray.an6 xdut.xarray.an7

.control
set num_threads=1
if test_mode = 1
  echo "error: code settling is a receive-mode run, start = 0"
  quit 1
end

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
reset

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
echo "edge after_s centre_hz" > code_settle_probes.txt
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
  echo "$edge $after $&centre" >> code_settle_probes.txt
  let next = $probe + 1
  set probe = "$&next"
end
.endc
.end
