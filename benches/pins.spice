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

* code pins stepped as the sequencer steps them: code_a, code_b from t_on and code_c
* from t_off, with 1 ns edges through its 1 kohm output and levels that follow the supply
.subckt codesteps c0 c1 c2 c3 c4 c5 c6 c7 vdd vss code_a=0 code_b=0 code_c=0 t_on=20n t_off=1u
V0 u0 vss pwl(0 {floor(code_a/1)%2} {t_on} {floor(code_a/1)%2} {t_on+1n} {floor(code_b/1)%2} {t_off} {floor(code_b/1)%2} {t_off+1n} {floor(code_c/1)%2})
B0 s0 vss v=v(u0,vss)*v(vdd,vss)
R0 s0 c0 1k
V1 u1 vss pwl(0 {floor(code_a/2)%2} {t_on} {floor(code_a/2)%2} {t_on+1n} {floor(code_b/2)%2} {t_off} {floor(code_b/2)%2} {t_off+1n} {floor(code_c/2)%2})
B1 s1 vss v=v(u1,vss)*v(vdd,vss)
R1 s1 c1 1k
V2 u2 vss pwl(0 {floor(code_a/4)%2} {t_on} {floor(code_a/4)%2} {t_on+1n} {floor(code_b/4)%2} {t_off} {floor(code_b/4)%2} {t_off+1n} {floor(code_c/4)%2})
B2 s2 vss v=v(u2,vss)*v(vdd,vss)
R2 s2 c2 1k
V3 u3 vss pwl(0 {floor(code_a/8)%2} {t_on} {floor(code_a/8)%2} {t_on+1n} {floor(code_b/8)%2} {t_off} {floor(code_b/8)%2} {t_off+1n} {floor(code_c/8)%2})
B3 s3 vss v=v(u3,vss)*v(vdd,vss)
R3 s3 c3 1k
V4 u4 vss pwl(0 {floor(code_a/16)%2} {t_on} {floor(code_a/16)%2} {t_on+1n} {floor(code_b/16)%2} {t_off} {floor(code_b/16)%2} {t_off+1n} {floor(code_c/16)%2})
B4 s4 vss v=v(u4,vss)*v(vdd,vss)
R4 s4 c4 1k
V5 u5 vss pwl(0 {floor(code_a/32)%2} {t_on} {floor(code_a/32)%2} {t_on+1n} {floor(code_b/32)%2} {t_off} {floor(code_b/32)%2} {t_off+1n} {floor(code_c/32)%2})
B5 s5 vss v=v(u5,vss)*v(vdd,vss)
R5 s5 c5 1k
V6 u6 vss pwl(0 {floor(code_a/64)%2} {t_on} {floor(code_a/64)%2} {t_on+1n} {floor(code_b/64)%2} {t_off} {floor(code_b/64)%2} {t_off+1n} {floor(code_c/64)%2})
B6 s6 vss v=v(u6,vss)*v(vdd,vss)
R6 s6 c6 1k
V7 u7 vss pwl(0 {floor(code_a/128)%2} {t_on} {floor(code_a/128)%2} {t_on+1n} {floor(code_b/128)%2} {t_off} {floor(code_b/128)%2} {t_off+1n} {floor(code_c/128)%2})
B7 s7 vss v=v(u7,vss)*v(vdd,vss)
R7 s7 c7 1k
.ends codesteps
