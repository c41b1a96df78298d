.subckt folded_mixer vdd vss ibias rf_p rf_n lo_p lo_n if_p if_n
xbias vdd vss ibias gm_p gm_n qs_p qs_n ifs_p ifs_n v_rfcm v_lob mixer_bias
xgm vdd vss rf_p rf_n v_rfcm gm_p gm_n qs_p qs_n rf_gm
xquad vdd vss qs_p qs_n lg_p lg_n qd_p qd_n lo_quad
xlo vdd vss lo_p lo_n v_lob lg_p lg_n lo_buffer
xif vdd vss qd_p qd_n ifs_p ifs_n if_p if_n if_buffer

* WIRE LOADS
* estimates for the routes between blocks, before layout
* the RF pair and follower sources also carry their isolated p-well junctions (about 0.33 fF/um2),
* because the kit's well diode stalls the transient step in ngspice
Cw_gm_p gm_p vss 95f
Cw_gm_n gm_n vss 95f
Cw_qs_p qs_p vss 25f
Cw_qs_n qs_n vss 25f
Cw_lg_p lg_p vss 20f
Cw_lg_n lg_n vss 20f
Cw_qd_p qd_p vss 15f
Cw_qd_n qd_n vss 15f
Cw_ifs_p ifs_p vss 68f
Cw_ifs_n ifs_n vss 68f
Cw_rfcm v_rfcm vss 20f
Cw_lob v_lob vss 20f
.ends folded_mixer
