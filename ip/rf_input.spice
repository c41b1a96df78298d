.subckt rf_input vss rf_p rf_n v_rfcm g_p g_n

* INPUT COUPLING
* 6 pF keeps the series reactance near 14 ohm at 1.9 GHz; bottom plate on the pin side
XCin_p1 g_p rf_p sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7
XCin_p2 g_p rf_p sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7
XCin_n1 g_n rf_n sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7
XCin_n2 g_n rf_n sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7

* TERMINATION
* 2 x 50 ohm to the common-mode bias as three 150 ohm stripes a side. The kit's 5.73 um model
* holds the heads and contacts, so the simulated netlist holds them too.
* l=1.36: 59 ohm of heads and 91 ohm of body a stripe at tt
XRt_p1 g_p v_rfcm vss sky130_fd_pr__res_high_po_5p73 l=1.36
XRt_p2 g_p v_rfcm vss sky130_fd_pr__res_high_po_5p73 l=1.36
XRt_p3 g_p v_rfcm vss sky130_fd_pr__res_high_po_5p73 l=1.36
XRt_n1 g_n v_rfcm vss sky130_fd_pr__res_high_po_5p73 l=1.36
XRt_n2 g_n v_rfcm vss sky130_fd_pr__res_high_po_5p73 l=1.36
XRt_n3 g_n v_rfcm vss sky130_fd_pr__res_high_po_5p73 l=1.36
.ends rf_input
