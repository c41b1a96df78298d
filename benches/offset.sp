folded mixer output offset with the LO running and RF idle
.include $ROOT/benches/mixer_fixture.spice

* RF SOURCE, IDLE
rrf_p rf_p 0 50
rrf_n rf_n 0 50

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
