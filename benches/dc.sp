donreg dc: power-up, then the settled output
.include ../spice/donreg.spice

.param iload=0 tramp=10u

vsupply supply 0 pwl(0 0 {tramp} {vdd})
rsupply supply vin 0.2
vreference refsrc 0 pwl(0 0 {tramp} {vref})
rreference refsrc vref 1k

xdut vin vref vout 0 donreg

* load follows vout, as a VCO supply would
bload vout 0 i = {iload} * min(1, max(v(vout), 0) / 1.35)

.control
set num_threads=1
save v(vout) v(xdut.xcore.a) v(xdut.xcore.gate) v(xdut.vg) v(xdut.vbc)
tran 20n 60u 0 50n
meas tran vfloor min v(vout)
meas tran vout_v avg v(vout) from=55u to=60u
meas tran a_v avg v(xdut.xcore.a) from=55u to=60u
meas tran gate_v avg v(xdut.xcore.gate) from=55u to=60u
meas tran vg_v avg v(xdut.vg) from=55u to=60u
if vfloor < -0.3
  echo "error: vout fell to $&vfloor V, below -0.3 V"
  quit 1
end
echo "vout_v = $&vout_v"
echo "node_a_v = $&a_v"
echo "gate_v = $&gate_v"
echo "vg_v = $&vg_v"
.endc
.end
