folded mixer operating point with the LO running
.include $ROOT/benches/mixer_fixture.spice

* RF SOURCE, IDLE
rrf_p rf_p 0 50
rrf_n rf_n 0 50

* NODES OVER WHOLE LO PERIODS
.meas tran rf_sink_v avg v(xdut.gm_p) from=20n to=40n
.meas tran rf_gate_v avg v(xdut.v_rfcm) from=20n to=40n
.meas tran rf_drain_v avg v(xdut.xgm.d_p) from=20n to=40n
.meas tran lo_bias_v avg v(xdut.v_lob) from=20n to=40n
.meas tran gate_high_v max v(xdut.lg_p) from=20n to=40n
.meas tran gate_low_v min v(xdut.lg_p) from=20n to=40n
.meas tran quad_source_max_v max v(xdut.qs_p) from=20n to=40n
.meas tran quad_source_min_v min v(xdut.qs_p) from=20n to=40n
.meas tran quad_drain_v avg v(xdut.qd_p) from=20n to=40n
.meas tran if_out_v avg v(if_p) from=20n to=40n

.control
set num_threads=1
save v(xdut.gm_p) v(xdut.v_rfcm) v(xdut.xgm.d_p) v(xdut.v_lob) v(xdut.lg_p) v(xdut.qs_p) v(xdut.qd_p) v(if_p) i(vdd)
tran 5p 40n 0 5p
meas tran supply_a avg i(vdd) from=20n to=40n
let idd_ma = -1000*supply_a
echo "idd_ma = $&idd_ma"
.endc
.end
