.subckt lo_quad vdd vss in_p in_n lo_p lo_n out_p out_n

* SWITCHES
* 96/0.5 for the match of each switch pair, whose Vt step sets the IM2: sigma Vt falls as 1/sqrt(WL), and the
* longer channel makes less IM2 for the same step. M6 meets no island end, so it has one source region less.
XM3 out_p lo_p in_p vss sky130_fd_pr__nfet_01v8 l=0.5 w=96 nf=8 ad=14.4 as=18 pd=98.4 ps=123
XM4 out_n lo_n in_p vss sky130_fd_pr__nfet_01v8 l=0.5 w=96 nf=8 ad=14.4 as=18 pd=98.4 ps=123
XM5 out_p lo_n in_n vss sky130_fd_pr__nfet_01v8 l=0.5 w=96 nf=8 ad=14.4 as=18 pd=98.4 ps=123
XM6 out_n lo_p in_n vss sky130_fd_pr__nfet_01v8 l=0.5 w=96 nf=8 ad=14.4 as=14.4 pd=98.4 ps=98.4

* LOADS RC
* 543 ohm a side at tt, as one stripe of l = 8.3 was, a 0.32 V drop at 0.6 mA. Four stripes average four
* draws of the head term (6.3 percent over sqrt(w) in the kit) and spread the body over four times the area.
XRC_p1 vdd out_p vss sky130_fd_pr__res_high_po_5p73 l=37.05
XRC_p2 vdd out_p vss sky130_fd_pr__res_high_po_5p73 l=37.05
XRC_p3 vdd out_p vss sky130_fd_pr__res_high_po_5p73 l=37.05
XRC_p4 vdd out_p vss sky130_fd_pr__res_high_po_5p73 l=37.05
XRC_n1 vdd out_n vss sky130_fd_pr__res_high_po_5p73 l=37.05
XRC_n2 vdd out_n vss sky130_fd_pr__res_high_po_5p73 l=37.05
XRC_n3 vdd out_n vss sky130_fd_pr__res_high_po_5p73 l=37.05
XRC_n4 vdd out_n vss sky130_fd_pr__res_high_po_5p73 l=37.05

* IF TUNING
* 1.2 pF from each drain to vdd, with the follower input network, puts the first pole near 200 MHz
* to vdd and not across the loads, so the drains cannot be kicked above vdd while the quad is off at start-up
XCt_p out_p vdd sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
XCt_n out_n vdd sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
.ends lo_quad
