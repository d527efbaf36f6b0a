.subckt lna_cg rf_inp rf_inn out_p out_n vbcg vbcas vbst s1 s2 s4 d1 d2 d4 vdd vss

* common-gate pair, 96:1 copies of the four-finger bias reference
* 3.1 mA each, for nf at ss_hot with the drawn stage's drain capacitance
* 384 fingers of l = 0.35 um hold flicker to 7 % of the device noise at 172 MHz
* and ss_hot, and run in moderate inversion, where this gm takes half the current
* of a 128-finger device
XM1P xp vbcg rf_inp vss sky130_fd_pr__nfet_01v8 w=960 l=0.35 nf=384 ad=139.2 as=139.925 pd=1071.36 ps=1076.94
XM1N xn vbcg rf_inn vss sky130_fd_pr__nfet_01v8 w=960 l=0.35 nf=384 ad=139.2 as=139.925 pd=1071.36 ps=1076.94

* gain steering, eight equal units a side between the common-gate drain and
* the cascode: one always on, groups of 1, 2 and 4 on s1 s2 s4, and their
* twins on d1 d2 d4 dumping into vdd
* l = 0.7 um keeps a unit's output resistance far above the cascode's source at
* the low steps, so the split follows the widths; 10 um holds vdsat near 0.45 V
* at ss_hot, inside the 0.65 V that the cascode leaves there
XSP0 cp vbst xp vss sky130_fd_pr__nfet_01v8 w=10 l=0.7 nf=2 ad=2.9 as=1.45 pd=21.16 ps=10.58
XSP1 cp s1 xp vss sky130_fd_pr__nfet_01v8 w=10 l=0.7 nf=2 ad=2.9 as=1.45 pd=21.16 ps=10.58
XSP2 cp s2 xp vss sky130_fd_pr__nfet_01v8 w=10 l=0.7 nf=2 ad=2.9 as=1.45 pd=21.16 ps=10.58
XSP3 cp s2 xp vss sky130_fd_pr__nfet_01v8 w=10 l=0.7 nf=2 ad=2.9 as=1.45 pd=21.16 ps=10.58
XSP4 cp s4 xp vss sky130_fd_pr__nfet_01v8 w=10 l=0.7 nf=2 ad=2.9 as=1.45 pd=21.16 ps=10.58
XSP5 cp s4 xp vss sky130_fd_pr__nfet_01v8 w=10 l=0.7 nf=2 ad=2.9 as=1.45 pd=21.16 ps=10.58
XSP6 cp s4 xp vss sky130_fd_pr__nfet_01v8 w=10 l=0.7 nf=2 ad=2.9 as=1.45 pd=21.16 ps=10.58
XSP7 cp s4 xp vss sky130_fd_pr__nfet_01v8 w=10 l=0.7 nf=2 ad=2.9 as=1.45 pd=21.16 ps=10.58
XTP1 vdd d1 xp vss sky130_fd_pr__nfet_01v8 w=10 l=0.7 nf=2 ad=2.9 as=1.45 pd=21.16 ps=10.58
XTP2 vdd d2 xp vss sky130_fd_pr__nfet_01v8 w=10 l=0.7 nf=2 ad=2.9 as=1.45 pd=21.16 ps=10.58
XTP3 vdd d2 xp vss sky130_fd_pr__nfet_01v8 w=10 l=0.7 nf=2 ad=2.9 as=1.45 pd=21.16 ps=10.58
XTP4 vdd d4 xp vss sky130_fd_pr__nfet_01v8 w=10 l=0.7 nf=2 ad=2.9 as=1.45 pd=21.16 ps=10.58
XTP5 vdd d4 xp vss sky130_fd_pr__nfet_01v8 w=10 l=0.7 nf=2 ad=2.9 as=1.45 pd=21.16 ps=10.58
XTP6 vdd d4 xp vss sky130_fd_pr__nfet_01v8 w=10 l=0.7 nf=2 ad=2.9 as=1.45 pd=21.16 ps=10.58
XTP7 vdd d4 xp vss sky130_fd_pr__nfet_01v8 w=10 l=0.7 nf=2 ad=2.9 as=1.45 pd=21.16 ps=10.58

XSN0 cn vbst xn vss sky130_fd_pr__nfet_01v8 w=10 l=0.7 nf=2 ad=2.9 as=1.45 pd=21.16 ps=10.58
XSN1 cn s1 xn vss sky130_fd_pr__nfet_01v8 w=10 l=0.7 nf=2 ad=2.9 as=1.45 pd=21.16 ps=10.58
XSN2 cn s2 xn vss sky130_fd_pr__nfet_01v8 w=10 l=0.7 nf=2 ad=2.9 as=1.45 pd=21.16 ps=10.58
XSN3 cn s2 xn vss sky130_fd_pr__nfet_01v8 w=10 l=0.7 nf=2 ad=2.9 as=1.45 pd=21.16 ps=10.58
XSN4 cn s4 xn vss sky130_fd_pr__nfet_01v8 w=10 l=0.7 nf=2 ad=2.9 as=1.45 pd=21.16 ps=10.58
XSN5 cn s4 xn vss sky130_fd_pr__nfet_01v8 w=10 l=0.7 nf=2 ad=2.9 as=1.45 pd=21.16 ps=10.58
XSN6 cn s4 xn vss sky130_fd_pr__nfet_01v8 w=10 l=0.7 nf=2 ad=2.9 as=1.45 pd=21.16 ps=10.58
XSN7 cn s4 xn vss sky130_fd_pr__nfet_01v8 w=10 l=0.7 nf=2 ad=2.9 as=1.45 pd=21.16 ps=10.58
XTN1 vdd d1 xn vss sky130_fd_pr__nfet_01v8 w=10 l=0.7 nf=2 ad=2.9 as=1.45 pd=21.16 ps=10.58
XTN2 vdd d2 xn vss sky130_fd_pr__nfet_01v8 w=10 l=0.7 nf=2 ad=2.9 as=1.45 pd=21.16 ps=10.58
XTN3 vdd d2 xn vss sky130_fd_pr__nfet_01v8 w=10 l=0.7 nf=2 ad=2.9 as=1.45 pd=21.16 ps=10.58
XTN4 vdd d4 xn vss sky130_fd_pr__nfet_01v8 w=10 l=0.7 nf=2 ad=2.9 as=1.45 pd=21.16 ps=10.58
XTN5 vdd d4 xn vss sky130_fd_pr__nfet_01v8 w=10 l=0.7 nf=2 ad=2.9 as=1.45 pd=21.16 ps=10.58
XTN6 vdd d4 xn vss sky130_fd_pr__nfet_01v8 w=10 l=0.7 nf=2 ad=2.9 as=1.45 pd=21.16 ps=10.58
XTN7 vdd d4 xn vss sky130_fd_pr__nfet_01v8 w=10 l=0.7 nf=2 ad=2.9 as=1.45 pd=21.16 ps=10.58

* cascodes, wide for a low vdsat with under 0.1 pF on the tank
XM2P out_p vbcas cp vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=40 ad=14.5 as=15.225 pd=111.6 ps=117.18
XM2N out_n vbcas cn vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=40 ad=14.5 as=15.225 pd=111.6 ps=117.18

* gate decoupling, 5 pF each, four 25 um units since the kit's MIM is at
* most 30 um on a side
XC1A vbcg vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1B vbcg vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1C vbcg vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1D vbcg vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2A vbcas vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2B vbcas vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2C vbcas vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2D vbcas vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC3A vbst vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC3B vbst vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC3C vbst vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC3D vbst vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25

.ends lna_cg
