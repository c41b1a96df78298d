.subckt lo_quad vdd vss in_p in_n lo_p lo_n out_p out_n

* SWITCHES
* 48/0.15 at 0.6 mA: gm/ID 13 in the tt gm/ID table, 1/gm near 130 ohm for the current split against RT
XM3 out_p lo_p in_p vss sky130_fd_pr__nfet_01v8 l=0.15 w=48 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
XM4 out_n lo_n in_p vss sky130_fd_pr__nfet_01v8 l=0.15 w=48 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
XM5 out_p lo_n in_n vss sky130_fd_pr__nfet_01v8 l=0.15 w=48 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
XM6 out_n lo_p in_n vss sky130_fd_pr__nfet_01v8 l=0.15 w=48 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9

* LOADS RC
* 545 ohm at 0.6 mA each, a 0.32 V drop at tt and 0.38 V at slow, high R and C, 85 C; 5.73 um wide for matching
XRC_p vdd out_p vss sky130_fd_pr__res_high_po_5p73 l=8.3
XRC_n vdd out_n vss sky130_fd_pr__res_high_po_5p73 l=8.3

* IF TUNING
* 1.2 pF from each drain to vdd, with the follower input network, puts the first pole near 200 MHz
* to vdd and not across the loads, so the drains cannot be kicked above vdd while the quad is off at start-up
XCt_p out_p vdd sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
XCt_n out_n vdd sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
.ends lo_quad
