lo_loop: loop gain of the self-biased LO input stages

* SUPPLY
vdd vdd 0 {vdd}

* LO SOURCE, IDLE
rsrc_p lo_in_p 0 50
rsrc_n lo_in_n 0 50

* QUAD GATE BIAS
vlob lob_src 0 0.9
rlob lob_src v_lob 1k
clob v_lob 0 10p

* DEVICE UNDER TEST
xlob vdd 0 lo_in_p lo_in_n v_lob lo_out_p lo_out_n lo_buffer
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

* IDLE STATE
* With the LO idle the chain rests latched, here with the p driver high and the n driver low.
.nodeset v(xlob.stage2_p)={vdd} v(xlob.stage2_n)=0 v(xlob.stage3_p)=0 v(xlob.stage3_n)={vdd}

* LOOP BREAK
* Each feedback resistor is opened at the head segment of its kit model, which the
* control section sets to 1e15 ohm, and closed again through a bench copy of that
* segment in series with the injection source. DC is unchanged, since the feedback
* resistor carries no DC current.
rhead_p xlob.stage1_p break_p 1k
vbreak_p xlob.xrf_p.x0.rb break_p dc 0 ac 0
ibreak_p 0 break_p dc 0 ac 0
rhead_n xlob.stage1_n break_n 1k
vbreak_n xlob.xrf_n.x0.rb break_n dc 0 ac 0
ibreak_n 0 break_n dc 0 ac 0

.control
set num_threads=1
op
let head_p = @r.xlob.xrf_p.x0.rhead[resistance]
let head_n = @r.xlob.xrf_n.x0.rhead[resistance]
set head_p = "$&head_p"
set head_n = "$&head_n"

* P PHASE OPEN
alter @r.xlob.xrf_p.x0.rhead[resistance] = 1e15
alter rhead_p = $head_p
alter rhead_n = 1e15
let ready = (@r.xlob.xrf_p.x0.rhead[resistance] gt 1e14) and (@rhead_n[resistance] gt 1e14)
let ready = ready and (abs(@rhead_p[resistance]/head_p - 1) lt 1e-6)
set ready_p = "$&ready"
alter vbreak_p acmag=1
ac dec 50 1k 100g
set voltage_p = $curplot
alter vbreak_p acmag=0
alter ibreak_p acmag=1
ac dec 50 1k 100g
set current_p = $curplot
alter ibreak_p acmag=0

* N PHASE OPEN
alter @r.xlob.xrf_p.x0.rhead[resistance] = $head_p
alter rhead_p = 1e15
alter @r.xlob.xrf_n.x0.rhead[resistance] = 1e15
alter rhead_n = $head_n
let ready = (@r.xlob.xrf_n.x0.rhead[resistance] gt 1e14) and (@rhead_p[resistance] gt 1e14)
let ready = ready and (abs(@rhead_n[resistance]/$head_n - 1) lt 1e-6)
let ready = ready and (abs(@r.xlob.xrf_p.x0.rhead[resistance]/$head_p - 1) lt 1e-6)
set ready_n = "$&ready"
alter vbreak_n acmag=1
ac dec 50 1k 100g
set voltage_n = $curplot
alter vbreak_n acmag=0
alter ibreak_n acmag=1
ac dec 50 1k 100g
set current_n = $curplot

* LOOP GAIN
let ready = $ready_p * $ready_n
if ready > 0.5
  * Tian's double injection, vbreak from the gate side to the returning side
  let tv_p = -{$voltage_p}.v(break_p)/{$voltage_p}.v(xlob.xrf_p.x0.rb)
  let ti_p = ({$current_p}.vbreak_p#branch+1)/(-{$current_p}.vbreak_p#branch)
  let loop_p = (tv_p*ti_p-1)/(tv_p+ti_p+2)
  let tv_n = -{$voltage_n}.v(break_n)/{$voltage_n}.v(xlob.xrf_n.x0.rb)
  let ti_n = ({$current_n}.vbreak_n#branch+1)/(-{$current_n}.vbreak_n#branch)
  let loop_n = (tv_n*ti_n-1)/(tv_n+ti_n+2)
  let gain_p = db(loop_p)
  let gain_n = db(loop_n)
  let phase_p = 180/pi*cph(loop_p)
  let phase_n = 180/pi*cph(loop_n)
  let dc_gain_p = gain_p[0]
  let dc_gain_n = gain_n[0]
  echo "loop_gain_p_db = $&dc_gain_p"
  echo "loop_gain_n_db = $&dc_gain_n"
  meas ac unity_p_hz when gain_p=0 fall=1
  meas ac unity_n_hz when gain_n=0 fall=1
  meas ac phase_at_unity_p find phase_p at=unity_p_hz
  meas ac phase_at_unity_n find phase_n at=unity_n_hz
  let margin_p = 180 + phase_at_unity_p
  let margin_n = 180 + phase_at_unity_n
  echo "phase_margin_p_deg = $&margin_p"
  echo "phase_margin_n_deg = $&margin_n"
  let margin = margin_p
  if margin_n < margin_p
    let margin = margin_n
  end
  echo "phase_margin_deg = $&margin"
else
  echo "lo_loop: a loop break is not in place, no phase margin"
end
.endc
.end
