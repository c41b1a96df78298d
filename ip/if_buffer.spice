.subckt if_buffer vdd vss in_p in_n src_p src_n out_p out_n

* SECOND POLE
* 400 ohm and 0.5 pF with the quad load put the second pole near 600 MHz
XRs_p in_p g_p vss sky130_fd_pr__res_high_po w=5.73 l=5.78
XRs_n in_n g_n vss sky130_fd_pr__res_high_po w=5.73 l=5.78
XCs_p g_p vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XCs_n g_n vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* FOLLOWERS
* 144/0.15 at 1 mA: gm/ID 15.3 in the tt gm/ID table, gm near 15 mS, so under 1 dB into 1 kohm with the output resistor; isolated p-well, body tied to source
XM7 vdd g_p src_p src_p sky130_fd_pr__nfet_01v8 l=0.15 w=144 nf=24 ad=20.88 as=22.62 pd=150.96 ps=163.54
XM8 vdd g_n src_n src_n sky130_fd_pr__nfet_01v8 l=0.15 w=144 nf=24 ad=20.88 as=22.62 pd=150.96 ps=163.54

* OUTPUT ISOLATION
* 25 ohm keeps the pin capacitance off the follower source
XRo_p src_p out_p sky130_fd_pr__res_generic_po w=4 l=2
XRo_n src_n out_n sky130_fd_pr__res_generic_po w=4 l=2
.ends if_buffer
