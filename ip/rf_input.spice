.subckt rf_input vss rf_p rf_n v_rfcm g_p g_n

* INPUT COUPLING
* 6 pF keeps the series reactance near 14 ohm at 1.9 GHz; bottom plate on the pin side
XCin_p1 g_p rf_p sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7
XCin_p2 g_p rf_p sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7
XCin_n1 g_n rf_n sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7
XCin_n2 g_n rf_n sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7

* TERMINATION
* 2 x 50 ohm to the common-mode bias. The kit's generic poly model holds the body only, so the
* body is 38.5 ohm and the two heads (35 contacts a row at 145 ohm, two rows) add about 10 ohm.
XRt_p g_p v_rfcm sky130_fd_pr__res_generic_po w=12 l=9.6
XRt_n g_n v_rfcm sky130_fd_pr__res_generic_po w=12 l=9.6
.ends rf_input
