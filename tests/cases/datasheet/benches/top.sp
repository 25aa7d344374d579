small top
.param tramp=10u tsettle=55u tstep=60u trelease=80u tedge=100n tstop=100u
.end
