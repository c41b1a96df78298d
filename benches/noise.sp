folded mixer noise figure estimate with the quad held

* METHOD
* ngspice has no periodic noise analysis and its devices make no noise in a transient, so the SSB
* noise figure is an estimate from .noise with the quad held in one state and then the other.
* The RF path runs from the source to the quad drains, which are held at their operating voltage
* and read as an AC ground. Its differential drain current S_rf carries the noise of the source,
* termination, RF pair, RE, RT, bias, sinks and on switches. RC is shorted there, so its own noise
* (2kT/RC in the sensed units) is taken back out.
* A second quad on noiseless ideal tails drives the IF buffer and the load. Its output noise S_if
* at 50 MHz holds RC, the IF buffer and the follower sinks, but no RF-side noise, which the
* switching moves away from the IF.
*   N_out = |Z_if|^2 S_rf + S_if,   Gc = (2/pi) |G_rf| |Z_if|,   F = N_out / (Gc^2 4kT 100 ohm)
* G_rf is the sensed current over the source voltage at 1.9 GHz and Z_if the IF output over the
* sensed current at 50 MHz. 4kT is taken at the simulation temperature.
* A square wave folds each band at n x 1.85 GHz +- 50 MHz (n odd) down with weight (2/(n pi))^2,
* and the weights sum to one. nf_ssb_db takes S_rf at 1.9 GHz for every band, as white noise would
* be. This is conservative because the RF path rolls off above 1.9 GHz. nf_ssb_folded_db weights
* the simulated bands up to n = 9 and gives the rest the ninth band's density.
* Switch noise during the LO crossings and the LO buffer's noise are left out, and the 2 kohm
* load is noiseless.

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibias vdd ibias 100u
xbias vdd 0 ibias ibias gm_p gm_n tail_p tail_n ifs_p ifs_n v_rfcm v_lob mixer_bias

* RF SOURCE
vsource source 0 dc 0 ac 1
esource_p srf_p 0 source 0 0.5
esource_n srf_n 0 source 0 -0.5
rrf_p srf_p rf_p 50
rrf_n srf_n rf_n 50

* HELD QUAD GATES
* both quads share the gates, which follow v_lob
elo_bias lo_bias 0 v_lob 0 1
vgate_p lg_p lo_bias 0.35
vgate_n lg_n lo_bias -0.35

* RF PATH
xin 0 rf_p rf_n v_rfcm g_p g_n rf_input
xgm vdd 0 g_p g_n gm_p gm_n qs_p qs_n rf_gm
* the quad sink currents, copied into the IF path's tails
vtail_p qs_p tail_p 0
vtail_n qs_n tail_n 0
xquad_rf vdd 0 qs_p qs_n lg_p lg_n sense_p sense_n lo_quad
vsense_p sense_p drain_p 0
vsense_n sense_n drain_n 0
* moved to the IF path's drain levels before each run
vdrain_p drain_p 0 1.5
vdrain_n drain_n 0 1.5
* each reads half its drain current, so the difference is the floating current that iinj stands for
hsense_p isense_p 0 vsense_p 0.5
hsense_n isense_n 0 vsense_n 0.5

* IF PATH
itail_p qs_if_p 0 0.6m
itail_n qs_if_n 0 0.6m
xquad_if vdd 0 qs_if_p qs_if_n lg_p lg_n qd_p qd_n lo_quad
iinj qd_n qd_p dc 0 ac 1
xif vdd 0 qd_p qd_n ifs_p ifs_n if_p if_n if_buffer

* WIRE LOADS
Cw_gm_p gm_p 0 156f
Cw_gm_n gm_n 0 156f
Cw_qs_p qs_p 0 25f
Cw_qs_n qs_n 0 25f
Cw_qs_if_p qs_if_p 0 25f
Cw_qs_if_n qs_if_n 0 25f
Cw_lg_p lg_p 0 20f
Cw_lg_n lg_n 0 20f
Cw_qd_p qd_p 0 15f
Cw_qd_n qd_n 0 15f
Cw_ifs_p ifs_p 0 68f
Cw_ifs_n ifs_n 0 68f
Cw_rfcm v_rfcm 0 20f
Cw_lob v_lob 0 20f

* LOAD
rload if_p if_n 2k noisy=0
cload_p if_p 0 0.2p
cload_n if_n 0 0.2p

* THERMOMETER
rtherm therm 0 1k

* POLY NOISE CHECK
ipoly_high 0 poly_high 1u
xpoly_high poly_high 0 0 sky130_fd_pr__res_high_po w=5.73 l=8.08
ipoly_generic 0 poly_generic 1u
xpoly_generic poly_generic 0 sky130_fd_pr__res_generic_po w=4 l=4.03

.control
set num_threads=1
* keep the default sparse solver, because KLU breaks .noise

