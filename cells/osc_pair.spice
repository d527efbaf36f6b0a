.subckt osc_pair out_p out_n itail code6 code7 osc_on vdd vss

* cross-coupled pair, gates coupled through mims
* 150 um, near weak inversion at the tail steps, for gm per current
* the model's loop gain at ss_hot is least at code 63, the slow end of the base step
XM1 out_p gp tail vss sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=30 ad=21.75 as=25.38 pd=158.7 ps=185.2
XM2 out_n gn tail vss sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=30 ad=21.75 as=25.38 pd=158.7 ps=185.2
* 0.48 pF against 125 fF of gate passes 80 % of the swing
XC1 out_n gp sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
XC2 out_p gn sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
* 100k gate feeds, a few percent of loss at the band top
XR1 gp vgb vss sky130_fd_pr__res_high_po w=0.35 l=108
XR2 gn vgb vss sky130_fd_pr__res_high_po w=0.35 l=108

* gate bias: vdd in test mode, vdd/2 in receive mode
* at vdd/2 neither device turns on and no oxide sees more than vdd at a 0.5 V swing
XR3 vdd vgb vss sky130_fd_pr__res_high_po w=0.35 l=108
XR4 vgb vss vss sky130_fd_pr__res_high_po w=0.35 l=108
XM3 vgb osc_onb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* mode inverter, minimum size
XM4 osc_onb osc_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM5 osc_onb osc_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* tail held at vdd in receive mode
XM6 tail osc_on vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail mirror, unit w=2 l=0.5 at 100 uA
XM7 itail itail vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8 itail osc_onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* base step, 0.85 mA, codes 0 to 63, loop gain at code 63 against the swing at code 0
XM9 tail itail vss vss sky130_fd_pr__nfet_01v8 w=17 l=0.5 nf=8 ad=2.465 as=3.08 pd=19.32 ps=24.15
* code6 step, 0.5 mA more
XM10 tail code6 t6 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XM11 t6 itail vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
* code7 step, 0.7 mA more
XM12 tail code7 t7 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XM13 t7 itail vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.5 nf=7 ad=2.32 as=2.32 pd=18.32 ps=18.32

* estimated wiring
Cwgp gp vss 5f
Cwgn gn vss 5f
Cwt tail vss 10f

.ends osc_pair
