* Capacitor parameters in the kit's syntax with made-up round values, for the unit capacitor reader
.param sw_cap_mim_ca = {2e-15+corner_factor*2e-16} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.027,1)
.param sw_cap_mim_dw = {1e-7+corner_factor*5e-8}
.param
+ sw_mm_cmim = 5.000e-03 ;  mismatch coefficient
