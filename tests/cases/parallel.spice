* two bits of a small array, as Magic writes them
.subckt pair out b0 b1 mid vss
X0 out a0 sky130_fd_pr__cap_mim_m3_1 l=9.7 w=9.7
X1 vss b0 a0 vss sky130_fd_pr__nfet_01v8 ad=1.98 pd=12.33 as=1.98 ps=12.33 w=12 l=0.15
X2 a0 b0 vss vss sky130_fd_pr__nfet_01v8 ad=1.98 pd=12.33 as=1.98 ps=12.33 w=12 l=0.15
X3 out a1 sky130_fd_pr__cap_mim_m3_1 l=9.7 w=9.7
X4 out a1 sky130_fd_pr__cap_mim_m3_1 l=9.7 w=9.7
X5 vss b1 a1 vss sky130_fd_pr__nfet_01v8 ad=3.72 pd=24.62 as=1.98 ps=12.33 w=12 l=0.15
X6 a1 b1 vss vss sky130_fd_pr__nfet_01v8 ad=1.98 pd=12.33 as=3.72 ps=24.62 w=12 l=0.15
X7 a1 b1 vss vss sky130_fd_pr__nfet_01v8 ad=1.98 pd=12.33 as=1.98 ps=12.33
+ w=12 l=0.15
X8 mid a1 vss sky130_fd_pr__res_high_po_0p35 l=215
Cw0 a0 vss 8.5e-15
Cw1 a1 vss 1.7e-14
.ends pair
