folded mixer gain budget with the quad held
* Needs the schematic netlist (signoff sim --schematic), because it reads device operating points.

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibias vdd ibias 100u
xbias vdd 0 ibias ibias gm_p gm_n qs_p qs_n ifs_p ifs_n v_rfcm v_lob mixer_bias

* RF SOURCE
vrf_p srf_p 0 dc 0 ac 0.5
vrf_n srf_n 0 dc 0 ac 0.5 180
rrf_p srf_p rf_p 50
rrf_n srf_n rf_n 50

* BLOCKS
* the quad gates are held at v_lob +- 0.35 V in place of the LO buffer
xin 0 rf_p rf_n v_rfcm g_p g_n rf_input
xgm vdd 0 g_p g_n gm_p gm_n qs_p qs_n rf_gm
xquad vdd 0 qs_p qs_n lg_p lg_n qd_p qd_n lo_quad
xif vdd 0 qd_p qd_n ifs_p ifs_n if_p if_n if_buffer
elob lob 0 v_lob 0 1
vhigh lg_p lob 0.35
vlow lg_n lob -0.35
cw_gm_p gm_p 0 156f
cw_gm_n gm_n 0 156f
cw_qs_p qs_p 0 25f
cw_qs_n qs_n 0 25f
cw_qd_p qd_p 0 15f
cw_qd_n qd_n 0 15f
cw_ifs_p ifs_p 0 68f
cw_ifs_n ifs_n 0 68f

* IF TEST CURRENT
iinj qd_n qd_p dc 0 ac 0

* LOAD
rload if_p if_n 2k
cload_p if_p 0 0.2p
cload_n if_n 0 0.2p

.control
set num_threads=1
op
let gm_rf = @m.xgm.xm1.msky130_fd_pr__nfet_01v8[gm]
let gm_sw = @m.xquad.xm3.msky130_fd_pr__nfet_01v8[gm]
let rt = (v(vdd) - v(xgm.d_p))/@m.xgm.xm1.msky130_fd_pr__nfet_01v8[id]
let rc = (v(vdd) - v(qd_p))/(@m.xquad.xm3.msky130_fd_pr__nfet_01v8[id] + @m.xquad.xm5.msky130_fd_pr__nfet_01v8[id])
* RE is half of the drawn 2RE, twelve res_high_po stripes of 367 ohm at tt, not read from the operating point
let re = 15.3
let estimate = (2/pi)*rc/(1/gm_rf + re)*rt/(rt + 1/gm_sw)
let gm_rf_ms = 1000*gm_rf
let gm_sw_ms = 1000*gm_sw
let estimate_db = db(estimate)
echo "gm_rf_ms = $&gm_rf_ms"
echo "gm_sw_ms = $&gm_sw_ms"
echo "rt_ohm = $&rt"
echo "rc_ohm = $&rc"
echo "estimate_db = $&estimate_db"

* RF SIDE AT 1.9 GHZ
ac lin 1 1.9g 1.9g
let vin = v(rf_p) - v(rf_n)
let vgate = v(g_p) - v(g_n)
let isw = (v(qs_p) - v(qs_n))/2*op1.gm_sw
let input_db = db(mag(vgate/vin))
let split = mag(isw/(vgate/2/(1/op1.gm_rf + op1.re)))
echo "input_db = $&input_db"
echo "split = $&split"

* IF SIDE AT 50 MHZ
* a test current across the quad drains, with the RF source silent
alter @vrf_p[acmag] = 0
alter @vrf_n[acmag] = 0
alter @iinj[acmag] = 1
ac lin 1 1meg 1meg
let z_low = mag(v(qd_p) - v(qd_n))
ac lin 1 50meg 50meg
let quad_pole_db = db(mag(v(qd_p) - v(qd_n))/ac2.z_low)
let follower_db = db(mag((v(if_p) - v(if_n))/(v(qd_p) - v(qd_n))))
echo "quad_pole_db = $&quad_pole_db"
echo "follower_db = $&follower_db"
.endc
.end
