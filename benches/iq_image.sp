IQ pair image rejection with the wanted and then the image tone
.include $ROOT/benches/iq_fixture.spice

* RF SOURCE
* the wanted tone at 1.9 GHz first, then the image at 1.8 GHz at the same level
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

* TONES
set tones = ( wanted image )
set frequencies = ( 1.9g 1.8g )
foreach k 0 1
  let vrf = @vrf_p[sin][1]
  alter @vrf_p[sin] = [ 0 $&vrf $frequencies[1] 0 0 0 ]
  alter @vrf_n[sin] = [ 0 $&vrf $frequencies[1] 0 0 180 ]
  shift frequencies
  tran 5p 80n 0 5p
  let rf_d = v(rf_p) - v(rf_n)
  let if_i = v(if_i_p) - v(if_i_n)
  let if_q = v(if_q_p) - v(if_q_n)
  set file = iq_image_$tones[1]
  shift tones
  wrdata {$file}.txt rf_d if_i if_q
  destroy all
end
.endc
.end
