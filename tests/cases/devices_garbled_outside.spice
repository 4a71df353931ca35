* No subcircuit at all
XR A B B sky130_fd_pr__res_high_po w=1.41 l=3.13
