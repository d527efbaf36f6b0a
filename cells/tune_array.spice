.subckt tune_array out_p out_n b0 b1 b2 b3 b4 b5 b6 b7 vmid vss

* bit k: 2^k unit mims, bottom plate on the switch side, to a 2^k unit switch
* unit mim 9.7 um square, 0.19 pF, sets code 255 near 183 MHz with 15 nH
* unit switch 24 um, the widest that keeps code 0 above 512 MHz at ss_hot and the
* tank ratio above 8 at ff_cold with the drawn bottom plates, array q about 75 at
* 200 MHz at ss_hot
* switches in 12 um fingers, two a unit, so every bit is whole fingers and a half's
* switches fit one row under its array
* junction areas and perimeters as extracted, 1.98 um2 and 12.33 um a finger
* bits 6 and 7 are copies of a 32-unit switch, the widest the models take
* 200k hold to vmid keeps an off node between the rails at full swing
* bits 6 and 7 have two and four holds in parallel, so that every plate from bit 5
* up recovers to vmid with a time constant near 1.3 us after its switch turns off

* p half
XCP0 out_p ap0 sky130_fd_pr__cap_mim_m3_1 w=9.7 l=9.7 mult=1 m=1
XSP0 ap0 b0 vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=2 ad=3.96 as=3.96 pd=24.66 ps=24.66
XRP0 ap0 vmid vss sky130_fd_pr__res_high_po w=0.35 l=215
XCP1 out_p ap1 sky130_fd_pr__cap_mim_m3_1 w=9.7 l=9.7 mult=2 m=2
XSP1 ap1 b1 vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=4 ad=7.92 as=7.92 pd=49.32 ps=49.32
XRP1 ap1 vmid vss sky130_fd_pr__res_high_po w=0.35 l=215
XCP2 out_p ap2 sky130_fd_pr__cap_mim_m3_1 w=9.7 l=9.7 mult=4 m=4
XSP2 ap2 b2 vss vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=8 ad=15.84 as=15.84 pd=98.64 ps=98.64
XRP2 ap2 vmid vss sky130_fd_pr__res_high_po w=0.35 l=215
XCP3 out_p ap3 sky130_fd_pr__cap_mim_m3_1 w=9.7 l=9.7 mult=8 m=8
XSP3 ap3 b3 vss vss sky130_fd_pr__nfet_01v8 w=192 l=0.15 nf=16 ad=31.68 as=31.68 pd=197.28 ps=197.28
XRP3 ap3 vmid vss sky130_fd_pr__res_high_po w=0.35 l=215
XCP4 out_p ap4 sky130_fd_pr__cap_mim_m3_1 w=9.7 l=9.7 mult=16 m=16
XSP4 ap4 b4 vss vss sky130_fd_pr__nfet_01v8 w=384 l=0.15 nf=32 ad=63.36 as=63.36 pd=394.56 ps=394.56
XRP4 ap4 vmid vss sky130_fd_pr__res_high_po w=0.35 l=215
XCP5 out_p ap5 sky130_fd_pr__cap_mim_m3_1 w=9.7 l=9.7 mult=32 m=32
XSP5 ap5 b5 vss vss sky130_fd_pr__nfet_01v8 w=768 l=0.15 nf=64 ad=126.72 as=126.72 pd=789.12 ps=789.12
XRP5 ap5 vmid vss sky130_fd_pr__res_high_po w=0.35 l=215
XCP6 out_p ap6 sky130_fd_pr__cap_mim_m3_1 w=9.7 l=9.7 mult=64 m=64
XSP6 ap6 b6 vss vss sky130_fd_pr__nfet_01v8 w=768 l=0.15 nf=64 ad=126.72 as=126.72 pd=789.12 ps=789.12 mult=2 m=2
XRP6 ap6 vmid vss sky130_fd_pr__res_high_po w=0.35 l=215 mult=2 m=2
XCP7 out_p ap7 sky130_fd_pr__cap_mim_m3_1 w=9.7 l=9.7 mult=128 m=128
XSP7 ap7 b7 vss vss sky130_fd_pr__nfet_01v8 w=768 l=0.15 nf=64 ad=126.72 as=126.72 pd=789.12 ps=789.12 mult=4 m=4
XRP7 ap7 vmid vss sky130_fd_pr__res_high_po w=0.35 l=215 mult=4 m=4

* n half
XCN0 out_n an0 sky130_fd_pr__cap_mim_m3_1 w=9.7 l=9.7 mult=1 m=1
XSN0 an0 b0 vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=2 ad=3.96 as=3.96 pd=24.66 ps=24.66
XRN0 an0 vmid vss sky130_fd_pr__res_high_po w=0.35 l=215
XCN1 out_n an1 sky130_fd_pr__cap_mim_m3_1 w=9.7 l=9.7 mult=2 m=2
XSN1 an1 b1 vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=4 ad=7.92 as=7.92 pd=49.32 ps=49.32
XRN1 an1 vmid vss sky130_fd_pr__res_high_po w=0.35 l=215
XCN2 out_n an2 sky130_fd_pr__cap_mim_m3_1 w=9.7 l=9.7 mult=4 m=4
XSN2 an2 b2 vss vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=8 ad=15.84 as=15.84 pd=98.64 ps=98.64
XRN2 an2 vmid vss sky130_fd_pr__res_high_po w=0.35 l=215
XCN3 out_n an3 sky130_fd_pr__cap_mim_m3_1 w=9.7 l=9.7 mult=8 m=8
XSN3 an3 b3 vss vss sky130_fd_pr__nfet_01v8 w=192 l=0.15 nf=16 ad=31.68 as=31.68 pd=197.28 ps=197.28
XRN3 an3 vmid vss sky130_fd_pr__res_high_po w=0.35 l=215
XCN4 out_n an4 sky130_fd_pr__cap_mim_m3_1 w=9.7 l=9.7 mult=16 m=16
XSN4 an4 b4 vss vss sky130_fd_pr__nfet_01v8 w=384 l=0.15 nf=32 ad=63.36 as=63.36 pd=394.56 ps=394.56
XRN4 an4 vmid vss sky130_fd_pr__res_high_po w=0.35 l=215
XCN5 out_n an5 sky130_fd_pr__cap_mim_m3_1 w=9.7 l=9.7 mult=32 m=32
XSN5 an5 b5 vss vss sky130_fd_pr__nfet_01v8 w=768 l=0.15 nf=64 ad=126.72 as=126.72 pd=789.12 ps=789.12
XRN5 an5 vmid vss sky130_fd_pr__res_high_po w=0.35 l=215
XCN6 out_n an6 sky130_fd_pr__cap_mim_m3_1 w=9.7 l=9.7 mult=64 m=64
XSN6 an6 b6 vss vss sky130_fd_pr__nfet_01v8 w=768 l=0.15 nf=64 ad=126.72 as=126.72 pd=789.12 ps=789.12 mult=2 m=2
XRN6 an6 vmid vss sky130_fd_pr__res_high_po w=0.35 l=215 mult=2 m=2
XCN7 out_n an7 sky130_fd_pr__cap_mim_m3_1 w=9.7 l=9.7 mult=128 m=128
XSN7 an7 b7 vss vss sky130_fd_pr__nfet_01v8 w=768 l=0.15 nf=64 ad=126.72 as=126.72 pd=789.12 ps=789.12 mult=4 m=4
XRN7 an7 vmid vss sky130_fd_pr__res_high_po w=0.35 l=215 mult=4 m=4

.ends tune_array
