folded mixer model conversion at three LO levels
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
* Tight tolerances, because the limited LO switches within a few ps and the step control must
* follow its edges. The model runs take seconds.
option method=gear reltol=1e-5 vntol=1e-9 abstol=1e-15

* LO LEVELS
* available LO power in dBm, the transistor runs' levels
set levels = ( -6 0 6 )
echo -n > model_mix_levels.txt
foreach k 0 1 2
  let plo = $levels[1]
  shift levels
  let vlo = sqrt(0.8*10^(plo/10))/2
  alter @vlo_p[sin] = [ 0 $&vlo 1.85g 0 0 0 ]
  alter @vlo_n[sin] = [ 0 $&vlo 1.85g 0 0 180 ]
  tran 5p 80n 0 5p
  let rf_d = v(rf_p) - v(rf_n)
  let if_d = v(if_p) - v(if_n)
  set file = model_mix_$k
  wrdata {$file}.txt rf_d if_d
  echo $&plo >> model_mix_levels.txt
  destroy all
end
.endc
.end
