.include $ROOT/ip/iq_mixer.spice

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
ibias vdd ibias 100u

* LO
* available power from 100 ohm differential, 0 dBm nominal
.param plo_dbm = 0
.param vlo = {sqrt(0.8*10**(plo_dbm/10))/2}
vlo_p slo_p 0 sin(0 {vlo} 1.85g 0 0 0)
vlo_n slo_n 0 sin(0 {vlo} 1.85g 0 0 180)
rlo_p slo_p lo_p 50
rlo_n slo_n lo_n 50

* DUT AND LOADS
xdut vdd 0 ibias rf_p rf_n lo_p lo_n if_i_p if_i_n if_q_p if_q_n iq_mixer
rload_i if_i_p if_i_n 2k
cload_i_p if_i_p 0 0.2p
cload_i_n if_i_n 0 0.2p
rload_q if_q_p if_q_n 2k
cload_q_p if_q_p 0 0.2p
cload_q_n if_q_n 0 0.2p
