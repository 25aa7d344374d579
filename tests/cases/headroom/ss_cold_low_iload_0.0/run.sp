* run at ss, 1.62 V, -20 C, res high, cap high
.temp -20
.param vdd=1.62
.param vref=1.35
.param iload=0.0
.param iload=0
.param vdd=1.62
.param vref=1.35
.param iload=0.0
