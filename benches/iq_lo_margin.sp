IQ pair conversion at nominal and 6 dB less LO power
.include $ROOT/benches/iq_fixture.spice

* RF SOURCE
.param prf_dbm = -30
.param vrf = {sqrt(0.8*10**(prf_dbm/10))/2}
vrf_p srf_p 0 sin(0 {vrf} 1.9g 0 0 0)
vrf_n srf_n 0 sin(0 {vrf} 1.9g 0 0 180)
rrf_p srf_p rf_p 50
rrf_n srf_n rf_n 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear
save v(rf_p) v(rf_n) v(if_i_p) v(if_i_n) v(if_q_p) v(if_q_n)

* LO LEVELS
* available LO power in dBm, nominal first; the sources are altered, so plo_dbm is not used here
set levels = ( 0 -6 )
echo -n > lo_levels.txt
foreach k 0 1
  let plo = $levels[1]
  shift levels
  let vlo = sqrt(0.8*10^(plo/10))/2
  alter @vlo_p[sin] = [ 0 $&vlo 1.85g 0 0 0 ]
  alter @vlo_n[sin] = [ 0 $&vlo 1.85g 0 0 180 ]
  tran 5p 80n 0 5p
  let rf_d = v(rf_p) - v(rf_n)
  let if_i = v(if_i_p) - v(if_i_n)
  let if_q = v(if_q_p) - v(if_q_n)
  set file = iq_lo_margin_$k
  wrdata {$file}.txt rf_d if_i if_q
  echo $&plo >> lo_levels.txt
  destroy all
end
.endc
.end
