.subckt lo_iq vdd vss lo_p lo_n tail_i tail_q i_p i_n q_p q_n

* INPUT COUPLING
xcin_p lo_p in_p sky130_fd_pr__cap_mim_m3_1 w=40 l=40 ; 3.3 pF, 26 ohm at 1.85 GHz beside the filter's input
xcin_n lo_n in_n sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* INPUT BIAS
* The filter passes DC from its input to the gain stage gates, so the gates are biased here.
* 0.68 of vdd keeps the tail sinks above 0.25 V at ss_cold and the pair saturated at 1.98 V.
* The divider's 2.4 kohm and the 3 kohm feeds charge the input coupling and the filter within the supply ramp,
* so the gain stages and the LO buffers toggle before vdd reaches its top. With 10 kohm feeds the LO reached
* the buffers some 40 ns after a 50 ns ramp at ss_cold and 1.98 V, and the latched buffers' first edges lifted
* a quad gate to 2.06 V.
xrtop vdd vb vss sky130_fd_pr__res_high_po_1p41 l=14.1 ; 3.5 kohm
xrbot vb vss vss sky130_fd_pr__res_high_po_1p41 l=31.6 ; 7.5 kohm
xcb vb vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xrb_p in_p vb vss sky130_fd_pr__res_high_po_1p41 l=11.9 ; 3 kohm
xrb_n in_n vb vss sky130_fd_pr__res_high_po_1p41 l=11.9

* POLYPHASE FILTER
* Three stages with the I and Q inputs of the first tied, poles at 1.3, 1.85 and 2.6 GHz, 200, 400 and 800 ohm.
* The outputs then have equal amplitudes for matched parts, and the RC spread of the corners shows as under
* 0.25 degrees of phase. The gain stage gates are a load on the last stage, not part of its C.
* phase order 0, 90, 180, 270: a, b, c, d
xr1a in_p s1a vss sky130_fd_pr__res_high_po_5p73 l=2.32
xr1b in_p s1b vss sky130_fd_pr__res_high_po_5p73 l=2.32
xr1c in_n s1c vss sky130_fd_pr__res_high_po_5p73 l=2.32
xr1d in_n s1d vss sky130_fd_pr__res_high_po_5p73 l=2.32
xc1a in_n s1a sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3 ; 612 fF
xc1b in_p s1b sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3
xc1c in_p s1c sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3
xc1d in_n s1d sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3

xr2a s1a s2a vss sky130_fd_pr__res_high_po_5p73 l=5.87
xr2b s1b s2b vss sky130_fd_pr__res_high_po_5p73 l=5.87
xr2c s1c s2c vss sky130_fd_pr__res_high_po_5p73 l=5.87
xr2d s1d s2d vss sky130_fd_pr__res_high_po_5p73 l=5.87
xc2a s1d s2a sky130_fd_pr__cap_mim_m3_1 w=10.2 l=10.2 ; 215 fF
xc2b s1a s2b sky130_fd_pr__cap_mim_m3_1 w=10.2 l=10.2
xc2c s1b s2c sky130_fd_pr__cap_mim_m3_1 w=10.2 l=10.2
xc2d s1c s2d sky130_fd_pr__cap_mim_m3_1 w=10.2 l=10.2

xr3a s2a s3a vss sky130_fd_pr__res_high_po_5p73 l=12.96
xr3b s2b s3b vss sky130_fd_pr__res_high_po_5p73 l=12.96
xr3c s2c s3c vss sky130_fd_pr__res_high_po_5p73 l=12.96
xr3d s2d s3d vss sky130_fd_pr__res_high_po_5p73 l=12.96
xc3a s2d s3a sky130_fd_pr__cap_mim_m3_1 w=6 l=6 ; 77 fF
xc3b s2a s3b sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc3c s2b s3c sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc3d s2c s3d sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* GAIN STAGES
* resistively loaded pairs, so the gain is gm RL and the limited swing the tail current times RL, both set by
* parts that match; 24/0.15 at 0.3 mA a side, wide for gm, short for little input capacitance
xmi_p i_n s3a tail_i vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9
xmi_n i_p s3c tail_i vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9
xmq_p q_n s3b tail_q vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9
xmq_n q_p s3d tail_q vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9
* two stripes a side for RL, 900 ohm: 0.54 V of differential swing at the 0.6 mA tail, pole near 3 GHz
* with the LO buffer's input and its route
xrl_ip1 vdd i_p vss sky130_fd_pr__res_high_po_5p73 l=30.7
xrl_ip2 vdd i_p vss sky130_fd_pr__res_high_po_5p73 l=30.7
xrl_in1 vdd i_n vss sky130_fd_pr__res_high_po_5p73 l=30.7
xrl_in2 vdd i_n vss sky130_fd_pr__res_high_po_5p73 l=30.7
xrl_qp1 vdd q_p vss sky130_fd_pr__res_high_po_5p73 l=30.7
xrl_qp2 vdd q_p vss sky130_fd_pr__res_high_po_5p73 l=30.7
xrl_qn1 vdd q_n vss sky130_fd_pr__res_high_po_5p73 l=30.7
xrl_qn2 vdd q_n vss sky130_fd_pr__res_high_po_5p73 l=30.7
.ends lo_iq