* 4kT AT THE SIMULATION TEMPERATURE
noise v(therm) vsource lin 1 50meg 50meg
let four_kt = onoise_spectrum^2/1000
set four_kt = "$&four_kt"

* POLY RESISTORS MUST MAKE NOISE
* The kit marks res_high_po as noiseless and this ngspice ignores the flag. A version that obeyed
* it would read low, so the figures are then withheld.
op
let r_high = v(poly_high)/1e-6
let r_generic = v(poly_generic)/1e-6
set r_high = "$&r_high"
set r_generic = "$&r_generic"
noise v(poly_high) vsource lin 1 50meg 50meg
let noise_high = onoise_spectrum^2/($four_kt*$r_high)
set noise_high = "$&noise_high"
noise v(poly_generic) vsource lin 1 50meg 50meg
let noise_generic = onoise_spectrum^2/($four_kt*$r_generic)
let poly_noisy = abs($noise_high - 1) lt 0.1 and abs(noise_generic - 1) lt 0.1
set poly_noisy = "$&poly_noisy"

set f_flat = 0
set f_folded = 0
set f_rf = 0
set if_share = 0
set gain_pin = 0
foreach gate 0.35 -0.35
  let gate_p = $gate
  let gate_n = -$gate
  alter vgate_p dc = gate_p
  alter vgate_n dc = gate_n

  * IDEAL TAILS AND DRAIN LEVELS
  op
  let tail = (i(vtail_p) + i(vtail_n))/2
  set tail = "$&tail"
  alter itail_p dc = tail
  alter itail_n dc = tail
  op
  let drain_p = v(qd_p)
  let drain_n = v(qd_n)
  let rc_conductance = $tail/(v(vdd) - drain_p) + $tail/(v(vdd) - drain_n)
  set rc_noise = "$&rc_conductance"
  alter vdrain_p dc = drain_p
  alter vdrain_n dc = drain_n

  * TRANSFERS
  ac lin 1 1.9g 1.9g
  let g_rf = mag(v(isense_p,isense_n))
  let g_pin = g_rf/mag(v(rf_p,rf_n))
  set g_rf = "$&g_rf"
  set g_pin = "$&g_pin"
  ac lin 1 50meg 50meg
  let z_if = mag(v(if_p,if_n))
  set z_if = "$&z_if"

  * IF SIDE
  noise v(if_p,if_n) iinj lin 1 50meg 50meg
  let s_if = onoise_spectrum^2
  set s_if = "$&s_if"

  * RF SIDE BANDS
  set s_flat = 0
  set s_folded = 0
  set weight_left = 1
  foreach n 1 3 5 7 9
    foreach side -1 1
      let band = $n*1.85e9 + $side*50e6
      set band = "$&band"
      noise v(isense_p,isense_n) vsource lin 1 $band $band
      let s_rf = onoise_spectrum^2 - $four_kt*$rc_noise/4
      let weight = (2/($n*pi))^2
      let s_folded = $s_folded + weight*s_rf
      let weight_left = $weight_left - weight
      set s_folded = "$&s_folded"
      set weight_left = "$&weight_left"
      if abs($band - 1.9e9) lt 1e6
        set s_flat = "$&s_rf"
      end
    end
  end
  let s_folded = $s_folded + $weight_left*s_rf
  set s_folded = "$&s_folded"

  * COMBINE
  let source_out = (2/pi)^2*$g_rf^2*$z_if^2*$four_kt*100
  let n_flat = $z_if^2*$s_flat + $s_if
  let n_folded = $z_if^2*$s_folded + $s_if
  let f_flat = $f_flat + n_flat/source_out/2
  let f_folded = $f_folded + n_folded/source_out/2
  let f_rf = $f_rf + $z_if^2*$s_flat/source_out/2
  let if_share = $if_share + 100*$s_if/n_flat/2
  let gain_pin = $gain_pin + ((2/pi)*$g_pin*$z_if)^2/2
  set f_flat = "$&f_flat"
  set f_folded = "$&f_folded"
  set f_rf = "$&f_rf"
  set if_share = "$&if_share"
  set gain_pin = "$&gain_pin"
end

let nf_ssb_db = 10*log10($f_flat)
let nf_ssb_folded_db = 10*log10($f_folded)
let nf_rf_side_db = 10*log10($f_rf)
let if_side_share_pct = $if_share
let conv_gain_est_db = 10*log10($gain_pin)
if $poly_noisy
  echo nf_ssb_db = $&nf_ssb_db
  echo nf_ssb_folded_db = $&nf_ssb_folded_db
  echo nf_rf_side_db = $&nf_rf_side_db
  echo if_side_share_pct = $&if_side_share_pct
  echo conv_gain_est_db = $&conv_gain_est_db
else
  echo no figure is printed because poly resistors make no noise in .noise
end
.endc
.end
