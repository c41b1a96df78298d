.subckt ts_high_po a b vss
XR a b vss sky130_fd_pr__res_high_po_5p73 l=1
.ends ts_high_po
