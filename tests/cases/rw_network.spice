* two paths from the gate pin to the finger, and a tap with no pin between two resistor bodies
.subckt rw_network g s d vss a b
X0 d g__t0 s__t0 vss sky130_fd_pr__nfet_01v8 ad=1.8 pd=12.6 as=1.8
+ ps=12.6 w=6 l=0.18
X1 a tap__t0 sky130_fd_pr__res_generic_po w=24 l=2
X2 tap__t1 b sky130_fd_pr__res_generic_po w=24 l=2
Rw0 g g__n0 10
Rw1 g__n0 g__t0 20
Rw2 g g__t0 30
Rw3 s s__t0 5.5
Rw4 tap__t0 tap__t1 1.004
Cw0 g__t0 s__t0 9e-17
.ends rw_network
