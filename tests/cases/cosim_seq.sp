beatank_seq in d_cosim with a 10 MHz reference, a 40 MHz osc_clk and start code 128
* Run from the repository root after make rtl.

* stimulus, test mode with bias_ok rising at 300 ns
Vref ref_clk 0 pulse(0 1.8 50n 1n 1n 49n 100n)
Vtest test 0 1.8
Ven en 0 0
Vbias bias_ok 0 pwl(0 0 300n 0 301n 1.8)
Vosc osc_clk 0 pulse(0 1.8 7n 1n 1n 11.5n 25n)
Vhigh high 0 1.8
Vlow low 0 0

* analog to digital, one threshold so that no input passes through X
* din = {ref_clk, test, en, bias_ok, osc_clk, code_pin[7:0]}, code_pin = 128
aadc [ref_clk test en bias_ok osc_clk high low low low low low low low] [d_ref d_test d_en d_bias d_osc p7 p6 p5 p4 p3 p2 p1 p0] adc
.model adc adc_bridge in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12

* sequencer, dout = {pass, sdo, code[7:0], first_valid, first_count[15:0]}
adut [d_ref d_test d_en d_bias d_osc p7 p6 p5 p4 p3 p2 p1 p0]
+ [d_pass d_sdo k7 k6 k5 k4 k3 k2 k1 k0 d_valid f15 f14 f13 f12 f11 f10 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0] dut
.model dut d_cosim simulation="ivlng" sim_args=["build/selftest_seq.vvp"] delay=1e-12

* digital to analog
adac [d_pass d_sdo k7 k6 k5 k4 k3 k2 k1 k0 d_valid f15 f14 f13 f12 f11 f10 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0]
+ [pass sdo c7 c6 c5 c4 c3 c2 c1 c0 valid q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0] dac
.model dac dac_bridge out_low=0 out_high=1.8 t_rise=100p t_fall=100p

.control
set num_threads=1
tran 0.5n 6u 0 0.5n

* code during the first window, then the held first count
let first_code = 0
foreach bit 0 1 2 3 4 5 6 7
  meas tran bit_v find v(c$bit) at=3u
  let first_code = first_code + (bit_v gt 0.9) * 2^$bit
end
meas tran valid_early find v(valid) at=3u
meas tran valid_v find v(valid) at=5.9u
let count = 0
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran bit_v find v(q$bit) at=5.9u
  let count = count + (bit_v gt 0.9) * 2^$bit
end
let valid_before = valid_early gt 0.9
let valid_after = valid_v gt 0.9
echo "code = $&first_code"
echo "valid_before = $&valid_before"
echo "valid = $&valid_after"
echo "count = $&count"
.endc
.end
