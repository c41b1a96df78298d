.subckt rf_gm vdd vss g_p g_n src_p src_n out_p out_n

* RF PAIR
* 2.5 mA at 12.3 uA/um and L=0.18, for output resistance at 0.5 V of Vds with vdd at 1.62 V
* isolated p-well, body tied to source, so the 0.5 V source costs no body effect
* 40 fingers of 5.1 um fed from both ends; under 5 um the model's next width bin gives 8 percent less gm
XM1 d_p g_p src_p src_p sky130_fd_pr__nfet_01v8 l=0.18 w=204 nf=40 ad=30.6 as=129.95 pd=216 ps=316.16
XM2 d_n g_n src_n src_n sky130_fd_pr__nfet_01v8 l=0.18 w=204 nf=40 ad=30.6 as=129.95 pd=216 ps=316.16

* DEGENERATION
* 2RE = 30.6 ohm between the sources as twelve res_high_po stripes, whose model holds their heads
XRe_1 src_p src_n vss sky130_fd_pr__res_high_po_5p73 l=5.19
XRe_2 src_p src_n vss sky130_fd_pr__res_high_po_5p73 l=5.19
XRe_3 src_p src_n vss sky130_fd_pr__res_high_po_5p73 l=5.19
XRe_4 src_p src_n vss sky130_fd_pr__res_high_po_5p73 l=5.19
XRe_5 src_p src_n vss sky130_fd_pr__res_high_po_5p73 l=5.19
XRe_6 src_p src_n vss sky130_fd_pr__res_high_po_5p73 l=5.19
XRe_7 src_p src_n vss sky130_fd_pr__res_high_po_5p73 l=5.19
XRe_8 src_p src_n vss sky130_fd_pr__res_high_po_5p73 l=5.19
XRe_9 src_p src_n vss sky130_fd_pr__res_high_po_5p73 l=5.19
XRe_10 src_p src_n vss sky130_fd_pr__res_high_po_5p73 l=5.19
XRe_11 src_p src_n vss sky130_fd_pr__res_high_po_5p73 l=5.19
XRe_12 src_p src_n vss sky130_fd_pr__res_high_po_5p73 l=5.19

* LOADS RT
* 240 ohm as two 480 ohm legs, 5.73 um wide for 2.5 mA; 0.6 V drop at tt
XRT_p1 vdd d_p vss sky130_fd_pr__res_high_po_5p73 l=7.2
XRT_p2 vdd d_p vss sky130_fd_pr__res_high_po_5p73 l=7.2
XRT_n1 vdd d_n vss sky130_fd_pr__res_high_po_5p73 l=7.2
XRT_n2 vdd d_n vss sky130_fd_pr__res_high_po_5p73 l=7.2

* FOLDING CAPACITORS CC
* 4 pF, 21 ohm at 1.9 GHz against RT, one 2 pF plate over each quarter; bottom plate on the drain side
XCc_p1 out_p d_p sky130_fd_pr__cap_mim_m3_1 w=22.3 l=44.78
XCc_p2 out_p d_p sky130_fd_pr__cap_mim_m3_1 w=22.3 l=44.78
XCc_n1 out_n d_n sky130_fd_pr__cap_mim_m3_1 w=22.3 l=44.78
XCc_n2 out_n d_n sky130_fd_pr__cap_mim_m3_1 w=22.3 l=44.78
.ends rf_gm
