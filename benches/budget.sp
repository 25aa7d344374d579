donreg settle budget: the currents at the pass gate and the bias lines after each supply event
.include ../spice/donreg.spice

.param iload=5m cload=50p
.param vlow=1.62 vhigh=1.98 vdip=1.2
.param tramp=10u tup=60u tdown=80u tmove=100u tdip=130u tbrown=160u
.param tline=100n tdip_edge=200n tdip_hold=2u
.param tfreeze={tdip+2*tdip_edge+tdip_hold+2u}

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

* a second regulator whose core keeps its bias lines from 2 us after the dip's return on, so that
* the difference of the two outputs is what the lines' own recovery does to vout. Until then each
* line reaches the core through a closed switch, so that the core still loads it, and after that
* the core takes a copy sampled at that instant.
.model line_switch sw vt=0.5 vh=0.1 ron=1 roff=1e15
vtrack track 0 pwl(0 1 {tfreeze} 1 {tfreeze+1n} 0)
vfrozen frozen 0 pwl(0 0 {tfreeze} 0 {tfreeze+1n} 1)

.subckt donreg_frozen vin vref vout gnd track frozen
xbias vin vbn vbp vbc holdb boost gnd bias
xcore vin vref vsh vg vout vout vbn_core vbp_core vbc_core holdb gnd core
xfilter vsh vg boost gnd ref_filter
sbn_line vbn vbn_core track 0 line_switch
ebn_in bn_in 0 vbn 0 1
sbn_sample bn_in bn_held track 0 line_switch
cbn bn_held 0 1p
ebn_out bn_out 0 bn_held 0 1
sbn_hold bn_out vbn_core frozen 0 line_switch
* vbp is held as its distance from vin, which the return of the supply restores
sbp_line vbp vbp_core track 0 line_switch
ebp_in bp_in 0 vin vbp 1
sbp_sample bp_in bp_held track 0 line_switch
cbp bp_held 0 1p
ebp_out bp_out vin bp_held 0 -1
sbp_hold bp_out vbp_core frozen 0 line_switch
sbc_line vbc vbc_core track 0 line_switch
ebc_in bc_in 0 vbc 0 1
sbc_sample bc_in bc_held track 0 line_switch
cbc bc_held 0 1p
ebc_out bc_out 0 bc_held 0 1
sbc_hold bc_out vbc_core frozen 0 line_switch
.ends donreg_frozen

rsupply_frozen supply vin_frozen 0.2
rreference_frozen refsrc vref_frozen 1k
xfrozen vin_frozen vref_frozen vout_frozen 0 track frozen donreg_frozen
cload_frozen vout_frozen 0 {cload}
bload_frozen vout_frozen 0 i = {iload} * min(1, max(v(vout_frozen), 0) / 1.35)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(vout) v(vout_frozen) v(vin) v(xdut.vbn) v(xdut.vbp) v(xdut.vbc) v(xdut.vsh) v(xdut.vg)
+ @m.xdut.xcore.xloop.xm_ff.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xcore.xloop.xm_uo.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xcore.xloop.xm_vo.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xcore.xloop.xm_fl.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xcore.xloop.xm_b2.msky130_fd_pr__pfet_01v8[id]
tran 5n 160u 0 20n
let vbn = v(xdut.vbn)
let vbp = v(xdut.vbp)
let vbc = v(xdut.vbc)
let vsh = v(xdut.vsh)
let vg = v(xdut.vg)
let feed_forward = @m.xdut.xcore.xloop.xm_ff.msky130_fd_pr__nfet_01v8[id]
let pull_up = @m.xdut.xcore.xloop.xm_uo.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xcore.xloop.xm_vo.msky130_fd_pr__pfet_01v8_lvt[id]
let floor = @m.xdut.xcore.xloop.xm_fl.msky130_fd_pr__pfet_01v8[id]
let source = @m.xdut.xcore.xloop.xm_b2.msky130_fd_pr__pfet_01v8[id]
wrdata budget.dat v(vout) v(vout_frozen) v(vin) vbn vbp vbc vsh vg feed_forward pull_up floor source
.endc
.end
