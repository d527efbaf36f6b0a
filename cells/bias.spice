.subckt bias en test itail vbcg vbcas vbst rx_on osc_on bias_ok vdd vss

* mode decode
XMN1 enb en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum logic
XMP1 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; weak pfet, twice the nfet
XMN2 rx_on enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; output to other cells
XMP2 rx_on enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; output to other cells
XMN3 osc_onb test nand_mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series pair, doubled
XMP9 nand_mid enb osc_onb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeps nand_mid from floating
XMN4 nand_mid enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series pair, doubled
XMP3 osc_onb test vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; minimum logic
XMP4 osc_onb enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; minimum logic
XMN5 osc_on osc_onb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; output to other cells
XMP5 osc_on osc_onb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; output to other cells
XMN6 core_enb en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum logic
XMN7 core_enb test vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum logic
XMP6 core_enb en nor_mid vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; series pair, doubled
XMP7 nor_mid test vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; series pair, doubled
XMN9 nor_mid test core_enb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeps nor_mid from floating
XMN8 core_en core_enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum logic
XMP8 core_en core_enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; minimum logic

* beta multiplier
* mn10 and mn12 hold mn11 and mn13 at the same low drain voltage, so that their
* barrier lowering cancels and gm holds at 1.62 v, where vbp sits near 0.36 v.
XMP10 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22 ; wide, for headroom at ss and 1.62 v
XMP11 top vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22 ; matches mp10
XR1 top vbn vss sky130_fd_pr__res_high_po w=1.41 l=8 ; sets x1 and x2 near 0.25 v
XMN10 vbn top x1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 ; half the density of mn11
XMN11 x1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; same as the reference finger
XMN12 vbp top x2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 ; matches mn10
XMN13 x2 vbn deg vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74 ; four times mn11
XR2 deg vss vss sky130_fd_pr__res_high_po w=1.41 l=3.43 ; sets gm of mn11, iref 98 ua at tt

* power down and start-up
* the follower drain is switched, not the long pull-up, whose channel charge
* would otherwise drive kick far below vss at every enable edge.
XMP12 vbp core_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds the mirror off
XMN14 vbn core_enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds the loop at zero
XMN18 x2 core_enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeps x2 from floating below vss
XMP13 kick vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long, sub-microamp pull-up
XMN15 kick vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; beats mp13 well before vbn settles
XMP14 kick_supply core_enb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; switch only
XC1 kick vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; soaks up coupling from mn17
XMN16 kick_supply core_enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; parks the follower drain
XMN17 kick_supply kick top vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; follower, off once top settles

* leg gate switches
* the legs are switched at their gates, since a series pfet has no headroom at ss.
XMN20 vbp_rx rx_on vbp vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; slow turn-on of the legs
XMP20 vbp_rx rx_on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; parks the leg off
XMN21 vbp_osc osc_on vbp vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; slow turn-on of the leg
XMP21 vbp_osc osc_on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; parks the leg off

* lna reference
XMP22 vbcg vbp_rx vdd vdd sky130_fd_pr__pfet_01v8 w=31 l=1 nf=4 ad=4.495 as=6.7425 pd=32.28 ps=48.43 ; 3.1 ma in each 384-finger input device, for nf at ss_hot on the drawn stage
* The reference's drain is held where the input devices' drains sit, under a
* copy of a steering unit, so that their current does not follow the drain
* voltage through barrier lowering.
XMN29 vbcg vbst vbcg_d vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.7 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; a twelfth of a steering unit, at its current density
XMN22 vbcg_d vbcg vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.35 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74 ; four fingers of the input device
XMN23 vbcg enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; discharges 5.6 pf

* steering on-level
* vbst sits one steering vgs above the drop across xr5, which places the input
* devices' drains near 0.25 v, so that the steering units keep vdsat and margin
* below the cascode's source at ss_hot.
XMP29 vbst vbp_rx vdd vdd sky130_fd_pr__pfet_01v8 w=31 l=1 nf=4 ad=4.495 as=6.7425 pd=32.28 ps=48.43 ; same current as mp22
XMN30 vbst vbst zst vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.7 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; a twelfth of a steering unit
XR5 zst vss vss sky130_fd_pr__res_high_po w=1.41 l=30 ; drain level of the input devices
XMN31 vbst enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; discharges 5 pf

* cascode gates, at vdd in both modes
* A level below vdd would leave the common-gate drains near 0.35 V, and the
* cascode alone would take the tank's peak. At vdd the drains sit one cascode
* vgs below the supply (0.6 V at ss_cold, 1.0 V at ff_cold), so the two devices
* share it.
XMP24 vbcas core_enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; pulls 5.6 pf to vdd
XMN26 vbcas core_enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; parks vbcas low when off

* oscillator tail
XMP25 itail vbp_osc vdd vdd sky130_fd_pr__pfet_01v8 w=82.5 l=1 nf=16 ad=11.9625 as=13.4578 pd=87.14 ps=98.0325 ; 100 ua at tt, a 3 % wider copy
XC2 itail vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; soaks up the gate swing of mp25

* start flag
XMP26 ok_sense vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 ; a quarter of iref
XR4 ok_sense vss vss sky130_fd_pr__res_high_po w=0.35 l=50 ; 1.2 v at tt, trips near half of iref
XMN27 ok_n ok_sense vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; skewed low trip
XMP27 ok_n ok_sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; skewed low trip
XMN28 bias_ok ok_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives a small digital load
XMP28 bias_ok ok_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives a small digital load
.ends bias
