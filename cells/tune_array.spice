.subckt tune_array out_p out_n b0 b1 b2 b3 b4 b5 b6 b7 vmid vss

* bit k: 2^k unit mims, bottom plate on the switch side, to a 2^k unit switch
* unit mim 9.7 um square, 0.19 pF, sets code 255 near 183 MHz with 15 nH
* unit switch 22 um, so that the tank ratio stays above 8 where slow devices,
* whose junctions load code 0 most, meet low mims; array q about 69 at 200 MHz
* at ss_hot
* switches in 11 um fingers, two a unit, so every bit is whole fingers and a half's
* switches fit one row under its array
* junction areas and perimeters as extracted, 1.815 um2 and 11.33 um a finger
* bits 6 and 7 are copies of a 32-unit switch, the widest the models take
* 200k hold to vmid keeps an off node between the rails at full swing
* bits 6 and 7 have two and four holds in parallel, so that every plate from bit 5
* up recovers to vmid with a time constant near 1.3 us after its switch turns off

* p half
XCP0 out_p ap0 sky130_fd_pr__cap_mim_m3_1 w=9.7 l=9.7 mult=1 m=1
XSP0 ap0 b0 vss vss sky130_fd_pr__nfet_01v8 w=22 l=0.15 nf=2 ad=3.63 as=3.63 pd=22.66 ps=22.66
XRP0 ap0 vmid vss sky130_fd_pr__res_high_po w=0.35 l=215
XCP1 out_p ap1 sky130_fd_pr__cap_mim_m3_1 w=9.7 l=9.7 mult=2 m=2
XSP1 ap1 b1 vss vss sky130_fd_pr__nfet_01v8 w=44 l=0.15 nf=4 ad=7.26 as=7.26 pd=45.32 ps=45.32
XRP1 ap1 vmid vss sky130_fd_pr__res_high_po w=0.35 l=215
XCP2 out_p ap2 sky130_fd_pr__cap_mim_m3_1 w=9.7 l=9.7 mult=4 m=4
XSP2 ap2 b2 vss vss sky130_fd_pr__nfet_01v8 w=88 l=0.15 nf=8 ad=14.52 as=14.52 pd=90.64 ps=90.64
XRP2 ap2 vmid vss sky130_fd_pr__res_high_po w=0.35 l=215
XCP3 out_p ap3 sky130_fd_pr__cap_mim_m3_1 w=9.7 l=9.7 mult=8 m=8
XSP3 ap3 b3 vss vss sky130_fd_pr__nfet_01v8 w=176 l=0.15 nf=16 ad=29.04 as=29.04 pd=181.28 ps=181.28
XRP3 ap3 vmid vss sky130_fd_pr__res_high_po w=0.35 l=215
XCP4 out_p ap4 sky130_fd_pr__cap_mim_m3_1 w=9.7 l=9.7 mult=16 m=16
XSP4 ap4 b4 vss vss sky130_fd_pr__nfet_01v8 w=352 l=0.15 nf=32 ad=58.08 as=58.08 pd=362.56 ps=362.56
XRP4 ap4 vmid vss sky130_fd_pr__res_high_po w=0.35 l=215
XCP5 out_p ap5 sky130_fd_pr__cap_mim_m3_1 w=9.7 l=9.7 mult=32 m=32
XSP5 ap5 b5 vss vss sky130_fd_pr__nfet_01v8 w=704 l=0.15 nf=64 ad=116.16 as=116.16 pd=725.12 ps=725.12
XRP5 ap5 vmid vss sky130_fd_pr__res_high_po w=0.35 l=215
XCP6 out_p ap6 sky130_fd_pr__cap_mim_m3_1 w=9.7 l=9.7 mult=64 m=64
XSP6 ap6 b6 vss vss sky130_fd_pr__nfet_01v8 w=704 l=0.15 nf=64 ad=116.16 as=116.16 pd=725.12 ps=725.12 mult=2 m=2
XRP6 ap6 vmid vss sky130_fd_pr__res_high_po w=0.35 l=215 mult=2 m=2
XCP7 out_p ap7 sky130_fd_pr__cap_mim_m3_1 w=9.7 l=9.7 mult=128 m=128
XSP7 ap7 b7 vss vss sky130_fd_pr__nfet_01v8 w=704 l=0.15 nf=64 ad=116.16 as=116.16 pd=725.12 ps=725.12 mult=4 m=4
XRP7 ap7 vmid vss sky130_fd_pr__res_high_po w=0.35 l=215 mult=4 m=4

