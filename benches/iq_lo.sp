IQ pair LO quadrature at the quad gates
.include $ROOT/benches/iq_fixture.spice

* RF IDLE
vrf_p srf_p 0 sin(0 0 1.9g 0 0 0)
vrf_n srf_n 0 sin(0 0 1.9g 0 0 180)
rrf_p srf_p rf_p 50
rrf_n srf_n rf_n 50

.control
set num_threads=1
save v(xdut.lg_i_p) v(xdut.lg_i_n) v(xdut.lg_q_p) v(xdut.lg_q_n)
option method=gear
tran 5p 30n 0 5p
let gate_i = v(xdut.lg_i_p) - v(xdut.lg_i_n)
let gate_q = v(xdut.lg_q_p) - v(xdut.lg_q_n)
set wr_singlescale
set wr_vecnames
wrdata iq_lo.txt gate_i gate_q
.endc
.end
