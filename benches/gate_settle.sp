Beatank gain driver: steering line settling after each gain pin edge, on the drawn input stage's steering gates
.include cells/bias.spice
.include build/extracted/lna_cg_merged.spice
.include benches/board.spice

* powered and enabled from the start, the source at rest
vsup vdd 0 {vdd}
ven ens 0 {vdd}
ren ens en 1k
vtest tests 0 0
rtest tests test 1k
vs emf 0 0

* gain steps 0 1 3 2 0 2 3 1 0, one pin moving at each edge, an edge every
* 0.5 us from 1 us, 1 ns edges through 1 kohm
vg0 g0s 0 pwl(0 0 1u 0 1.001u {vdd} 2u {vdd} 2.001u 0 3.5u 0 3.501u {vdd} 4.5u {vdd} 4.501u 0)
rg0 g0s g0 1k
vg1 g1s 0 pwl(0 0 1.5u 0 1.501u {vdd} 2.5u {vdd} 2.501u 0 3u 0 3.001u {vdd} 4u {vdd} 4.001u 0)
rg1 g1s g1 1k

xboard emf rf_inp rf_inn cell_inp cell_inn out_p out_n vdd 0 board
xbias en test itail vbcg vbcas vbst rx_on osc_on bias_ok vdd 0 bias
xlna cell_inp cell_inn out_p out_n vbcg vbcas vbst s1 s2 s4 d1 d2 d4 vdd 0 lna_cg
xdut g0 g1 rx_on vbst s1 s2 s4 d1 d2 d4 0 gain_driver

* the oscillator's tail mirror is parked off in receive mode, so its drain
* only needs a dc path
rtail itail 0 10k

.control
set num_threads=1
save v(s1) v(s2) v(s4) v(d1) v(d2) v(d4) v(vbst)
tran 0.1n 5u 0 0.2n

* each segment's final level is taken 1 ns before the next edge; a line that
* ends away from both vss and vbst has not settled, and its segment counts as
* its whole length, which is over the limit
let whole = 0.5
let worst = -1
let drive_worst = -1
foreach line s1 s2 s4 d1 d2 d4
  let line_worst = 0
  let k = 0
  while k < 8
    let edge = 1e-6 + 0.5e-6*k
    let end_at = edge + 0.499e-6
    let end_v = -1
    let vbst_end_v = -1
    meas tran end_v find v($line) at=$&end_at
    meas tran vbst_end_v find v(vbst) at=$&end_at
    if end_v > 0.5*vbst_end_v
      let band = 0.01*end_v
    else
      let band = 0.01*vbst_end_v
    end
    let away = abs(v($line) - end_v) gt band
    let window = (time ge edge) and (time le end_at)
    let settle = 1e6*vecmax(away*window*(time - edge))

    * the same against vbst as it moves, which leaves out its recovery
    if end_v > 0.5*vbst_end_v
      let apart = abs(v($line) - v(vbst)) gt 0.01*v(vbst)
    else
      let apart = abs(v($line)) gt 0.01*v(vbst)
    end
    let drive = 1e6*vecmax(apart*window*(time - edge))
    if abs(end_v - vbst_end_v) > 0.01*vbst_end_v & abs(end_v) > 0.01*vbst_end_v
      echo "$line ends segment $&k at $&end_v V, counted as the whole segment"
      let settle = whole
      let drive = whole
    end
    if vbst_end_v < 0 | end_v < -0.5
      let settle = whole
      let drive = whole
    end
    let line_worst = max(line_worst, settle)
    let drive_worst = max(drive_worst, drive)
    let k = k + 1
  end
  echo "{$line}_settle_us = $&line_worst"
  let worst = max(worst, line_worst)
end
if worst < 0 | drive_worst < 0
  let worst = whole
  let drive_worst = whole
end
let vbst_v = v(vbst)[length(v(vbst)) - 1]
echo "vbst_v = $&vbst_v"
echo "drive_settle_us = $&drive_worst"
echo "gate_settle_us = $&worst"
.endc
.end
