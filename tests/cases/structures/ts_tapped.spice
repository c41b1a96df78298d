.subckt ts_tapped a b
XR1 a tap sky130_fd_pr__res_generic_po w=24 l=2
XR2 tap b sky130_fd_pr__res_generic_po w=24 l=2
.ends ts_tapped
