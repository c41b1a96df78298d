folded mixer start-up with supply, reference and LO ramping together
.include $ROOT/ip/folded_mixer.spice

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

* DUT AND LOAD
xdut vdd 0 ibias rf_p rf_n lo_p lo_n if_p if_n folded_mixer
rload if_p if_n 2k
cload_p if_p 0 0.2p
cload_n if_n 0 0.2p

.control
set num_threads=1
option method=gear
save i(vdd) v(xdut.v_rfcm) v(xdut.v_lob) v(xdut.gm_p) v(xdut.qs_p) v(xdut.qs_n) v(xdut.qd_p) v(xdut.qd_n) v(xdut.lg_p) v(xdut.lg_n) v(if_p) v(if_n)
tran 10p 450n 0 10p uic
let idd = -i(vdd)
let b_rfcm = v(xdut.v_rfcm)
let b_lob = v(xdut.v_lob)
let b_rfsink = v(xdut.gm_p)
let b_ifcm = (v(if_p) + v(if_n))/2
let qg_p = v(xdut.lg_p)
let qg_n = v(xdut.lg_n)
let qs_p = v(xdut.qs_p)
let qs_n = v(xdut.qs_n)
let qd_p = v(xdut.qd_p)
let qd_n = v(xdut.qd_n)
set wr_singlescale
set wr_vecnames
wrdata startup.txt idd b_rfcm b_lob b_rfsink b_ifcm qg_p qg_n qs_p qs_n qd_p qd_n
.endc
.end
