folded mixer LO input impedance at the nominal LO level
.include $ROOT/benches/mixer_fixture.spice

* RF SOURCE, IDLE
rrf_p rf_p 0 50
rrf_n rf_n 0 50

.control
set num_threads=1
option method=gear
save v(lo_p) v(lo_n) i(vlo_p) i(vlo_n)
tran 5p 80n 0 5p

* PIN CURRENTS
* a source's branch current flows into its positive node, so the current into each pin is its negative
let vpin_p = v(lo_p)
let vpin_n = v(lo_n)
let ipin_p = -i(vlo_p)
let ipin_n = -i(vlo_n)
set wr_singlescale
set wr_vecnames
wrdata lo_zin.txt vpin_p vpin_n ipin_p ipin_n
.endc
.end
