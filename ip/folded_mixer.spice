.subckt folded_mixer vdd vss ibias rf_p rf_n lo_p lo_n if_p if_n
xbias vdd vss ibias ibias gm_p gm_n qs_p qs_n ifs_p ifs_n v_rfcm v_lob mixer_bias
xin vss rf_p rf_n v_rfcm g_p g_n rf_input
xgm vdd vss g_p g_n gm_p gm_n qs_p qs_n rf_gm
xquad vdd vss qs_p qs_n lg_p lg_n qd_p qd_n lo_quad
xlo vdd vss lo_p lo_n v_lob lg_p lg_n lo_buffer
xif vdd vss qd_p qd_n ifs_p ifs_n if_p if_n if_buffer

* WIRE LOADS
* routes between the blocks, which are not drawn; rf_gm and lo_quad carry their own wiring once extracted
Cw_gm_p gm_p vss 10f
Cw_gm_n gm_n vss 10f
Cw_qs_p qs_p vss 10f
Cw_qs_n qs_n vss 10f
Cw_lg_p lg_p vss 10f
Cw_lg_n lg_n vss 10f
Cw_qd_p qd_p vss 10f
Cw_qd_n qd_n vss 10f
Cw_rfcm v_rfcm vss 10f
Cw_lob v_lob vss 20f

* ISOLATED P-WELL JUNCTIONS
* The kit's well diode stalls the transient step in ngspice, so the p-well to deep n-well junctions
* are fixed capacitors here. Extraction gives none, so these stay beside the drawn rf_gm.
* RF pair sources: two wells of 22.62 x 9.12 um a side, 413 um2 and 127 um of edge, at the
* 0.33 fF/um2 and 0.074 fF/um that gave the first drawn pair its 84 fF at 1.3 V reverse bias
Cpw_gm_p gm_p vss 146f
Cpw_gm_n gm_n vss 146f
* follower sources: the if_buffer estimate, wiring included, about 0.33 fF/um2 of p-well
Cw_ifs_p ifs_p vss 102f
Cw_ifs_n ifs_n vss 102f
.ends folded_mixer
