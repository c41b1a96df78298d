lo_drive: LO buffer driving the switching quad from the 100 ohm LO source

* SUPPLY
vdd vdd 0 {vdd}
vidd vdd vdd_lob 0

* LO SOURCE
* available power from 100 ohm differential, 0 dBm nominal, idle until 5 ns, then ramped up over 3 ns
.param plo_dbm = 0
.param vlo = {sqrt(0.8*10**(plo_dbm/10))/2}
blo_p src_p 0 v = {vlo}*min(max((time-5n)/3n, 0), 1)*sin(2*3.14159265*1.85e9*time)
blo_n src_n 0 v = -{vlo}*min(max((time-5n)/3n, 0), 1)*sin(2*3.14159265*1.85e9*time)
rsrc_p src_p lo_in_p 50
rsrc_n src_n lo_in_n 50

* QUAD GATE BIAS
vlob lob_src 0 0.9
rlob lob_src v_lob 1k
clob v_lob 0 10p

* DEVICE UNDER TEST
xlob vdd_lob 0 lo_in_p lo_in_n v_lob lo_out_p lo_out_n lo_buffer
cwire_p lo_out_p 0 20f
cwire_n lo_out_n 0 20f

* SWITCHING QUAD
xqa_p out_p lo_out_p sa 0 sky130_fd_pr__nfet_01v8 w=96 l=0.5 nf=8 ad=14.4 as=18 pd=98.4 ps=123
xqa_n out_n lo_out_n sa 0 sky130_fd_pr__nfet_01v8 w=96 l=0.5 nf=8 ad=14.4 as=18 pd=98.4 ps=123
xqb_p out_p lo_out_n sb 0 sky130_fd_pr__nfet_01v8 w=96 l=0.5 nf=8 ad=14.4 as=18 pd=98.4 ps=123
xqb_n out_n lo_out_p sb 0 sky130_fd_pr__nfet_01v8 w=96 l=0.5 nf=8 ad=14.4 as=18 pd=98.4 ps=123
xrc_p vdd out_p 0 sky130_fd_pr__res_high_po_5p73 l=8.1
xrc_n vdd out_n 0 sky130_fd_pr__res_high_po_5p73 l=8.1
isa sa 0 0.6m
isb sb 0 0.6m
csa sa 0 0.15p
csb sb 0 0.15p

* LATCHED START
* Without mismatch the idle chain would rest at its trip point. It is started latched
* instead, p driver high and n driver low, which gives the largest first step at the quad gates.
.ic v(xlob.stage2_p)={vdd} v(xlob.stage2_n)=0 v(xlob.stage3_p)=0 v(xlob.stage3_n)={vdd}

.control
set num_threads=1
save v(lo_out_p) v(lo_out_n) v(out_p) v(out_n) v(sa) v(sb) v(v_lob) vidd#branch
tran 1p 60n 0 2p
set wr_singlescale
set wr_vecnames
wrdata lo_drive.txt v(lo_out_p) v(lo_out_n) v(out_p) v(out_n) v(sa) v(sb)

* QUAD STRESS
* every terminal pair of the four devices over the whole run, bulk at ground
let gate_pairs = vector(10)
let gate_pairs[0] = vecmax(abs(v(lo_out_p)-v(out_p)))
let gate_pairs[1] = vecmax(abs(v(lo_out_p)-v(out_n)))
let gate_pairs[2] = vecmax(abs(v(lo_out_p)-v(sa)))
let gate_pairs[3] = vecmax(abs(v(lo_out_p)-v(sb)))
let gate_pairs[4] = vecmax(abs(v(lo_out_n)-v(out_p)))
let gate_pairs[5] = vecmax(abs(v(lo_out_n)-v(out_n)))
let gate_pairs[6] = vecmax(abs(v(lo_out_n)-v(sa)))
let gate_pairs[7] = vecmax(abs(v(lo_out_n)-v(sb)))
let gate_pairs[8] = vecmax(abs(v(lo_out_p)))
let gate_pairs[9] = vecmax(abs(v(lo_out_n)))
let other_pairs = vector(8)
let other_pairs[0] = vecmax(abs(v(out_p)-v(sa)))
let other_pairs[1] = vecmax(abs(v(out_p)-v(sb)))
let other_pairs[2] = vecmax(abs(v(out_n)-v(sa)))
let other_pairs[3] = vecmax(abs(v(out_n)-v(sb)))
let other_pairs[4] = vecmax(abs(v(out_p)))
let other_pairs[5] = vecmax(abs(v(out_n)))
let other_pairs[6] = vecmax(abs(v(sa)))
let other_pairs[7] = vecmax(abs(v(sb)))
let gate_vmax = vecmax(gate_pairs)
let quad_vmax = vecmax(other_pairs)
if gate_vmax > quad_vmax
  let quad_vmax = gate_vmax
