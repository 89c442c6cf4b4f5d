* resistor parameters in the kit's form
.param sw_sky130_fd_pr__res_high_po_rs = {325.0+corner_factor*-48.0} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.035,1)
.param sw_rdp = {197.0+corner_factor*-31.0} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.0375,1)
