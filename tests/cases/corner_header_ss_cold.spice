* ss_cold
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.option seed=1
.temp -30
.param vdd=1.7
.param vddd=1.7
