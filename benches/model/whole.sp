folded mixer whole path at RF levels, LO levels and with two tones
.include $ROOT/benches/mixer_fixture.spice

* RF SOURCE
* two sources in series on each side; the single-tone runs leave the 1.91 GHz one at zero
vlow_p srf_p mid_p sin(0 0 1.90g 0 0 0)
vhigh_p mid_p 0 sin(0 0 1.91g 0 0 0)
vlow_n srf_n mid_n sin(0 0 1.90g 0 0 180)
vhigh_n mid_n 0 sin(0 0 1.91g 0 0 180)
rrf_p srf_p rf_p 50
rrf_n srf_n rf_n 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear
save v(rf_p) v(rf_n) v(if_p) v(if_n)

* RF LEVELS
* available RF power in dBm at 0 dBm of LO, under the clip of the quad current; the first is the mix bench's
set levels = ( -30 -18 -14 )
echo -n > whole_rf_levels.txt
foreach k 0 1 2
  let prf = $levels[1]
  shift levels
  let vrf = sqrt(0.8*10^(prf/10))/2
  alter @vlow_p[sin] = [ 0 $&vrf 1.90g 0 0 0 ]
  alter @vlow_n[sin] = [ 0 $&vrf 1.90g 0 0 180 ]
  tran 5p 80n 0 5p
  let rf_d = v(rf_p) - v(rf_n)
  let if_d = v(if_p) - v(if_n)
  set file = whole_rf_$k
  wrdata {$file}.txt rf_d if_d
  echo $&prf >> whole_rf_levels.txt
  destroy all
end

* LO LEVELS
* available LO power in dBm, RF at -30 dBm
let vrf = sqrt(0.8e-3)/2
alter @vlow_p[sin] = [ 0 $&vrf 1.90g 0 0 0 ]
alter @vlow_n[sin] = [ 0 $&vrf 1.90g 0 0 180 ]
set levels = ( -6 6 )
echo -n > whole_lo_levels.txt
foreach k 0 1
  let plo = $levels[1]
  shift levels
  let vlo = sqrt(0.8*10^(plo/10))/2
  alter @vlo_p[sin] = [ 0 $&vlo 1.85g 0 0 0 ]
  alter @vlo_n[sin] = [ 0 $&vlo 1.85g 0 0 180 ]
  tran 5p 80n 0 5p
  let rf_d = v(rf_p) - v(rf_n)
  let if_d = v(if_p) - v(if_n)
  set file = whole_lo_$k
  wrdata {$file}.txt rf_d if_d
  echo $&plo >> whole_lo_levels.txt
  destroy all
end

* TWO TONES
* -25 dBm available each at 0 dBm of LO; one level keeps the run short, and IM3 then sits
* about 47 dB under the tones at tt (model bench, extracted core)
let vlo = sqrt(0.8)/2
alter @vlo_p[sin] = [ 0 $&vlo 1.85g 0 0 0 ]
alter @vlo_n[sin] = [ 0 $&vlo 1.85g 0 0 180 ]
let vrf = sqrt(0.8*10^(-2.5))/2
alter @vlow_p[sin] = [ 0 $&vrf 1.90g 0 0 0 ]
alter @vhigh_p[sin] = [ 0 $&vrf 1.91g 0 0 0 ]
alter @vlow_n[sin] = [ 0 $&vrf 1.90g 0 0 180 ]
alter @vhigh_n[sin] = [ 0 $&vrf 1.91g 0 0 180 ]
tran 5p 240n 0 5p
let if_d = v(if_p) - v(if_n)
wrdata whole_two_tone.txt if_d
.endc
.end
