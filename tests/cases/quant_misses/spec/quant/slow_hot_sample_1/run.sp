* run at slow_hot
.param MC_MM_SWITCH=1
.option seed=31 
