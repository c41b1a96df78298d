lo_line: phase of one LO buffer driven as in the IQ pair and loaded by the switching quad

* SUPPLY
vdd vdd 0 {vdd}
vidd vdd vdd_lob 0

* LO GAIN STAGE
* The gain stage's output seen from the buffer: 900 ohm a side to a vdd-level common mode. lo_pk is the
* differential peak wanted at the buffer's input (0.36 V at -6 dBm of LO, 0.48 V at 0 dBm); the buffer's
* input loads the 900 ohm by a factor that source_gain gives back, read at tt for 0.36 V. am_scale moves
* the drive for the AM-to-PM run. The drive is ramped up over the first 3 ns.
.param lo_pk = 0.36
.param source_gain = 1.2138
.param am_scale = 1
.param vsrc = {lo_pk*source_gain*am_scale/2}
.param flo = 1.85e9
.csparam flo = {flo}
.csparam am_step_db = 0.1
bsrc_p src_p 0 v = {vdd} + {vsrc}*min(time/3n, 1)*sin(2*3.14159265358979*{flo}*time)
bsrc_n src_n 0 v = {vdd} - {vsrc}*min(time/3n, 1)*sin(2*3.14159265358979*{flo}*time)
rsrc_p src_p lo_in_p 900
rsrc_n src_n lo_in_n 900
cwire_in_p lo_in_p 0 24f ; route from lo_iq, as in the IQ top level
cwire_in_n lo_in_n 0 24f

* SIMULATOR
* settle is the window's start; tol_scale scales reltol, so that a rerun tighter shows the bench's floor
.param settle = 40n
.param tol_scale = 1
.csparam settle = {settle}
.csparam stop = {settle + 20n}
.csparam reltol = {1e-4*tol_scale}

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

.control
set num_threads=1
option reltol=$&reltol
save v(lo_in_p) v(lo_in_n) v(lo_out_p) v(lo_out_n)

* Two runs of one sample: the drive as set, then am_step_db higher for the AM-to-PM figure.
* Each reads 37 periods from settle on a 0.5 ps grid, after the gate divider has settled.
repeat 2
  tran 0.5p $&stop 0 1p
  linearize v(lo_in_p) v(lo_in_n) v(lo_out_p) v(lo_out_n)
  let grid = time[1] - time[0]
  let first = floor(settle/grid + 0.5)
  let last = floor(stop/grid + 0.5) - 1
  let t = time[first,last]
  let w = 2*pi*flo
  let gate = v(lo_out_p)[first,last] - v(lo_out_n)[first,last]
  let drive = v(lo_in_p)[first,last] - v(lo_in_n)[first,last]

  * FUNDAMENTALS
  * phasors against sin(w t), the source's own phase
  let gate_ph = 2*mean(gate*sin(w*t)) + j(2*mean(gate*cos(w*t)))
  let drive_ph = 2*mean(drive*sin(w*t)) + j(2*mean(drive*cos(w*t)))
  let phase = ph(gate_ph)*180/pi
  let drive_pk = mag(drive_ph)

  * GATE CROSSINGS
  * p crossing n, each crossing time interpolated between grid points and taken as a phase of the source
  let count = length(gate)
  let above = gate gt 0
  let turn = above[1,count-1] - above[0,count-2]
  let rise = turn gt 0.5
  let fall = turn lt -0.5
  let before = gate[0,count-2]
  let after = gate[1,count-1]
  let share = before/(before - after + 1 - (rise or fall))
  let when = t[0,count-2] + share*grid
  let edges = mean((rise - fall)*cos(w*when)) + j(mean((rise - fall)*sin(w*when)))
  let crossing = -ph(edges)*180/pi

  * phases are printed from 0 to 360 degrees, since the buffer's lag puts them near 180
  if phase < 0
    let phase = phase + 360
  end
  if crossing < 0
    let crossing = crossing + 360
  end
  let rises = mean(rise)*(count-1)
  let falls = mean(fall)*(count-1)

  if $?first_phase
    * AM TO PM
    let am_pm = phase - $first_phase
    let am_pm_crossing = crossing - $first_crossing
    if am_pm > 180
      let am_pm = am_pm - 360
    end
    if am_pm < -180
      let am_pm = am_pm + 360
    end
    if am_pm_crossing > 180
      let am_pm_crossing = am_pm_crossing - 360
    end
    if am_pm_crossing < -180
      let am_pm_crossing = am_pm_crossing + 360
    end
    let am_pm = am_pm/am_step_db
    let am_pm_crossing = am_pm_crossing/am_step_db
    let step_db = 20*log10(drive_pk/$first_drive)
    echo "stepped_drive_db = $&step_db"
    echo "am_pm_deg_per_db = $&am_pm"
    echo "am_pm_crossing_deg_per_db = $&am_pm_crossing"
  else
    let gate_pk = mag(gate_ph)
    let drive_phase = ph(drive_ph)*180/pi
    echo "gate_phase_deg = $&phase"
    echo "crossing_phase_deg = $&crossing"
    echo "gate_pk_v = $&gate_pk"
    echo "drive_pk_v = $&drive_pk"
    echo "drive_phase_deg = $&drive_phase"
    echo "gate_rises = $&rises"
    echo "gate_falls = $&falls"
    set first_phase = "$&phase"
    set first_crossing = "$&crossing"
    set first_drive = "$&drive_pk"
    let scale = 10^(am_step_db/20)
    alterparam am_scale = $&scale
    reset
  end
end
.endc
.end
