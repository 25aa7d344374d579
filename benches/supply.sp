donreg supply: line step, dropout dip and brown-out after power-up
.include ../spice/donreg.spice

.param iload=5m cload=50p
.param vlow=1.62 vhigh=1.98 vdip=1.2 vbrown=0.5
.param tramp=10u tup=60u tdown=80u tmove=100u tdip=130u tbrown=160u tstop=230u
.param tline=100n tdip_edge=200n tdip_hold=2u tbrown_edge=1u tbrown_hold=20u

* the line step runs between the range ends, the dip and the brown-out start from the corner's supply
vsupply supply 0 pwl(0 0 {tramp} {vlow} {tup} {vlow} {tup+tline} {vhigh} {tdown} {vhigh} {tdown+tline} {vlow}
+ {tmove} {vlow} {tmove+10u} {vdd}
+ {tdip} {vdd} {tdip+tdip_edge} {vdip} {tdip+tdip_edge+tdip_hold} {vdip} {tdip+2*tdip_edge+tdip_hold} {vdd}
+ {tbrown} {vdd} {tbrown+tbrown_edge} {vbrown} {tbrown+tbrown_edge+tbrown_hold} {vbrown}
+ {tbrown+2*tbrown_edge+tbrown_hold} {vdd})
rsupply supply vin 0.2

* the reference comes from another domain, so it stays up through every supply event
vreference refsrc 0 pwl(0 0 {tramp} {vref})
rreference refsrc vref 1k

xdut vin vref vout 0 donreg

* load follows vout, as a VCO supply would, so the brown-out cannot pull vout below ground
cload vout 0 {cload}
bload vout 0 i = {iload} * min(1, max(v(vout), 0) / 1.35)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(vout) v(vin)
tran 5n 230u 0 20n
wrdata supply.dat v(vout) v(vin)
.endc
.end