* n half
XCN0 out_n an0 sky130_fd_pr__cap_mim_m3_1 w=9.7 l=9.7 mult=1 m=1
XSN0 an0 b0 vss vss sky130_fd_pr__nfet_01v8 w=22 l=0.15 nf=2 ad=3.63 as=3.63 pd=22.66 ps=22.66
XRN0 an0 vmid vss sky130_fd_pr__res_high_po w=0.35 l=215
XCN1 out_n an1 sky130_fd_pr__cap_mim_m3_1 w=9.7 l=9.7 mult=2 m=2
XSN1 an1 b1 vss vss sky130_fd_pr__nfet_01v8 w=44 l=0.15 nf=4 ad=7.26 as=7.26 pd=45.32 ps=45.32
XRN1 an1 vmid vss sky130_fd_pr__res_high_po w=0.35 l=215
XCN2 out_n an2 sky130_fd_pr__cap_mim_m3_1 w=9.7 l=9.7 mult=4 m=4
XSN2 an2 b2 vss vss sky130_fd_pr__nfet_01v8 w=88 l=0.15 nf=8 ad=14.52 as=14.52 pd=90.64 ps=90.64
XRN2 an2 vmid vss sky130_fd_pr__res_high_po w=0.35 l=215
XCN3 out_n an3 sky130_fd_pr__cap_mim_m3_1 w=9.7 l=9.7 mult=8 m=8
XSN3 an3 b3 vss vss sky130_fd_pr__nfet_01v8 w=176 l=0.15 nf=16 ad=29.04 as=29.04 pd=181.28 ps=181.28
XRN3 an3 vmid vss sky130_fd_pr__res_high_po w=0.35 l=215
XCN4 out_n an4 sky130_fd_pr__cap_mim_m3_1 w=9.7 l=9.7 mult=16 m=16
XSN4 an4 b4 vss vss sky130_fd_pr__nfet_01v8 w=352 l=0.15 nf=32 ad=58.08 as=58.08 pd=362.56 ps=362.56
XRN4 an4 vmid vss sky130_fd_pr__res_high_po w=0.35 l=215
XCN5 out_n an5 sky130_fd_pr__cap_mim_m3_1 w=9.7 l=9.7 mult=32 m=32
XSN5 an5 b5 vss vss sky130_fd_pr__nfet_01v8 w=704 l=0.15 nf=64 ad=116.16 as=116.16 pd=725.12 ps=725.12
XRN5 an5 vmid vss sky130_fd_pr__res_high_po w=0.35 l=215
XCN6 out_n an6 sky130_fd_pr__cap_mim_m3_1 w=9.7 l=9.7 mult=64 m=64
XSN6 an6 b6 vss vss sky130_fd_pr__nfet_01v8 w=704 l=0.15 nf=64 ad=116.16 as=116.16 pd=725.12 ps=725.12 mult=2 m=2
XRN6 an6 vmid vss sky130_fd_pr__res_high_po w=0.35 l=215 mult=2 m=2
XCN7 out_n an7 sky130_fd_pr__cap_mim_m3_1 w=9.7 l=9.7 mult=128 m=128
XSN7 an7 b7 vss vss sky130_fd_pr__nfet_01v8 w=704 l=0.15 nf=64 ad=116.16 as=116.16 pd=725.12 ps=725.12 mult=4 m=4
XRN7 an7 vmid vss sky130_fd_pr__res_high_po w=0.35 l=215 mult=4 m=4

.ends tune_array
