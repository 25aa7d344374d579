donreg settle budget: the currents at the pass gate and the bias lines after each supply event
.include ../spice/donreg.spice

.param iload=5m cload=50p
.param vlow=1.62 vhigh=1.98 vdip=1.2
.param tramp=10u tup=60u tdown=80u tmove=100u tdip=130u tbrown=160u
.param tline=100n tdip_edge=200n tdip_hold=2u

* the events of the supply bench up to its brown-out
vsupply supply 0 pwl(0 0 {tramp} {vlow} {tup} {vlow} {tup+tline} {vhigh} {tdown} {vhigh} {tdown+tline} {vlow}
+ {tmove} {vlow} {tmove+10u} {vdd}
+ {tdip} {vdd} {tdip+tdip_edge} {vdip} {tdip+tdip_edge+tdip_hold} {vdip} {tdip+2*tdip_edge+tdip_hold} {vdd})
rsupply supply vin 0.2
vreference refsrc 0 pwl(0 0 {tramp} {vref})
rreference refsrc vref 1k

xdut vin vref vout 0 donreg

cload vout 0 {cload}
bload vout 0 i = {iload} * min(1, max(v(vout), 0) / 1.35)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(vout) v(vin) v(xdut.vbn) v(xdut.vbp) v(xdut.vbc) v(xdut.vg)
+ @m.xdut.xcore.xloop.xm_ff.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xcore.xloop.xm_uo.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xcore.xloop.xm_vo.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xcore.xloop.xm_fl.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xcore.xloop.xm_b2.msky130_fd_pr__pfet_01v8[id]
tran 5n 160u 0 20n
let vbn = v(xdut.vbn)
let vbp = v(xdut.vbp)
let vbc = v(xdut.vbc)
let vg = v(xdut.vg)
let feed_forward = @m.xdut.xcore.xloop.xm_ff.msky130_fd_pr__nfet_01v8[id]
let pull_up = @m.xdut.xcore.xloop.xm_uo.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xcore.xloop.xm_vo.msky130_fd_pr__pfet_01v8_lvt[id]
let floor = @m.xdut.xcore.xloop.xm_fl.msky130_fd_pr__pfet_01v8[id]
let source = @m.xdut.xcore.xloop.xm_b2.msky130_fd_pr__pfet_01v8[id]
wrdata budget.dat v(vout) vbn vbp vbc vg feed_forward pull_up floor source
.endc
.end
