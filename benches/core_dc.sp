core dc: the drawn core alone with ideal bias currents, power-up, then the settled output

.param iload=0 tramp=10u

vsupply supply 0 pwl(0 0 {tramp} {vdd})
rsupply supply vin 0.2
vreference refsrc 0 pwl(0 0 {tramp} {vref})
rreference refsrc vref 1k

* bias lines as the bias block makes them, each current ramped with the supply
bn vin vbn i = 5u * min(1, max(v(vin), 0) / 1.62)
xmn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
bp vbp 0 i = 5u * min(1, max(v(vin), 0) / 1.62)
xmp vbp vbp vin vin sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8
bc vin vbc i = 1.25u * min(1, max(v(vin), 0) / 1.62)
xmc vbc vbc chain0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xrc1 chain1 chain0 0 sky130_fd_pr__res_high_po W=0.35 L=37.6
xrc2 chain2 chain1 0 sky130_fd_pr__res_high_po W=0.35 L=37.6
xrc3 chain3 chain2 0 sky130_fd_pr__res_high_po W=0.35 L=37.6
xrc4 chain4 chain3 0 sky130_fd_pr__res_high_po W=0.35 L=37.6
xrc5 chain5 chain4 0 sky130_fd_pr__res_high_po W=0.35 L=37.6
xrc6 chain6 chain5 0 sky130_fd_pr__res_high_po W=0.35 L=37.6
xrc7 chain7 chain6 0 sky130_fd_pr__res_high_po W=0.35 L=37.6
xrc8 0 chain7 0 sky130_fd_pr__res_high_po W=0.35 L=37.6

* vsh drives only the gate of M_EA, so the reference filter is left out, and the pass gate hold
* is released from the start because the ideal lines need no settling
xdut vin vref vsh vsh vout vout vbn vbp vbc vin 0 core

* load follows vout, as a VCO supply would
bload vout 0 i = {iload} * min(1, max(v(vout), 0) / 1.35)

.control
set num_threads=1
save v(vout) v(vbn) v(vbp) v(vbc) v(xdut.gate) v(xdut.a)
tran 20n 30u 0 50n
meas tran vfloor min v(vout)
meas tran vout_avg avg v(vout) from=25u to=30u
meas tran gate_avg avg v(xdut.gate) from=25u to=30u
meas tran a_avg avg v(xdut.a) from=25u to=30u
if vfloor < -0.3
  echo "error: vout fell to $&vfloor V, below -0.3 V"
  quit 1
end
echo "vout_v = $&vout_avg"
echo "gate_v = $&gate_avg"
echo "node_a_v = $&a_avg"
.endc
.end
