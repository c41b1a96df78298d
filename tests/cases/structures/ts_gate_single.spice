.subckt ts_gate_single g s d vss
XM d g s vss sky130_fd_pr__nfet_01v8 l=0.18 w=6
.ends ts_gate_single
