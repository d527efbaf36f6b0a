.subckt lna_cg rf_inp rf_inn out_p out_n vbcg vbcas vss

* common-gate pair, 128:1 copies of the bias reference finger
* 5.5 mA each, 1/(gm+gmb) of 18 ohm at tt and 15 to 21 ohm over the corners
* l of 0.35 um for low flicker noise at the band bottom
XM1P xp vbcg rf_inp vss sky130_fd_pr__nfet_01v8 w=320 l=0.35 nf=128 ad=46.4 as=47.125 pd=357.12 ps=362.7
XM1N xn vbcg rf_inn vss sky130_fd_pr__nfet_01v8 w=320 l=0.35 nf=128 ad=46.4 as=47.125 pd=357.12 ps=362.7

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
