* tt vdd=1.8
.param MC_PR_SWITCH=0
.param vdd=1.8
