lo_iq I/Q phase into the LO buffers
.include $ROOT/ip/iq_bias.spice
.include $ROOT/ip/lo_buffer.spice

* SUPPLY AND TAILS
vdd vdd 0 {vdd}
ibias vdd ibias 100u
xbias vdd 0 ibias tail_i tail_q iq_bias
ctail_i tail_i 0 12f ; route from iq_bias, as in the IQ top level
ctail_q tail_q 0 12f

* LO
* available power from 100 ohm differential, 0 dBm nominal
.param plo_dbm = 0
.param vlo = {sqrt(0.8*10**(plo_dbm/10))/2}
vlo_p slo_p 0 sin(0 {vlo} 1.85g 0 0 0)
vlo_n slo_n 0 sin(0 {vlo} 1.85g 0 0 180)
rlo_p slo_p lo_p 50
rlo_n slo_n lo_n 50

* DEVICE UNDER TEST
xdut vdd 0 lo_p lo_n tail_i tail_q i_p i_n q_p q_n lo_iq

* LO BUFFERS
* each output pair into its own buffer over an estimated 24 fF route, each quad gate as 430 fF
vlob lob_src 0 0.9
rlob lob_src v_lob 1k
clob v_lob 0 10p
cw_i_p i_p 0 24f
cw_i_n i_n 0 24f
cw_q_p q_p 0 24f
cw_q_n q_n 0 24f
xbuf_i vdd 0 i_p i_n v_lob gate_i_p gate_i_n lo_buffer
xbuf_q vdd 0 q_p q_n v_lob gate_q_p gate_q_n lo_buffer
cgate_i_p gate_i_p 0 430f
cgate_i_n gate_i_n 0 430f
cgate_q_p gate_q_p 0 430f
cgate_q_n gate_q_n 0 430f

.control
set num_threads=1
save v(i_p) v(i_n) v(q_p) v(q_n)
option method=gear
tran 1p 30n 0 2p

* WINDOW
* 37 LO periods from 10 ns, exactly 20 ns, on a 1 ps grid
linearize v(i_p) v(i_n) v(q_p) v(q_n)
let grid = time[1] - time[0]
let first = floor(10e-9/grid + 0.5)
let last = floor(30e-9/grid + 0.5) - 1
let wave_i = v(i_p)[first,last] - v(i_n)[first,last]
let wave_q = v(q_p)[first,last] - v(q_n)[first,last]
let angle = 2*pi*1.85e9*time[first,last]

* FUNDAMENTAL PHASORS
* The filter puts phase b ahead of phase a, so Q = q_p - q_n leads I = i_p - i_n by 90 degrees.
let phasor_i = 2*mean(wave_i*cos(angle)) - j(2*mean(wave_i*sin(angle)))
let phasor_q = 2*mean(wave_q*cos(angle)) - j(2*mean(wave_q*sin(angle)))
let ratio = phasor_q/phasor_i
let phase_error = ph(ratio)*180/pi - 90
let ratio_db = 20*log10(mag(ratio))
let amplitude_i = mag(phasor_i)
let amplitude_q = mag(phasor_q)
echo "phase_error_deg = $&phase_error"
echo "amplitude_ratio_db = $&ratio_db"
echo "i_amplitude_v = $&amplitude_i"
echo "q_amplitude_v = $&amplitude_q"
.endc
.end
