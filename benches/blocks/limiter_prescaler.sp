limiter and prescaler block bench
.param amp=0.1 fosc=650e6 amp_rx=0.5
.param ncyc=16 tsettle=60n
.param test=1
.param tstop={tsettle+(ncyc+2)*4/fosc}
.param tmax={1/(64*fosc)}
.csparam vdd={vdd}
.csparam fosc={fosc}
.csparam ncyc={ncyc}
.csparam tsettle={tsettle}
.csparam tstop={tstop}
.csparam tmax={tmax}

.include cells/limiter.spice
.include cells/prescaler.spice

* supplies
Vlim vdd_lim 0 {vdd}
Vpre vdd_pre 0 {vdd}
Vss vss 0 0

* tank stand-in, 50 ohm per side
Vsp sp 0 sin({vdd} {test*amp+(1-test)*amp_rx} {fosc} 0 0 0)
Vsn sn 0 sin({vdd} {test*amp+(1-test)*amp_rx} {fosc} 0 0 180)
Rp sp out_p 50
Rn sn out_n 50

Von osc_on 0 pwl(0 0 5n 0 5.1n {test*vdd})

Xlim out_p out_n osc_on lim_out vdd_lim vss limiter
Xpre lim_out osc_on osc_clk vdd_pre vss prescaler

* sky130_fd_sc_hd input and its wire
XMln load_out osc_clk vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMlp load_out osc_clk vdd_pre vdd_pre sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cwire osc_clk vss 10f

.control
set num_threads=1
save v(lim_out) v(osc_clk) i(vlim) i(vpre)
let half = vdd/2

* test mode
tran $&tmax $&tstop 0 $&tmax

* edges counted after the settling time
let nlim = 4*ncyc+1
let nclk = ncyc+1
let tl1 = 0
let tl2 = 0
let tc1 = 0
let tc2 = 0
meas tran tl1 when v(lim_out)=half rise=1 td=$&tsettle
meas tran tl2 when v(lim_out)=half rise=$&nlim td=$&tsettle
meas tran tc1 when v(osc_clk)=half rise=1 td=$&tsettle
meas tran tc2 when v(osc_clk)=half rise=$&nclk td=$&tsettle
let lim_mhz = 0
let clk_mhz = 0
if tl2 > tl1
  let lim_mhz = 4*ncyc/(tl2-tl1)/1e6
end
if tc2 > tc1
  let clk_mhz = ncyc/(tc2-tc1)/1e6
end

* swing, duty and supply over the same span
meas tran lim_min min v(lim_out) from=$&tsettle to=$&tstop
meas tran lim_max max v(lim_out) from=$&tsettle to=$&tstop
meas tran lim_avg avg v(lim_out) from=$&tsettle to=$&tstop
meas tran clk_min min v(osc_clk) from=$&tsettle to=$&tstop
meas tran clk_max max v(osc_clk) from=$&tsettle to=$&tstop
meas tran ilim avg i(vlim) from=$&tsettle to=$&tstop
meas tran ipre avg i(vpre) from=$&tsettle to=$&tstop
let lim_duty = lim_avg/vdd
let i_lim_ua = -ilim*1e6
let i_test_ua = -(ilim+ipre)*1e6
let lim_ok = abs(lim_mhz/(fosc/1e6)-1) lt 0.01 and lim_min lt 0.1*vdd and lim_max gt 0.9*vdd and lim_duty gt 0.3 and lim_duty lt 0.7
let presc_ok = abs(clk_mhz/(fosc/4e6)-1) lt 0.01 and clk_min lt 0.1*vdd and clk_max gt 0.9*vdd
print lim_mhz clk_mhz lim_duty i_lim_ua
print lim_ok presc_ok i_test_ua

* receive mode, osc_on held low with the full receive swing
alterparam test=0
reset
tran $&tmax $&tstop 0 $&tmax
meas tran rx_clk_max max v(osc_clk) from=$&tsettle to=$&tstop
meas tran rx_lim_max max v(lim_out) from=$&tsettle to=$&tstop
meas tran irx avg i(vlim) from=$&tsettle to=$&tstop
meas tran irxp avg i(vpre) from=$&tsettle to=$&tstop
let idle_ok = rx_clk_max lt 0.1*vdd and rx_lim_max lt 0.1*vdd
let i_idle_ua = -(irx+irxp)*1e6
print idle_ok i_idle_ua
.endc
.end
