IQ pair start-up with supply, reference and LO ramping together
.include $ROOT/ip/iq_mixer.spice

* RAMPS
* vdd, the reference and the LO amplitude rise together over 50 ns
.param tramp = 50n
.param vlo = {sqrt(0.8)/2}
vdd vdd 0 pwl(0 0 {tramp} {vdd})
ibias vdd ibias pwl(0 0 {tramp} 100u)
rrf_p rf_p 0 50
rrf_n rf_n 0 50
blo_p slo_p 0 v = {vlo}*min(time/{tramp}, 1)*sin(2*pi*1.85g*time)
blo_n slo_n 0 v = -{vlo}*min(time/{tramp}, 1)*sin(2*pi*1.85g*time)
rlo_p slo_p lo_p 50
rlo_n slo_n lo_n 50

* DUT AND LOADS
xdut vdd 0 ibias rf_p rf_n lo_p lo_n if_i_p if_i_n if_q_p if_q_n iq_mixer
rload_i if_i_p if_i_n 2k
cload_i_p if_i_p 0 0.2p
cload_i_n if_i_n 0 0.2p
rload_q if_q_p if_q_n 2k
cload_q_p if_q_p 0 0.2p
cload_q_n if_q_n 0 0.2p

.control
set num_threads=1
option method=gear
save i(vdd) v(ibias) v(xdut.xref.vcn) v(xdut.v_rfcm) v(xdut.v_rfcm_q) v(xdut.v_lob_i) v(xdut.v_lob_q)
save v(xdut.gm_i_p) v(xdut.gm_q_p) v(xdut.tail_i) v(xdut.tail_q) v(xdut.xiq.vb) v(xdut.li_p) v(xdut.lq_p)
save v(xdut.xlo_i.bias_p) v(xdut.xlo_i.bias_n) v(xdut.xlo_q.bias_p) v(xdut.xlo_q.bias_n)
save v(if_i_p) v(if_i_n) v(if_q_p) v(if_q_n)
save v(xdut.lg_i_p) v(xdut.lg_i_n) v(xdut.qs_i_p) v(xdut.qs_i_n) v(xdut.qd_i_p) v(xdut.qd_i_n)
save v(xdut.lg_q_p) v(xdut.lg_q_n) v(xdut.qs_q_p) v(xdut.qs_q_n) v(xdut.qd_q_p) v(xdut.qd_q_n)
tran 10p 450n 0 10p uic
let idd = -i(vdd)

* BIAS NODES
* the reference, both mixer_bias cells, lo_iq's input bias and tails, both LO buffers' self-bias, both IF outputs
let b_ibias = v(ibias)
let b_ref_cascode = v(xdut.xref.vcn)
let b_rfcm_i = v(xdut.v_rfcm)
let b_rfcm_q = v(xdut.v_rfcm_q)
let b_lob_i = v(xdut.v_lob_i)
let b_lob_q = v(xdut.v_lob_q)
let b_rfsink_i = v(xdut.gm_i_p)
let b_rfsink_q = v(xdut.gm_q_p)
let b_iq_input = v(xdut.xiq.vb)
let b_iq_tail_i = v(xdut.tail_i)
let b_iq_tail_q = v(xdut.tail_q)
let b_iq_out_i = v(xdut.li_p)
let b_iq_out_q = v(xdut.lq_p)
let b_buffer_i_p = v(xdut.xlo_i.bias_p)
let b_buffer_i_n = v(xdut.xlo_i.bias_n)
let b_buffer_q_p = v(xdut.xlo_q.bias_p)
let b_buffer_q_n = v(xdut.xlo_q.bias_n)
let b_ifcm_i = (v(if_i_p) + v(if_i_n))/2
let b_ifcm_q = (v(if_q_p) + v(if_q_n))/2

* QUAD TERMINALS
let qg_i_p = v(xdut.lg_i_p)
let qg_i_n = v(xdut.lg_i_n)
let qs_i_p = v(xdut.qs_i_p)
let qs_i_n = v(xdut.qs_i_n)
let qd_i_p = v(xdut.qd_i_p)
let qd_i_n = v(xdut.qd_i_n)
let qg_q_p = v(xdut.lg_q_p)
let qg_q_n = v(xdut.lg_q_n)
let qs_q_p = v(xdut.qs_q_p)
let qs_q_n = v(xdut.qs_q_n)
let qd_q_p = v(xdut.qd_q_p)
let qd_q_n = v(xdut.qd_q_n)

set wr_singlescale
set wr_vecnames
wrdata startup.txt idd b_ibias b_ref_cascode b_rfcm_i b_rfcm_q b_lob_i b_lob_q b_rfsink_i b_rfsink_q b_iq_input b_iq_tail_i b_iq_tail_q b_iq_out_i b_iq_out_q b_buffer_i_p b_buffer_i_n b_buffer_q_p b_buffer_q_n b_ifcm_i b_ifcm_q qg_i_p qg_i_n qs_i_p qs_i_n qd_i_p qd_i_n qg_q_p qg_q_n qs_q_p qs_q_n qd_q_p qd_q_n
.endc
.end
