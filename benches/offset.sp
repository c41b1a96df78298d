folded mixer output offset with the LO running and RF idle
.include $ROOT/ip/folded_mixer.spice

* SOURCES
.param vlo = {sqrt(0.8)/2}
vdd vdd 0 {vdd}
ibias vdd ibias 100u
rrf_p rf_p 0 50
rrf_n rf_n 0 50
vlo_p slo_p 0 sin(0 {vlo} 1.85g 0 0 0)
vlo_n slo_n 0 sin(0 {vlo} 1.85g 0 0 180)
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
save v(if_p) v(if_n)
tran 5p 80n 0 5p
let if_d = v(if_p) - v(if_n)
set wr_singlescale
set wr_vecnames
wrdata offset.txt if_d
.endc
.end
