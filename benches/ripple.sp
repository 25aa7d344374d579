donreg ripple: 1 ms of supply ripple from logic switching beside the regulator, on the fitted model

* board supply through the package, and the rail that the logic shares
vboard board 0 dc {vdd}
rboard board package 50m
lpackage package rail 1n
crail rail decap 2n
rdecap decap 0 0.1
rsupply rail vin 0.2

vreference refsrc 0 dc {vref}
rreference refsrc vref 1k

ndut vin vref vout 0 donreg_fit

iload vout 0 dc {iload}

.control
pre_osdi donreg.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=9
tran 1n 1m 0 0.2n
linearize v(vin) v(vout)
wrdata ripple.dat v(vin) v(vout)
.endc
.end
