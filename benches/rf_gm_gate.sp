rf_gm gate admittance at 1.9 GHz
.include $ROOT/ip/mixer_bias.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibias vdd ibias 100u
xbias vdd 0 ibias ibias src_p src_n spare spare spare spare v_rfcm v_lob mixer_bias
vspare spare 0 0.75

* GATE DRIVE
* differential from v_rfcm, in place of rf_input, so each gate sits at the bias that the termination gives it
vg_p g_p v_rfcm dc 0 ac 0.5
vg_n g_n v_rfcm dc 0 ac 0.5 180

* DEVICE UNDER TEST
xdut vdd 0 g_p g_n src_p src_n out_p out_n rf_gm

* P-WELL JUNCTIONS
* as in the gm bench
cpw_p src_p vdd 146f
cpw_n src_n vdd 146f

* QUAD SOURCE IMPEDANCE
rq_p out_p qcm 130
rq_n out_n qcm 130
vqcm qcm 0 0.75

.control
set num_threads=1
save v(g_p) v(g_n) v(v_rfcm) i(vg_p) i(vg_n)
ac lin 3 1.89g 1.91g
let w = 2*pi*real(frequency)
let y_p = -i(vg_p)/(v(g_p) - v(v_rfcm))
let y_n = -i(vg_n)/(v(g_n) - v(v_rfcm))
let cg_p = imag(y_p)/w*1e15
let cg_n = imag(y_n)/w*1e15
let rg_p = 1/real(y_p)
let rg_n = 1/real(y_n)
meas ac gate_cap_p_ff find cg_p at=1.9g
meas ac gate_cap_n_ff find cg_n at=1.9g
meas ac gate_shunt_p_ohm find rg_p at=1.9g
meas ac gate_shunt_n_ohm find rg_n at=1.9g
.endc
.end
