* code pins from the tester, 1 kohm source, levels that follow the supply
.subckt codepins c0 c1 c2 c3 c4 c5 c6 c7 vdd vss code=0
E0 s0 vss vdd vss {floor(code/1)%2}
E1 s1 vss vdd vss {floor(code/2)%2}
E2 s2 vss vdd vss {floor(code/4)%2}
E3 s3 vss vdd vss {floor(code/8)%2}
E4 s4 vss vdd vss {floor(code/16)%2}
E5 s5 vss vdd vss {floor(code/32)%2}
E6 s6 vss vdd vss {floor(code/64)%2}
E7 s7 vss vdd vss {floor(code/128)%2}
R0 s0 c0 1k
R1 s1 c1 1k
R2 s2 c2 1k
R3 s3 c3 1k
R4 s4 c4 1k
R5 s5 c5 1k
R6 s6 c6 1k
R7 s7 c7 1k
.ends codepins

* osc_clk load: one sky130_fd_sc_hd input and an estimated 10 fF of wire
.subckt clkload osc_clk vdd vss
XMN y osc_clk vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMP y osc_clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cw osc_clk vss 10f
.ends clkload

* gain pins from the tester, 1 kohm source, levels that follow the supply
.subckt gainpins g0 g1 vdd vss gain=0
E0 s0 vss vdd vss {floor(gain/1)%2}
E1 s1 vss vdd vss {floor(gain/2)%2}
R0 s0 g0 1k
R1 s1 g1 1k
.ends gainpins
