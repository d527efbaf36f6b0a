.subckt tune_array out_p out_n b0 b1 b2 b3 b4 b5 b6 b7 vmid vss

* bit k: 2^k unit mims, bottom plate on the switch side, to a 2^k unit switch
* unit mim 9.7 um square, 0.19 pF, sets code 255 near 183 MHz with 15 nH
* unit switch 30 um, under 40 ohm at ss 105 C for an array q above 100 at 200 MHz
* bits 6 and 7 are copies of a 32-unit switch, the widest the models take
* 200k hold to vmid keeps an off node between the rails at full swing
* estimated bottom-plate parasitic, 2 fF a unit

* p half
XCP0 out_p ap0 sky130_fd_pr__cap_mim_m3_1 w=9.7 l=9.7 mult=1 m=1
XSP0 ap0 b0 vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
XRP0 ap0 vmid vss sky130_fd_pr__res_high_po w=0.35 l=215
Cbp0 ap0 vss 2f
XCP1 out_p ap1 sky130_fd_pr__cap_mim_m3_1 w=9.7 l=9.7 mult=2 m=2
XSP1 ap1 b1 vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
XRP1 ap1 vmid vss sky130_fd_pr__res_high_po w=0.35 l=215
Cbp1 ap1 vss 4f
XCP2 out_p ap2 sky130_fd_pr__cap_mim_m3_1 w=9.7 l=9.7 mult=4 m=4
XSP2 ap2 b2 vss vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54
XRP2 ap2 vmid vss sky130_fd_pr__res_high_po w=0.35 l=215
Cbp2 ap2 vss 8f
XCP3 out_p ap3 sky130_fd_pr__cap_mim_m3_1 w=9.7 l=9.7 mult=8 m=8
XSP3 ap3 b3 vss vss sky130_fd_pr__nfet_01v8 w=240 l=0.15 nf=48 ad=34.8 as=36.25 pd=253.92 ps=264.5
XRP3 ap3 vmid vss sky130_fd_pr__res_high_po w=0.35 l=215
Cbp3 ap3 vss 16f
XCP4 out_p ap4 sky130_fd_pr__cap_mim_m3_1 w=9.7 l=9.7 mult=16 m=16
XSP4 ap4 b4 vss vss sky130_fd_pr__nfet_01v8 w=480 l=0.15 nf=96 ad=69.6 as=71.05 pd=507.84 ps=518.42
XRP4 ap4 vmid vss sky130_fd_pr__res_high_po w=0.35 l=215
Cbp4 ap4 vss 32f
XCP5 out_p ap5 sky130_fd_pr__cap_mim_m3_1 w=9.7 l=9.7 mult=32 m=32
XSP5 ap5 b5 vss vss sky130_fd_pr__nfet_01v8 w=960 l=0.15 nf=192 ad=139.2 as=140.65 pd=1015.68 ps=1026.26
XRP5 ap5 vmid vss sky130_fd_pr__res_high_po w=0.35 l=215
Cbp5 ap5 vss 64f
XCP6 out_p ap6 sky130_fd_pr__cap_mim_m3_1 w=9.7 l=9.7 mult=64 m=64
XSP6 ap6 b6 vss vss sky130_fd_pr__nfet_01v8 w=960 l=0.15 nf=192 ad=139.2 as=140.65 pd=1015.68 ps=1026.26 mult=2 m=2
XRP6 ap6 vmid vss sky130_fd_pr__res_high_po w=0.35 l=215
Cbp6 ap6 vss 128f
XCP7 out_p ap7 sky130_fd_pr__cap_mim_m3_1 w=9.7 l=9.7 mult=128 m=128
XSP7 ap7 b7 vss vss sky130_fd_pr__nfet_01v8 w=960 l=0.15 nf=192 ad=139.2 as=140.65 pd=1015.68 ps=1026.26 mult=4 m=4
XRP7 ap7 vmid vss sky130_fd_pr__res_high_po w=0.35 l=215
Cbp7 ap7 vss 256f

* n half
XCN0 out_n an0 sky130_fd_pr__cap_mim_m3_1 w=9.7 l=9.7 mult=1 m=1
XSN0 an0 b0 vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
XRN0 an0 vmid vss sky130_fd_pr__res_high_po w=0.35 l=215
Cbn0 an0 vss 2f
XCN1 out_n an1 sky130_fd_pr__cap_mim_m3_1 w=9.7 l=9.7 mult=2 m=2
XSN1 an1 b1 vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
XRN1 an1 vmid vss sky130_fd_pr__res_high_po w=0.35 l=215
Cbn1 an1 vss 4f
XCN2 out_n an2 sky130_fd_pr__cap_mim_m3_1 w=9.7 l=9.7 mult=4 m=4
XSN2 an2 b2 vss vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54
XRN2 an2 vmid vss sky130_fd_pr__res_high_po w=0.35 l=215
Cbn2 an2 vss 8f
XCN3 out_n an3 sky130_fd_pr__cap_mim_m3_1 w=9.7 l=9.7 mult=8 m=8
XSN3 an3 b3 vss vss sky130_fd_pr__nfet_01v8 w=240 l=0.15 nf=48 ad=34.8 as=36.25 pd=253.92 ps=264.5
XRN3 an3 vmid vss sky130_fd_pr__res_high_po w=0.35 l=215
Cbn3 an3 vss 16f
XCN4 out_n an4 sky130_fd_pr__cap_mim_m3_1 w=9.7 l=9.7 mult=16 m=16
XSN4 an4 b4 vss vss sky130_fd_pr__nfet_01v8 w=480 l=0.15 nf=96 ad=69.6 as=71.05 pd=507.84 ps=518.42
XRN4 an4 vmid vss sky130_fd_pr__res_high_po w=0.35 l=215
Cbn4 an4 vss 32f
XCN5 out_n an5 sky130_fd_pr__cap_mim_m3_1 w=9.7 l=9.7 mult=32 m=32
XSN5 an5 b5 vss vss sky130_fd_pr__nfet_01v8 w=960 l=0.15 nf=192 ad=139.2 as=140.65 pd=1015.68 ps=1026.26
XRN5 an5 vmid vss sky130_fd_pr__res_high_po w=0.35 l=215
Cbn5 an5 vss 64f
XCN6 out_n an6 sky130_fd_pr__cap_mim_m3_1 w=9.7 l=9.7 mult=64 m=64
XSN6 an6 b6 vss vss sky130_fd_pr__nfet_01v8 w=960 l=0.15 nf=192 ad=139.2 as=140.65 pd=1015.68 ps=1026.26 mult=2 m=2
XRN6 an6 vmid vss sky130_fd_pr__res_high_po w=0.35 l=215
Cbn6 an6 vss 128f
XCN7 out_n an7 sky130_fd_pr__cap_mim_m3_1 w=9.7 l=9.7 mult=128 m=128
XSN7 an7 b7 vss vss sky130_fd_pr__nfet_01v8 w=960 l=0.15 nf=192 ad=139.2 as=140.65 pd=1015.68 ps=1026.26 mult=4 m=4
XRN7 an7 vmid vss sky130_fd_pr__res_high_po w=0.35 l=215
Cbn7 an7 vss 256f

.ends tune_array
