.subckt board emf rf_inp rf_inn cell_inp cell_inn out_p out_n vdd vss

* balanced 50 ohm source, driven single-ended at emf
* its resistors are noiseless, so that noise benches add the 290 K source noise themselves
Esp sp vss emf vss 0.5
Esn sn vss emf vss -0.5
Rsp sp term_p 25 noisy=0
Rsn sn term_n 25 noisy=0
Ccp term_p rf_inp 1n
Ccn term_n rf_inn 1n

* input chokes, 780 nH self-resonant at 600 MHz, and pads
Lkp rf_inp kp 780n
Rkp kp vss 2
Ckp rf_inp vss 90f
Lkn rf_inn kn 780n
Rkn kn vss 2
Ckn rf_inn vss 90f
Cpip rf_inp vss 0.3p
Cpin rf_inn vss 0.3p

* on-chip straps of the input stage, pin to cell, noisy: each side's source
* path and gate path in series, from the squares of the drawn stage's straps
* (0.195 and 0.448 ohm for rf_inp, 0.196 and 0.448 ohm for rf_inn)
Rstp rf_inp cell_inp 0.643
Rstn rf_inn cell_inn 0.644

* centre-tapped tank, 15 nH a half, q of 30 at 320 MHz
Ltp vdd tlp 15n
Rtp tlp out_p 0.5
Rpp vdd out_p 1.81k
Ltn vdd tln 15n
Rtn tln out_n 0.5
Rpn vdd out_n 1.81k
Cpop out_p vss 0.3p
Cpon out_n vss 0.3p

* passive mixer load on each output, loads returned to 0.6 V
* the return keeps the on switch's gate-source voltage under 1.98 V at full swing
Vmix mixb vss 0.6
XCmp out_p mp sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XSap mp vdd map vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSbp mp vss mbp vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Rap map mixb 2k
Rbp mbp mixb 2k
XCmn out_n mn sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XSan mn vdd man vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSbn mn vss mbn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Ran man mixb 2k
Rbn mbn mixb 2k

.ends board
