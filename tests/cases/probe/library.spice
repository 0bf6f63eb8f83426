* section fixture for the second source tests
.lib tt
.param corner_factor=1
.param MC_PR_SWITCH=0
.include parameters_fet_tt.spice
.include models_fet.spice
.endl tt

.lib tt_mm
.param corner_factor=2
.include parameters_fet_tt.spice
.include models_fet.spice
.endl tt_mm
