.subckt tune_driver c0 c1 c2 c3 c4 c5 c6 c7 b0 b1 b2 b3 b4 b5 b6 b7 vmid vdd vss

* gate current reference
* A switch gate is charged and discharged by current sources. Turning on, its
* plate falls through the Miller plateau at the gate current over cgd, slowly
* against the tank's period. Each bit's current follows its switch width, so that
* every plate falls together. A gate that turns off takes longer to reach the
* threshold from vdd than one that turns on takes from vss, so a carry in test
* mode makes before it breaks, and the tank never passes through a low code.
XMPR vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22 ; 16 unit fingers of 2 um, half of bit 7's current
XRR vbp vss vss sky130_fd_pr__res_high_po w=0.35 l=88 ; about 80 kohm, sets the unit current
XMPC vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; holds vbp while eight sources start together
XMPL vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22 ; copy of the reference current
XMNR vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22 ; 16 unit fingers of 1 um, half of bit 7's current
XMNC vss vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; holds vbn as xmpc holds vbp

* bit 0, 44 um of switch gate
XMN0A c0_n c0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; light pin load
XMP0A c0_n c0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; light pin load
XMP0S x0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; a quarter of a unit, by width and length, so that its plate moves with bit 7's
XMP0B b0 c0_n x0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; switch only, the source sets the current
XMN0B b0 c0_n y0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; switch only, the source sets the current
XMN0S y0 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; a quarter of a unit, by length

* bit 1, 88 um of switch gate
XMN1A c1_n c1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; light pin load
XMP1A c1_n c1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; light pin load
XMP1S x1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1.4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; half a unit, by width and length, so that its plate moves with bit 7's
XMP1B b1 c1_n x1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; switch only, the source sets the current
XMN1B b1 c1_n y1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; switch only, the source sets the current
XMN1S y1 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; half a unit, by length

* bit 2, 176 um of switch gate
XMN2A c2_n c2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; light pin load
XMP2A c2_n c2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; light pin load
XMP2S x2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; one unit finger
XMP2B b2 c2_n x2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; switch only, the source sets the current
XMN2B b2 c2_n y2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; switch only, the source sets the current
XMN2S y2 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; one unit finger

* bit 3, 352 um of switch gate
XMN3A c3_n c3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; light pin load
XMP3A c3_n c3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; light pin load
XMP3S x3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; two unit fingers
XMP3B b3 c3_n x3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; switch only, the source sets the current
XMN3B b3 c3_n y3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; switch only, the source sets the current
XMN3S y3 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 ; two unit fingers

* bit 4, 704 um of switch gate
XMN4A c4_n c4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; light pin load
XMP4A c4_n c4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; light pin load
XMP4S x4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 ; four unit fingers
XMP4B b4 c4_n x4 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; switch only, the source sets the current
XMN4B b4 c4_n y4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; switch only, the source sets the current
XMN4S y4 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 ; four unit fingers

* bit 5, 1408 um of switch gate
XMN5A c5_n c5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; light pin load
XMP5A c5_n c5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; light pin load
XMP5S x5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 ; eight unit fingers
XMP5B b5 c5_n x5 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; switch only, the source sets the current
XMN5B b5 c5_n y5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; switch only, the source sets the current
XMN5S y5 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9 ; eight unit fingers

* bit 6, 2816 um of switch gate
XMN6A c6_n c6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; light pin load
XMP6A c6_n c6 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; light pin load
XMP6S x6 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22 ; 16 unit fingers
XMP6B b6 c6_n x6 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; switch only, the source sets the current
XMN6B b6 c6_n y6 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; switch only, the source sets the current
XMN6S y6 vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22 ; 16 unit fingers

* bit 7, 5632 um of switch gate
XMN7A c7_n c7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; light pin load
XMP7A c7_n c7 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; light pin load
XMP7S x7 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=1 nf=32 ad=9.28 as=9.86 pd=73.28 ps=77.86 ; 32 unit fingers, the plate falls over about 80 ns at ff_cold
XMP7B b7 c7_n x7 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; switch only, the source sets the current
XMN7B b7 c7_n y7 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; switch only, the source sets the current
XMN7S y7 vbn vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=32 ad=4.64 as=4.93 pd=41.28 ps=43.86 ; 32 unit fingers, as fast as the pull-up

* switch hold level
XR1 vdd vmid vss sky130_fd_pr__res_high_po w=1.41 l=22.2 ; top, about 5.4 kohm
XR2 vmid vss vss sky130_fd_pr__res_high_po w=1.41 l=27.4 ; bottom, about 6.6 kohm
XC1 vmid vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 ; 2 pf
.ends tune_driver

