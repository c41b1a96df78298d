folded mixer model compression
.include model_fixture.spice

* RF SOURCE
vrf_p srf_p 0 sin(0 0 1.9g 0 0 0)
vrf_n srf_n 0 sin(0 0 1.9g 0 0 180)
rrf_p srf_p rf_p 50
rrf_n srf_n rf_n 50

.control
pre_osdi folded_mixer.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
* tolerances as in the model's conversion deck
option method=gear reltol=1e-5 vntol=1e-9 abstol=1e-15

* LEVEL SWEEP
* the levels of the transistor compression bench
set levels = ( -30 -20 -16 -13 -11 -9 -7 -4 )
echo -n > model_p1db_levels.txt
foreach k 0 1 2 3 4 5 6 7
  let prf = $levels[1]
  shift levels
  let vrf = sqrt(0.8*10^(prf/10))/2
  alter @vrf_p[sin] = [ 0 $&vrf 1.9g 0 0 0 ]
  alter @vrf_n[sin] = [ 0 $&vrf 1.9g 0 0 180 ]
  tran 5p 80n 0 5p
  let rf_d = v(rf_p) - v(rf_n)
  let if_d = v(if_p) - v(if_n)
  set file = model_p1db_$k
  wrdata {$file}.txt rf_d if_d
  echo $&prf >> model_p1db_levels.txt
  destroy all
end
.endc
.end
