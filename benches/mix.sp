folded mixer conversion bench
.include $ROOT/benches/mixer_fixture.spice

* RF SOURCE
.param prf_dbm = -30
.param vrf = {sqrt(0.8*10**(prf_dbm/10))/2}
vrf_p srf_p 0 sin(0 {vrf} 1.9g 0 0 0)
vrf_n srf_n 0 sin(0 {vrf} 1.9g 0 0 180)
rrf_p srf_p rf_p 50
rrf_n srf_n rf_n 50

.control
set num_threads=1
save v(vdd) v(rf_p) v(rf_n) v(if_p) v(if_n) i(vdd) v(xdut.qd_p) v(xdut.qd_n)
option method=gear
tran 5p 80n 0 5p
let rf_d = v(rf_p) - v(rf_n)
let if_d = v(if_p) - v(if_n)
let idd = -i(vdd)
let drop_p = v(vdd) - v(xdut.qd_p)
let drop_n = v(vdd) - v(xdut.qd_n)
set wr_singlescale
set wr_vecnames
wrdata mix.txt rf_d if_d idd drop_p drop_n
.endc
.end
