.subckt rf_gm vdd vss g_p g_n src_p src_n out_p out_n

* RF PAIR
* 2.5 mA at 12.3 uA/um and L=0.18, for output resistance at 0.5 V of Vds with vdd at 1.62 V
* isolated p-well, body tied to source, so the 0.5 V source costs no body effect
XM1 d_p g_p src_p src_p sky130_fd_pr__nfet_01v8 l=0.18 w=204 nf=34 ad=29.58 as=31.32 pd=213.86 ps=226.44
XM2 d_n g_n src_n src_n sky130_fd_pr__nfet_01v8 l=0.18 w=204 nf=34 ad=29.58 as=31.32 pd=213.86 ps=226.44

* DEGENERATION
* 2RE = 40 ohm as two halves in one 24 um wide stripe, tapped between them, so the signal
* crosses only the two end heads. Each body is 15.3 ohm, and its head (2.4 ohm), half the tap
* (0.5 ohm) and the source contacts and bus (1.2 ohm) bring each half to 19.4 ohm.
XRe_p src_p src_c sky130_fd_pr__res_generic_po w=24 l=7.6
XRe_n src_n src_c sky130_fd_pr__res_generic_po w=24 l=7.6

* LOADS RT
* 240 ohm as two 480 ohm legs, 5.73 um wide for 2.5 mA; 0.6 V drop at tt
XRT_p1 vdd d_p vss sky130_fd_pr__res_high_po_5p73 l=7.2
XRT_p2 vdd d_p vss sky130_fd_pr__res_high_po_5p73 l=7.2
XRT_n1 vdd d_n vss sky130_fd_pr__res_high_po_5p73 l=7.2
XRT_n2 vdd d_n vss sky130_fd_pr__res_high_po_5p73 l=7.2

* FOLDING CAPACITORS CC
* 4 pF, 21 ohm at 1.9 GHz against RT; bottom plate on the low-impedance drain side
XCc_p1 out_p d_p sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XCc_p2 out_p d_p sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XCc_n1 out_n d_n sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XCc_n2 out_n d_n sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
.ends rf_gm
