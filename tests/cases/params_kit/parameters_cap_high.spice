* A typed file in the form of the kit's capacitor parameter files, for
* tests/test_params.py (values chosen for the test)
.param sw_cap_mim_ca = {2e-15+corner_factor*2.5e-16} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.027,1)
.param sw_cap_mim_dw = {1.5e-07+corner_factor*1e-07} + process_mc_factor*MC_PR_SWITCH*AGAUSS(0,2.4e-08,1)
