.subckt gain_driver g0 g1 rx_on vbst s1 s2 s4 d1 d2 d4 vss

* Every gate runs from vbst, so the steering gates swing between vss and the
* on-level. An input at vdd holds a pfet off, since vdd is above vbst.

* group 4, dumped for g = 1, 2 and 3
XMN4A s4 rx_on n4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series pull-down, doubled
XMN4B n4 g0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series pull-down, doubled
XMN4C n4 g1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series pull-down, doubled
XMP4A s4 rx_on vbst vbst sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives 0.4 pf of gate in well under 0.1 us
XMP4B s4 g0 p4 vbst sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; series pull-up, doubled
XMP4C p4 g1 vbst vbst sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; series pull-up, doubled
XMN4D d4 s4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; twin gates
XMP4D d4 s4 vbst vbst sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twin gates

* group 2, dumped for g = 2 and 3
XMN2A s2 rx_on n2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series pull-down, doubled
XMN2B n2 g1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series pull-down, doubled
XMP2A s2 rx_on vbst vbst sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; half the load of group 4
XMP2B s2 g1 vbst vbst sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; half the load of group 4
XMN2D d2 s2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; twin gates
XMP2D d2 s2 vbst vbst sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twin gates

* group 1, dumped for g = 3
XMN1A s1 rx_on n1a vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series pull-down, doubled
XMN1B n1a g0 n1b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series pull-down, doubled
XMN1C n1b g1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series pull-down, doubled
XMP1A s1 rx_on vbst vbst sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; a quarter of the load of group 4
XMP1B s1 g0 vbst vbst sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; a quarter of the load of group 4
XMP1C s1 g1 vbst vbst sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; a quarter of the load of group 4
XMN1D d1 s1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; twin gate
XMP1D d1 s1 vbst vbst sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twin gate
.ends gain_driver
