folded mixer model conversion
.include model_fixture.spice

* RF SOURCE
.param prf_dbm = -30
.param vrf = {sqrt(0.8*10**(prf_dbm/10))/2}
vrf_p srf_p 0 sin(0 {vrf} 1.9g 0 0 0)
vrf_n srf_n 0 sin(0 {vrf} 1.9g 0 0 180)
rrf_p srf_p rf_p 50
rrf_n srf_n rf_n 50

.control
pre_osdi folded_mixer.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear
tran 5p 80n 0 5p
let rf_d = v(rf_p) - v(rf_n)
let if_d = v(if_p) - v(if_n)
wrdata model_mix.txt rf_d if_d
.endc
.end
