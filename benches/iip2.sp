folded mixer second-order intercept with two blockers
.include $ROOT/benches/mixer_fixture.spice

* RF SOURCE
* wanted tone and two blockers in series on each side; the control section runs the wanted tone
* alone for the gain, then the blockers alone
.param prf_dbm = -30
.param pblock_dbm = -25
.param vrf = {sqrt(0.8*10**(prf_dbm/10))/2}
.param vblock = {sqrt(0.8*10**(pblock_dbm/10))/2}
.csparam vrf = {vrf}
.csparam vblock = {vblock}
.csparam pblock_dbm = {pblock_dbm}
* The product of a +50 dBm mixer is about 10 uV at the IF. tol_scale scales the simulator's
* tolerances; the matched circuit rerun with tol_scale = 0.01 shows the bench's own floor.
.param tol_scale = 1
.csparam reltol = {1e-3*tol_scale}
.csparam vntol = {1e-6*tol_scale}
.csparam abstol = {1e-12*tol_scale}
vwant_p srf_p mid1_p sin(0 {vrf} 1.9g 0 0 0)
vlow_p mid1_p mid2_p sin(0 0 1.975g 0 0 0)
vhigh_p mid2_p 0 sin(0 0 2.025g 0 0 0)
vwant_n srf_n mid1_n sin(0 {vrf} 1.9g 0 0 180)
vlow_n mid1_n mid2_n sin(0 0 1.975g 0 0 180)
vhigh_n mid2_n 0 sin(0 0 2.025g 0 0 180)
rrf_p srf_p rf_p 50
rrf_n srf_n rf_n 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear
option reltol=$&reltol vntol=$&vntol abstol=$&abstol
save v(rf_p) v(rf_n) v(if_p) v(if_n)

* WANTED TONE
tran 5p 80n 0 5p
let rf_d = v(rf_p) - v(rf_n)
let if_d = v(if_p) - v(if_n)
wrdata iip2_wanted.txt rf_d if_d
destroy all

* BLOCKERS
* The blockers' switch-on leaves a slow tail at the IF that leaks into the 50 MHz bin of a
* window starting at 40 ns, so this run is read from 80 ns.
alter @vwant_p[sin] = [ 0 0 1.9g 0 0 0 ]
alter @vwant_n[sin] = [ 0 0 1.9g 0 0 180 ]
alter @vlow_p[sin] = [ 0 $&vblock 1.975g 0 0 0 ]
alter @vhigh_p[sin] = [ 0 $&vblock 2.025g 0 0 0 ]
alter @vlow_n[sin] = [ 0 $&vblock 1.975g 0 0 180 ]
alter @vhigh_n[sin] = [ 0 $&vblock 2.025g 0 0 180 ]
tran 5p 120n 0 5p
let rf_d = v(rf_p) - v(rf_n)
let if_d = v(if_p) - v(if_n)
wrdata iip2_blockers.txt rf_d if_d
echo $&pblock_dbm > iip2_level.txt
.endc
.end
