donreg top: power-up from a 10 us supply ramp, then a 0.1 to 5 mA load step
.include ../spice/donreg.spice

.param iload=0.1m istep=5m cload=0
.param tramp=10u tsettle=55u tstep=60u trelease=80u tedge=100n tstop=100u

* supply and reference, ramped together
vsupply supply 0 pwl(0 0 {tramp} {vdd})
rsupply supply vin 0.2
vreference refsrc 0 pwl(0 0 {tramp} {vref})
rreference refsrc vref 1k

xdut vin vref vout 0 donreg

* load follows vout until the step window, then steps with ideal edges
cload vout 0 {cload}
vprofile profile 0 pwl(0 {iload} {tstep} {iload} {tstep+tedge} {istep} {trelease} {istep} {trelease+tedge} {iload})
bload vout 0 i = v(profile) * (time < {tsettle} ? min(1, max(v(vout), 0) / 1.35) : 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(vout)
tran 5n 100u 0 20n
wrdata top.dat v(vout)
.endc
.end
