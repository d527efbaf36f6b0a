.subckt lna_cg rf_inp rf_inn out_p out_n vbcg vbcas vss

* common-gate pair, 96:1 copies of the four-finger bias reference
* 2.8 mA each, 1/(gm+gmb) of 17.7 ohm at tt and 15.3 to 21 ohm over the corners
* 384 fingers of l = 0.35 um hold flicker to 7 % of the device noise at 172 MHz
* and ss_hot, and run in moderate inversion, where this gm takes half the current
* of a 128-finger device
XM1P xp vbcg rf_inp vss sky130_fd_pr__nfet_01v8 w=960 l=0.35 nf=384 ad=139.2 as=139.925 pd=1071.36 ps=1076.94
XM1N xn vbcg rf_inn vss sky130_fd_pr__nfet_01v8 w=960 l=0.35 nf=384 ad=139.2 as=139.925 pd=1071.36 ps=1076.94

* cascodes, wide for a low vdsat with under 0.1 pF on the tank
XM2P out_p vbcas xp vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=40 ad=14.5 as=15.225 pd=111.6 ps=117.18
XM2N out_n vbcas xn vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=40 ad=14.5 as=15.225 pd=111.6 ps=117.18

* gate decoupling, 5 pF each
XC1 vbcg vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC2 vbcas vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* estimated wiring
Cwxp xp vss 10f
Cwxn xn vss 10f
Cwop out_p vss 30f
Cwon out_n vss 30f
Cwip rf_inp vss 30f
Cwin rf_inn vss 30f

.ends lna_cg