end
echo "quad_vmax_v = $&quad_vmax"
echo "quad_gate_vmax_v = $&gate_vmax"

* WINDOW
* 37 LO periods from 40 ns, on a 1 ps grid
linearize v(lo_out_p) v(lo_out_n) v(v_lob) vidd#branch
let grid = time[1] - time[0]
let first = floor(40e-9/grid + 0.5)
let last = floor(60e-9/grid + 0.5) - 1
let periods = 37
let gate_p = v(lo_out_p)[first,last]
let gate_n = v(lo_out_n)[first,last]
let bias = mean(v(v_lob)[first,last])

* SUPPLY CURRENT
let idle_ma = mean(vidd#branch[0,floor(5e-9/grid)])*1e3
let idd_ma = mean(vidd#branch[first,last])*1e3
echo "lobuf_idd_ma = $&idd_ma"
echo "lobuf_idle_ma = $&idle_ma"

* SWING
let top_p = vecmax(gate_p)
let top_n = vecmax(gate_n)
let vpp_p = top_p - vecmin(gate_p)
let vpp_n = top_n - vecmin(gate_n)
let gate_high = top_p
if top_n > top_p
  let gate_high = top_n
end
let offset_p = (mean(gate_p) - bias)*1e3
let offset_n = (mean(gate_n) - bias)*1e3
echo "gate_vpp_v = $&vpp_p"
echo "gate_vpp_v = $&vpp_n"
echo "gate_high_v = $&gate_high"
echo "gate_mean_offset_mv = $&offset_p"
echo "gate_mean_offset_mv = $&offset_n"

* SWITCHING CHECK
* Each gate must swing at least 0.2 V and cross its mid level once up and once down
* per LO period, or no edge, duty cycle or crossing figure is printed.
let count = length(gate_p)
let high_p = gate_p gt (top_p - vpp_p/2)
let high_n = gate_n gt (top_n - vpp_n/2)
let step_p = high_p[1,count-1] - high_p[0,count-2]
let step_n = high_n[1,count-1] - high_n[0,count-2]
let rises_p = mean(step_p gt 0.5)*(count-1)
let falls_p = mean(step_p lt -0.5)*(count-1)
let rises_n = mean(step_n gt 0.5)*(count-1)
let falls_n = mean(step_n lt -0.5)*(count-1)
let clean = (abs(rises_p-periods) lt 1.5) and (abs(falls_p-periods) lt 1.5)
let clean = clean and (abs(rises_n-periods) lt 1.5) and (abs(falls_n-periods) lt 1.5)
let clean = clean and (vpp_p gt 0.2) and (vpp_n gt 0.2)

if clean
  * 20 to 80 percent edges
  * time spent inside the band, split by slope and averaged over the edges
  let slope_p = gate_p[1,count-1] - gate_p[0,count-2]
  let slope_n = gate_n[1,count-1] - gate_n[0,count-2]
  let band_p = (gate_p[1,count-1] gt top_p-0.8*vpp_p) and (gate_p[1,count-1] lt top_p-0.2*vpp_p)
  let band_n = (gate_n[1,count-1] gt top_n-0.8*vpp_n) and (gate_n[1,count-1] lt top_n-0.2*vpp_n)
  let edges = vector(4)
  let edges[0] = mean(band_p and (slope_p gt 0))*(count-1)/rises_p
  let edges[1] = mean(band_p and (slope_p lt 0))*(count-1)/falls_p
  let edges[2] = mean(band_n and (slope_n gt 0))*(count-1)/rises_n
  let edges[3] = mean(band_n and (slope_n lt 0))*(count-1)/falls_n
  let edge_ps = vecmax(edges)*grid*1e12
  echo "edge_ps = $&edge_ps"

  * duty cycle
  * each gate above its mid level, and p above n
  let duty = vector(3)
  let duty[0] = abs(mean(high_p) - 0.5)*100
  let duty[1] = abs(mean(high_n) - 0.5)*100
  let duty[2] = abs(mean(gate_p gt gate_n) - 0.5)*100
  let duty_err = vecmax(duty)
  echo "duty_err_pct = $&duty_err"

  * phase crossings
  * level where p crosses n, as a share of the mean swing
  let ahead = gate_p gt gate_n
  let turn = ahead[1,count-1] - ahead[0,count-2]
  let low = (top_p - vpp_p + top_n - vpp_n)/2
  let level = (gate_p[1,count-1] - low)/((vpp_p + vpp_n)/2)*100
  let cross_up = mean(level*(turn gt 0.5))/mean(turn gt 0.5)
  let cross_down = mean(level*(turn lt -0.5))/mean(turn lt -0.5)
  echo "crossing_up_pct = $&cross_up"
  echo "crossing_down_pct = $&cross_down"
else
  echo "lo_drive: a quad gate does not switch once per LO period, no edge, duty or crossing figure"
end
.endc
.end
