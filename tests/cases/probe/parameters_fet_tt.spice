* parameter fixture for the second source tests
.param sw_polycd = {0.0+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*AGAUSS(0,1.5e-09,1)
.param sw_activecd = {1.0e-9*corner_factor} + process_mc_factor*MC_PR_SWITCH*AGAUSS(0,5e-09,1)
