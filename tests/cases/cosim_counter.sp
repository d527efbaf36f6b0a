osc_counter in d_cosim with a 10 MHz reference and a 40 MHz analog osc_clk
* Run from the repository root after make rtl.

* stimulus
Vref ref_clk 0 pulse(0 1.8 50n 1n 1n 49n 100n)
Vrst rst_n 0 pwl(0 0 320n 0 321n 1.8)
Vosc osc_clk 0 pulse(0 1.8 7n 1n 1n 11.5n 25n)
Vstart start 0 pwl(0 0 620n 0 621n 1.8)

* analog to digital
* One threshold, so the bridge never passes through X. Verilog takes both
* 0 to X and X to 1 as rising edges and would count every edge twice.
aadc [ref_clk rst_n osc_clk start] [d_ref d_rst d_osc d_start] adc
.model adc adc_bridge in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12

* counter, din = {ref_clk, rst_n, osc_clk, start}, dout = {done, count[15:0]}
adut [d_ref d_rst d_osc d_start] [d_done dc15 dc14 dc13 dc12 dc11 dc10 dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0] dut
.model dut d_cosim simulation="ivlng" sim_args=["build/selftest_counter.vvp"] delay=1e-12

* digital to analog
adac [d_done dc15 dc14 dc13 dc12 dc11 dc10 dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0] [done c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] dac
.model dac dac_bridge out_low=0 out_high=1.8 t_rise=100p t_fall=100p

.control
set num_threads=1
tran 0.5n 4u 0 0.5n
meas tran done_v find v(done) at=3.9u
let count = 0
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran bit_v find v(c$bit) at=3.9u
  let count = count + (bit_v gt 0.9) * 2^$bit
end
let done_flag = done_v gt 0.9
echo "done = $&done_flag"
echo "count = $&count"
.endc
.end
