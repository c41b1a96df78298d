* The five blocks joined as on the top level, with the quad's terminals brought out. The p-well
* junction estimates of rf_gm and if_buffer belong to those blocks and are kept; the routes
* between the blocks are not, so the comparison with the whole mixer also checks the top level.
.subckt mixer_blocks vdd vss ibias rf_p rf_n lo_p lo_n if_p if_n qs_p qs_n quad_p quad_n quad_out_p quad_out_n qd_p qd_n
xbias vdd vss ibias ibias gm_p gm_n qs_p qs_n ifs_p ifs_n v_rfcm v_lob mixer_bias
xin vss rf_p rf_n v_rfcm g_p g_n rf_input
xgm vdd vss g_p g_n gm_p gm_n qs_p qs_n rf_gm
xquad vdd vss quad_p quad_n lg_p lg_n quad_out_p quad_out_n lo_quad
xlo vdd vss lo_p lo_n v_lob lg_p lg_n lo_buffer
xif vdd vss qd_p qd_n ifs_p ifs_n if_p if_n if_buffer

* JUNCTION ESTIMATES
Cpw_gm_p gm_p vss 146f
Cpw_gm_n gm_n vss 146f
Cw_ifs_p ifs_p vss 102f
Cw_ifs_n ifs_n vss 102f
.ends mixer_blocks
