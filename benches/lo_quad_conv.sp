lo_quad conversion transimpedance
.include $ROOT/ip/mixer_bias.spice
.include $ROOT/ip/if_buffer.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibias vdd ibias 100u
xbias vdd 0 ibias ibias spare spare in_p in_n ifs_p ifs_n v_rfcm v_lob mixer_bias
vspare spare 0 0.5

* LO GATES
* square wave of 0.39 vdd peak to peak about v_lob, as the LO buffer's gate divider passes, 80 ps edges
.param period = {1/1.85g}
.param swing = {0.195*vdd}
elob lob 0 v_lob 0 1
vlo_p lo_p lob pulse({-swing} {swing} 0 80p 80p {period/2-80p} {period})
vlo_n lo_n lob pulse({swing} {-swing} 0 80p 80p {period/2-80p} {period})

* RF CURRENT
* 100 uA peak differential, a sixth of I2, so the quad stays linear
.param irf = 50u
iin in_p in_n sin(0 {irf} 1.9g)

* DEVICE UNDER TEST AND IF LOAD
xdut vdd 0 in_p in_n lo_p lo_n out_p out_n lo_quad
xif vdd 0 out_p out_n ifs_p ifs_n if_p if_n if_buffer
rload if_p if_n 2k
cload_p if_p 0 0.2p
cload_n if_n 0 0.2p

.control
set num_threads=1
save v(out_p) v(out_n)
option method=gear
tran 5p 80n 0 5p

* 50 MHZ COMPONENT
* two IF periods from 40 ns on a 5 ps grid, whole periods of the LO, RF and sum tones too
linearize v(out_p) v(out_n)
let grid = time[1] - time[0]
let first = floor(40e-9/grid + 0.5)
let last = floor(80e-9/grid + 0.5) - 1
let out = v(out_p)[first,last] - v(out_n)[first,last]
let phase = 2*pi*50e6*time[first,last]
* iin gives 100 uA peak of differential current
let i_od = 100u
let zt = 2*sqrt(mean(out*cos(phase))^2 + mean(out*sin(phase))^2)/i_od
echo "zt_ohm = $&zt"
.endc
.end
