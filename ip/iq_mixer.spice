.subckt iq_mixer vdd vss ibias rf_p rf_n lo_p lo_n if_i_p if_i_n if_q_p if_q_n

* SHARED INPUT, REFERENCE AND LO
* The I path's v_rfcm biases both RF pairs; the Q path's v_rfcm stays on its own decoupling.
xin vss rf_p rf_n v_rfcm g_p g_n rf_input
xref vdd vss ibias tail_i tail_q iq_bias
xiq vdd vss lo_p lo_n tail_i tail_q li_p li_n lq_p lq_n lo_iq

* I PATH
xbias_i vdd vss vss ibias gm_i_p gm_i_n qs_i_p qs_i_n ifs_i_p ifs_i_n v_rfcm v_lob_i mixer_bias
xgm_i vdd vss g_p g_n gm_i_p gm_i_n qs_i_p qs_i_n rf_gm
xquad_i vdd vss qs_i_p qs_i_n lg_i_p lg_i_n qd_i_p qd_i_n lo_quad
xlo_i vdd vss li_p li_n v_lob_i lg_i_p lg_i_n lo_buffer
xif_i vdd vss qd_i_p qd_i_n ifs_i_p ifs_i_n if_i_p if_i_n if_buffer

* Q PATH
xbias_q vdd vss vss ibias gm_q_p gm_q_n qs_q_p qs_q_n ifs_q_p ifs_q_n v_rfcm_q v_lob_q mixer_bias
xgm_q vdd vss g_p g_n gm_q_p gm_q_n qs_q_p qs_q_n rf_gm
xquad_q vdd vss qs_q_p qs_q_n lg_q_p lg_q_n qd_q_p qd_q_n lo_quad
xlo_q vdd vss lq_p lq_n v_lob_q lg_q_p lg_q_n lo_buffer
xif_q vdd vss qd_q_p qd_q_n ifs_q_p ifs_q_n if_q_p if_q_n if_buffer

* WIRE LOADS
* routes between the leaves at about 0.12 fF/um, from the floorplan of the design report; rf_input, rf_gm,
* lo_quad and lo_iq carry their own wiring once extracted
Cw_g_p g_p vss 36f ; rf_input to both RF pairs, 300 um
Cw_g_n g_n vss 36f
Cw_li_p li_p vss 24f ; lo_iq to each LO buffer, 200 um, mirrored
Cw_li_n li_n vss 24f
Cw_lq_p lq_p vss 24f
Cw_lq_n lq_n vss 24f
Cw_tail_i tail_i vss 12f ; iq_bias to lo_iq, 100 um
Cw_tail_q tail_q vss 12f
Cw_ibias ibias vss 60f ; gate line to both mixer_bias cells, 500 um
Cw_rfcm v_rfcm vss 10f
Cw_gm_i_p gm_i_p vss 10f
Cw_gm_i_n gm_i_n vss 10f
Cw_qs_i_p qs_i_p vss 10f
Cw_qs_i_n qs_i_n vss 10f
Cw_lg_i_p lg_i_p vss 10f
Cw_lg_i_n lg_i_n vss 10f
Cw_qd_i_p qd_i_p vss 10f
Cw_qd_i_n qd_i_n vss 10f
Cw_lob_i v_lob_i vss 20f
Cw_gm_q_p gm_q_p vss 10f
Cw_gm_q_n gm_q_n vss 10f
Cw_qs_q_p qs_q_p vss 10f
Cw_qs_q_n qs_q_n vss 10f
Cw_lg_q_p lg_q_p vss 10f
Cw_lg_q_n lg_q_n vss 10f
Cw_qd_q_p qd_q_p vss 10f
Cw_qd_q_n qd_q_n vss 10f
Cw_lob_q v_lob_q vss 20f

* ISOLATED P-WELL JUNCTIONS
* as in the single mixer: fixed capacitors for the wells, which extraction does not give
Cpw_gm_i_p gm_i_p vss 146f
Cpw_gm_i_n gm_i_n vss 146f
Cpw_gm_q_p gm_q_p vss 146f
Cpw_gm_q_n gm_q_n vss 146f
Cw_ifs_i_p ifs_i_p vss 102f
Cw_ifs_i_n ifs_i_n vss 102f
Cw_ifs_q_p ifs_q_p vss 102f
Cw_ifs_q_n ifs_q_n vss 102f
.ends iq_mixer
