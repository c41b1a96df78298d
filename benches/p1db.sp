folded mixer compression bench
.include $ROOT/benches/mixer_fixture.spice

* RF SOURCE
vrf_p srf_p 0 sin(0 0 1.9g 0 0 0)
vrf_n srf_n 0 sin(0 0 1.9g 0 0 180)
rrf_p srf_p rf_p 50
rrf_n srf_n rf_n 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear
save v(rf_p) v(rf_n) v(if_p) v(if_n) v(xdut.qd_p) v(xdut.qd_n) v(xdut.qs_p) v(xdut.qs_n)
save @m.xdut.xbias.xmc3.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias.xmc4.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias.xmc5.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias.xmc6.msky130_fd_pr__nfet_01v8[id]

* LEVEL SWEEP
* available power in dBm; the top levels bracket the expected P1dB near -10 dBm
set levels = ( -30 -20 -16 -13 -11 -9 -7 -4 )
echo -n > p1db_levels.txt
foreach k 0 1 2 3 4 5 6 7
  let prf = $levels[1]
  shift levels
  let vrf = sqrt(0.8*10^(prf/10))/2
  alter @vrf_p[sin] = [ 0 $&vrf 1.9g 0 0 0 ]
  alter @vrf_n[sin] = [ 0 $&vrf 1.9g 0 0 180 ]
  tran 5p 80n 0 5p
  let rf_d = v(rf_p) - v(rf_n)
  let if_d = v(if_p) - v(if_n)
  let vds_a = min(v(xdut.qd_p), v(xdut.qd_n)) - v(xdut.qs_p)
  let vds_b = min(v(xdut.qd_p), v(xdut.qd_n)) - v(xdut.qs_n)
  let vds_min = min(vds_a, vds_b)
  let qsink_p = @m.xdut.xbias.xmc3.msky130_fd_pr__nfet_01v8[id]
  let qsink_n = @m.xdut.xbias.xmc4.msky130_fd_pr__nfet_01v8[id]
  let fsink_p = @m.xdut.xbias.xmc5.msky130_fd_pr__nfet_01v8[id]
  let fsink_n = @m.xdut.xbias.xmc6.msky130_fd_pr__nfet_01v8[id]
  set file = p1db_$k
  wrdata {$file}.txt rf_d if_d vds_min qsink_p qsink_n fsink_p fsink_n
  echo $&prf >> p1db_levels.txt
  destroy all
end
.endc
.end
