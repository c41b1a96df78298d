folded mixer model two-tone
.include model_fixture.spice

* RF SOURCE
* two tones in series on each side, at 1.90 and 1.91 GHz, the same available power each
vlow_p srf_p mid_p sin(0 0 1.90g 0 0 0)
vhigh_p mid_p 0 sin(0 0 1.91g 0 0 0)
vlow_n srf_n mid_n sin(0 0 1.90g 0 0 180)
vhigh_n mid_n 0 sin(0 0 1.91g 0 0 180)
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
* available power of each tone in dBm
set levels = ( -30 -25 )
echo -n > two_tone_levels.txt
foreach k 0 1
  let prf = $levels[1]
  shift levels
  let vrf = sqrt(0.8*10^(prf/10))/2
  alter @vlow_p[sin] = [ 0 $&vrf 1.90g 0 0 0 ]
  alter @vhigh_p[sin] = [ 0 $&vrf 1.91g 0 0 0 ]
  alter @vlow_n[sin] = [ 0 $&vrf 1.90g 0 0 180 ]
  alter @vhigh_n[sin] = [ 0 $&vrf 1.91g 0 0 180 ]
  tran 5p 240n 0 5p
  let if_d = v(if_p) - v(if_n)
  set file = two_tone_$k
  wrdata {$file}.txt if_d
  echo $&prf >> two_tone_levels.txt
  destroy all
end
.endc
.end
