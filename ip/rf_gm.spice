.subckt rf_gm vdd vss rf_p rf_n v_rfcm src_p src_n out_p out_n

* INPUT COUPLING
* 6 pF keeps the series reactance near 14 ohm at 1.9 GHz; bottom plate on the pin side
XCin_p1 g_p rf_p sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7
XCin_p2 g_p rf_p sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7
XCin_n1 g_n rf_n sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7
XCin_n2 g_n rf_n sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7

* TERMINATION
* 2 x 50 ohm to the common-mode bias; 49.6 ohm/sq generic poly
XRt_p g_p v_rfcm sky130_fd_pr__res_generic_po w=4 l=4.03
XRt_n g_n v_rfcm sky130_fd_pr__res_generic_po w=4 l=4.03

* RF PAIR
* 2.5 mA at 14.7 uA/um: gm/ID 12.6 in the tt gm/ID table (L=0.15), so 1/gm is about 32 ohm
* isolated p-well, body tied to source, so the 0.5 V source costs no body effect
XM1 d_p g_p src_p src_p sky130_fd_pr__nfet_01v8 l=0.15 w=170 nf=34 ad=24.6 as=26.1 pd=179.9 ps=190.4
XM2 d_n g_n src_n src_n sky130_fd_pr__nfet_01v8 l=0.15 w=170 nf=34 ad=24.6 as=26.1 pd=179.9 ps=190.4

* DEGENERATION
* 2RE = 40 ohm as two 20 ohm halves for a symmetric layout
XRe_p src_p src_c sky130_fd_pr__res_generic_po w=4 l=1.61
XRe_n src_n src_c sky130_fd_pr__res_generic_po w=4 l=1.61

* LOADS RT
* 240 ohm as two 480 ohm legs, 5.73 um wide for 2.5 mA; 0.6 V drop at tt
XRT_p1 vdd d_p vss sky130_fd_pr__res_high_po w=5.73 l=7.2
XRT_p2 vdd d_p vss sky130_fd_pr__res_high_po w=5.73 l=7.2
XRT_n1 vdd d_n vss sky130_fd_pr__res_high_po w=5.73 l=7.2
XRT_n2 vdd d_n vss sky130_fd_pr__res_high_po w=5.73 l=7.2

* FOLDING CAPACITORS CC
* 4 pF, 21 ohm at 1.9 GHz against RT; bottom plate on the low-impedance drain side
XCc_p1 out_p d_p sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XCc_p2 out_p d_p sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XCc_n1 out_n d_n sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XCc_n2 out_n d_n sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
.ends rf_gm
