Beatank bias start-up: supply ramp, en and test edges
.include cells/bias.spice
.include cells/lna_cg.spice
.include cells/gain_driver.spice
.include cells/osc_pair.spice

* trapezoidal integration rings on the 1 ns pin edges and fakes overshoot above vdd
.option method=gear

* supply and mode pins
vsup vsrc 0 pwl(0 0 1u {vdd})
rsup vsrc vdd 1
* each segment runs 12 us, longer than the 10 us limit, so a bias that never
* starts reads as a segment length and fails the row
ven en_src 0 pwl(0 0 1u {vdd} 13u {vdd} 13.001u 0 14u 0 14.001u {vdd} 26u {vdd} 26.001u 0)
ren en_src en 1k
vtest test_src 0 pwl(0 0 27u 0 27.001u {vdd})
rtest test_src test 1k

xbias en test itail vbcg vbcas vbst rx_on osc_on bias_ok vdd 0 bias

* loads: the input stage with its decoupling, its sources on the choke
* resistance and its drains at vdd, the gain driver at full gain, and the
* oscillator pair's tail mirror
xlna rfp rfn vdd vdd vbcg vbcas vbst s1 s2 s4 d1 d2 d4 vdd 0 lna_cg
xgain 0 0 rx_on vbst s1 s2 s4 d1 d2 d4 0 gain_driver
rchp rfp 0 2
rchn rfn 0 2
vtail itail tail_in 0
xosc vdd vdd tail_in 0 0 0 osc_on vdd 0 osc_pair

* flag and mode loads, estimated
cok bias_ok 0 10f
crx rx_on 0 10f

.control
set num_threads=1
save v(vdd) v(vbcg) v(vbcas) v(vbst) v(bias_ok) i(vtail) i(vsup)
tran 10n 39u 0 10n

* settled values, taken just before the next edge
meas tran vdd_f find v(vdd) at=12.9u
meas tran vbcg_rx1 find v(vbcg) at=12.9u
meas tran vbcg_rx2 find v(vbcg) at=25.9u
meas tran vbst_rx1 find v(vbst) at=12.9u
meas tran vbst_rx2 find v(vbst) at=25.9u
meas tran vbcas_rx find v(vbcas) at=12.9u
meas tran vbcas_test find v(vbcas) at=38.9u
meas tran itail_test find i(vtail) at=38.9u
meas tran itail_rx avg i(vtail) from=12u to=12.9u
meas tran idd_rx avg i(vsup) from=12u to=12.9u
meas tran idd_off avg i(vsup) from=26.5u to=26.9u
meas tran ok1 find v(bias_ok) at=12.9u
meas tran ok2 find v(bias_ok) at=25.9u
meas tran ok3 find v(bias_ok) at=38.9u
let half = 0.5*vdd_f

* receive mode has settled once both the input and the steering bias have
define larger(a, b) (a+b+abs(a-b))/2
let err1 = larger(abs(v(vbcg)/vbcg_rx1 - 1), abs(v(vbst)/vbst_rx1 - 1))
let err2 = larger(abs(v(vbcg)/vbcg_rx2 - 1), abs(v(vbst)/vbst_rx2 - 1))
let err3 = abs(i(vtail)/itail_test - 1)

* a failed measure keeps its old value, so every result starts at -1
let tset1 = -1
let tset2 = -1
let tset3 = -1
let tok1 = -1
let tok2 = -1
let tok3 = -1
meas tran tset1 when err1=0.05 cross=last from=0 to=12.9u
meas tran tset2 when err2=0.05 cross=last from=14u to=25.9u
meas tran tset3 when err3=0.05 cross=last from=27u to=38.9u
meas tran tok1 when v(bias_ok)=$&half rise=last from=0 to=12.9u
meas tran tok2 when v(bias_ok)=$&half rise=last from=14u to=25.9u
meas tran tok3 when v(bias_ok)=$&half rise=last from=27u to=38.9u

* a segment that never settles, or ends with bias_ok low, counts as its whole
* length, which is over the limit
let whole1 = 12.9
let whole2 = 11.899
let whole3 = 11.899
let start_ramp = 1e6*max(vecmax(tset1), vecmax(tok1))
let start_en = 1e6*(max(vecmax(tset2), vecmax(tok2)) - 14.001e-6)
let start_test = 1e6*(max(vecmax(tset3), vecmax(tok3)) - 27.001e-6)
if tset1 < 0 | tok1 < 0 | ok1 < 0.9*vdd_f
  echo "no start after the supply ramp, counted as the whole segment"
  let start_ramp = whole1
end
if tset2 < 0 | tok2 < 0 | ok2 < 0.9*vdd_f
  echo "no start after the en edge, counted as the whole segment"
  let start_en = whole2
end
if tset3 < 0 | tok3 < 0 | ok3 < 0.9*vdd_f
  echo "no start after the test edge, counted as the whole segment"
  let start_test = whole3
end
let start_all = max(max(start_ramp, start_en), start_test)
let itail_ua = 1e6*itail_test
let itail_rx_ua = 1e6*itail_rx
let idd_rx_ua = -1e6*idd_rx
let idd_off_ua = -1e6*idd_off
echo "start_ramp_us = $&start_ramp"
echo "start_en_us = $&start_en"
echo "start_test_us = $&start_test"
echo "start_us = $&start_all"
echo "vbcg_v = $&vbcg_rx1"
echo "vbst_v = $&vbst_rx1"
echo "vbcas_rx_v = $&vbcas_rx"
echo "vbcas_test_v = $&vbcas_test"
echo "itail_ua = $&itail_ua"
echo "itail_rx_ua = $&itail_rx_ua"
echo "idd_rx_ua = $&idd_rx_ua"
echo "idd_off_ua = $&idd_off_ua"
.endc
.end
