.subckt limiter out_p out_n osc_on lim_out vdd vss
* Single-ended chain from out_p. The out_n side carries an identical dummy
* input stage, so both tank halves see the same load in either mode.

* enable
XMonn on_b osc_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic only
XMonp on_b osc_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic only
XMhead vlim on_b vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ about 20 mv drop
XMheadc vinv on_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ inverter stages only

* input coupling
* The bottom plate (c1) faces the tank, so its substrate capacitance does not
* divide the signal at the gate.
XCp in_p out_p sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ 22 ff, load under 30 ff
XCn in_n out_n sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ matches XCp
Cwp in_p vss 1f $ estimated wire
Cwn in_n vss 1f $ estimated wire
XMclp in_p on_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tank loss under 1 % in receive
XMcln in_n on_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XMclp

* resistor-loaded stages and their replica
* A CMOS inverter biased at its own threshold runs in weak inversion at ss,
* 1.62 V and -40 C (about 1 uA/um), too slow for 650 MHz, so the first two
* stages are nfets with poly loads. The replica sets the input bias.
XRr vlim vb vss sky130_fd_pr__res_high_po w=0.35 l=40 $ copy of XRl1
XMr vb vb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of XM1
XRbp vb in_p vss sky130_fd_pr__res_high_po w=0.35 l=110 $ input corner below 60 mhz
XRbn vb in_n vss sky130_fd_pr__res_high_po w=0.35 l=110 $ matches XRbp
XRl1 vlim a1 vss sky130_fd_pr__res_high_po w=0.35 l=40 $ gain 5 at 650 mhz, ss cold
XM1 a1 in_p vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gain 5 at 650 mhz, ss cold
XRl2 vlim a2 vss sky130_fd_pr__res_high_po w=0.35 l=40 $ as XRl1
XM2 a2 a1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XM1
XRl1d vlim a1d vss sky130_fd_pr__res_high_po w=0.35 l=40 $ dummy of XRl1
XM1d a1d in_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dummy of XM1
XM2d vss a1d vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate load as XM2

* inverter stages
* AC coupling drops the offset of the two gain stages, which would otherwise
* push the inverters off their threshold.
XCb c0 a2 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ 14 ff, divides under 20 %
XMrcn vc vc vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ copy of XMc1n
XMrcp vc vc vinv vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of XMc1p
XCd vc vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 ff, bias ripple filter
XRbc vc c0 vss sky130_fd_pr__res_high_po w=0.35 l=200 $ corner below 60 mhz
XMc1n c1 c0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ large input, small load
XMc1p c1 c0 vinv vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ large input, small load
XMc2n c2 c1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ fanout one
XMc2p c2 c1 vinv vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fanout one

* gate and driver
XMgna nb c2 ga vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked pull-down
XMgnb ga osc_on vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked pull-down
XMgpa nb c2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ single pull-up
XMgpb nb osc_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static hold only
XMon lim_out nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ prescaler clock load
XMop lim_out nb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ prescaler clock load

.ends limiter
