folded mixer IF path, from a differential current into the quad drains to the IF output, LO running
.include $ROOT/benches/model/blocks.spice

* SUPPLY, REFERENCE AND LO
vdd vdd 0 {vdd}
ibias vdd ibias 100u
.param vlo = {sqrt(0.8)/2}
vlo_p slo_p 0 sin(0 {vlo} 1.85g 0 0 0)
vlo_n slo_n 0 sin(0 {vlo} 1.85g 0 0 180)
rlo_p slo_p lo_p 50
rlo_n slo_n lo_n 50
rrf_p rf_p 0 50
rrf_n rf_n 0 50

* DUT
xdut vdd 0 ibias rf_p rf_n lo_p lo_n if_p if_n qs_p qs_n qs_p qs_n qd_p qd_n qd_p qd_n mixer_blocks
rload if_p if_n 2k
cload_p if_p 0 0.2p
cload_n if_n 0 0.2p

* INJECTED TONES
* 10 uA differential each, on the 25 MHz grid of the window and clear of the LO and its products
iinject_p50 0 qd_p dc 0 sin(0 5u 50meg 0 0 0)
iinject_n50 0 qd_n dc 0 sin(0 5u 50meg 0 0 180)
iinject_p100 0 qd_p dc 0 sin(0 5u 100meg 0 0 0)
iinject_n100 0 qd_n dc 0 sin(0 5u 100meg 0 0 180)
iinject_p200 0 qd_p dc 0 sin(0 5u 200meg 0 0 0)
iinject_n200 0 qd_n dc 0 sin(0 5u 200meg 0 0 180)
iinject_p400 0 qd_p dc 0 sin(0 5u 400meg 0 0 0)
iinject_n400 0 qd_n dc 0 sin(0 5u 400meg 0 0 180)
iinject_p700 0 qd_p dc 0 sin(0 5u 700meg 0 0 0)
iinject_n700 0 qd_n dc 0 sin(0 5u 700meg 0 0 180)
iinject_p1100 0 qd_p dc 0 sin(0 5u 1100meg 0 0 0)
iinject_n1100 0 qd_n dc 0 sin(0 5u 1100meg 0 0 180)
iinject_p1500 0 qd_p dc 0 sin(0 5u 1500meg 0 0 0)
iinject_n1500 0 qd_n dc 0 sin(0 5u 1500meg 0 0 180)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear
save v(if_p) v(if_n) v(qd_p) v(qd_n) v(ibias) i(vdd)
tran 5p 80n 0 5p
let if_d = v(if_p) - v(if_n)
let output_cm = (v(if_p) + v(if_n)) / 2
let supply = -i(vdd)
let reference = v(ibias)
let qd_p = v(qd_p)
let qd_n = v(qd_n)
wrdata poles.txt if_d output_cm supply reference qd_p qd_n
.endc
.end
