.subckt osc_pair out_p out_n itail code5 code6 code7 osc_on vdd vss

* cross-coupled pair, gates coupled through mims
* 150 um, near weak inversion at the tail steps, for gm per current
XM1 out_p gp tail vss sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=30 ad=21.75 as=25.38 pd=158.7 ps=185.2
XM2 out_n gn tail vss sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=30 ad=21.75 as=25.38 pd=158.7 ps=185.2
* 0.48 pF against about 160 fF on each gate passes 75 % of the swing
* the top plate (c0) is on the gate, so that the bottom plate's substrate
* capacitance loads the tank instead of dividing the gate swing
XC1 gp out_n sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
XC2 gn out_p sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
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
* base step, 0.85 mA, codes 0 to 63, sets the swing at code 0
XM9 tail itail vss vss sky130_fd_pr__nfet_01v8 w=17 l=0.5 nf=8 ad=2.465 as=3.08 pd=19.32 ps=24.15
* code6 step, 0.5 mA more
XM10 tail code6 t6 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XM11 t6 itail vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
* code7 step, 0.7 mA more
XM12 tail code7 t7 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XM13 t7 itail vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.5 nf=7 ad=2.32 as=2.32 pd=18.32 ps=18.32

* code5 step, codes 32 to 63 only
* it lifts the loop gain at the slow end of the base step and leaves code 0 alone
XM14 low_quarter code6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; logic only
XM15 low_quarter code7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; logic only
XM16 nor_mid code6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; one switch gate of load
XM17 low_quarter code7 nor_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as xm16
XM18 tail code5 t5a vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; twice the code6 switch's width per mA, as two are in series
XM19 t5a low_quarter t5 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; as xm18
XM20 t5 itail vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 0.2 mA, code 63 level with code 31

.ends osc_pair
