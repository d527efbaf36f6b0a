.subckt beatank rf_inp rf_inn out_p out_n en test c0 c1 c2 c3 c4 c5 c6 c7 g0 g1 osc_clk bias_ok vdd vss

xbias en test itail vbcg vbcas vbst rx_on osc_on bias_ok vdd vss bias
xlna rf_inp rf_inn out_p out_n vbcg vbcas vbst s1 s2 s4 d1 d2 d4 vdd vss lna_cg
xgain g0 g1 rx_on vbst s1 s2 s4 d1 d2 d4 vss gain_driver
xdrv c0 c1 c2 c3 c4 c5 c6 c7 b0 b1 b2 b3 b4 b5 b6 b7 vmid vdd vss tune_driver
xarray out_p out_n b0 b1 b2 b3 b4 b5 b6 b7 vmid vss tune_array
xosc out_p out_n itail b5 b6 b7 osc_on vdd vss osc_pair
xlim out_p out_n osc_on lim_out vdd vss limiter
xpre lim_out osc_on osc_clk vdd vss prescaler

.ends beatank
