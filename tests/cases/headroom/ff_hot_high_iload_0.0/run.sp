* run at ff, 1.98 V, 85 C, res low, cap low
.temp 85
.param vdd=1.98
.param vref=1.35
.param iload=0.0
.param iload=0
.param vdd=1.98
.param vref=1.35
.param iload=0.0
