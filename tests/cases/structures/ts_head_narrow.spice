.subckt ts_head_narrow a b
XR a b sky130_fd_pr__res_generic_po w=4 l=2
.ends ts_head_narrow
