.include model_card.spice

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
ibias vdd ibias 100u

* LO
.param plo_dbm = 0
.param vlo = {sqrt(0.8*10**(plo_dbm/10))/2}
vlo_p slo_p 0 sin(0 {vlo} 1.85g 0 0 0)
vlo_n slo_n 0 sin(0 {vlo} 1.85g 0 0 180)
rlo_p slo_p lo_p 50
rlo_n slo_n lo_n 50

* MODEL AND LOAD
ndut vdd 0 ibias rf_p rf_n lo_p lo_n if_p if_n mixer_model
rload if_p if_n 2k
cload_p if_p 0 0.2p
cload_n if_n 0 0.2p
