.subckt tune_driver c0 c1 c2 c3 c4 c5 c6 c7 b0 b1 b2 b3 b4 b5 b6 b7 vmid vdd vss

* bit 0, 60 um of switch gate
XMN0A c0_n c0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; light pin load
XMP0A c0_n c0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; light pin load
XMN0B b0 c0_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, load is small
XMP0B b0 c0_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; three times the nfet

* bit 1, 120 um of switch gate
XMN1A c1_n c1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; light pin load
XMP1A c1_n c1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; light pin load
XMN1B b1 c1_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, load is small
XMP1B b1 c1_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; three times the nfet

* bit 2, 240 um of switch gate
XMN2A c2_n c2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; light pin load
XMP2A c2_n c2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; light pin load
XMN2B b2 c2_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, load is small
XMP2B b2 c2_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; three times the nfet

* bit 3, 480 um of switch gate
XMN3A c3_n c3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; light pin load
XMP3A c3_n c3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; light pin load
XMN3B b3 c3_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, load is small
XMP3B b3 c3_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; three times the nfet

* bit 4, 960 um of switch gate
XMN4A c4_n c4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; light pin load
XMP4A c4_n c4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; light pin load
XMN4B b4 c4_n vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; about 1500 um of load per um
XMP4B b4 c4_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.92 l=0.15 nf=1 ad=0.5568 as=0.5568 pd=4.42 ps=4.42 ; three times the nfet

* bit 5, 1920 um of switch gate
XMN5A c5_n c5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; light pin load
XMP5A c5_n c5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; light pin load
XMN5B b5 c5_n vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; about 1520 um of load per um
XMP5B b5 c5_n vdd vdd sky130_fd_pr__pfet_01v8 w=3.78 l=0.15 nf=1 ad=1.0962 as=1.0962 pd=8.14 ps=8.14 ; three times the nfet

* bit 6, 3840 um of switch gate
XMN6A c6_n c6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; light pin load
XMP6A c6_n c6 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; light pin load
XMN6B b6 c6_n vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; about 1540 um of load per um
XMP6B b6 c6_n vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 nf=2 ad=1.0875 as=2.175 pd=8.08 ps=16.16 ; three times the nfet

* bit 7, 7680 um of switch gate
XMN7A c7_n c7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; light pin load
XMP7A c7_n c7 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; light pin load
XMN7B b7 c7_n vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 ; about 1540 um of load per um
XMP7B b7 c7_n vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 ; three times the nfet

* switch hold level
XR1 vdd vmid vss sky130_fd_pr__res_high_po w=1.41 l=22.2 ; top, about 5.4 kohm
XR2 vmid vss vss sky130_fd_pr__res_high_po w=1.41 l=27.4 ; bottom, about 6.6 kohm
XC1 vmid vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 ; 2 pf
.ends tune_driver
