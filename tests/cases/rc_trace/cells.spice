* The cells of bench mix
* quad, extracted by Magic
.subckt quad vdd vss in lo out
X0 out__t0 lo__t0 in__t0 vss sky130_fd_pr__nfet_01v8 ad=0.9 pd=6.3 as=0.9
+ ps=6.3 w=6 l=0.15
X1 vdd__t0 out__t1 vss sky130_fd_pr__res_high_po_5p73 l=8.3
X2 out__t2 vdd__t1 sky130_fd_pr__cap_mim_m3_1 l=24.5 w=24.5
Rw0 vdd vdd__t0 1.5
Rw1 vdd vdd__t1 0.2
Rw2 out__t1 out__n0 4.0
Rw3 out__n0 out 0.3
Rw4 out__n0 out__t0 0.8
Rw5 out__t2 out 0.1
Rw6 lo lo__t0 12
Rw7 in in__t0 2
C0 out__n0 vss 1e-15
C1 out__t0 out__n0 2e-17
.ends quad
* other, schematic
.subckt other a b
R1 a b 1k
.ends other
