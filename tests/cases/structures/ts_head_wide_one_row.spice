.subckt ts_head_wide_one_row a b
XR a b sky130_fd_pr__res_generic_po w=24 l=2
.ends ts_head_wide_one_row
