* sw_rdp written without its corner term
.param sw_sky130_fd_pr__res_high_po_rs = {325.0+corner_factor*45.0}
.param sw_rdp = 197.0
