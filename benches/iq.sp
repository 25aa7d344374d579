donreg iq: power-up at zero load, mean supply and reference current
.include ../spice/donreg.spice

.param tramp=10u

vsupply supply 0 pwl(0 0 {tramp} {vdd})
rsupply supply vin 0.2
vreference refsrc 0 pwl(0 0 {tramp} {vref})
rreference refsrc vref 1k

xdut vin vref vout 0 donreg

.control
set num_threads=1
save v(vout) i(vsupply) i(vreference)
tran 20n 60u 0 50n
meas tran vfloor min v(vout)
meas tran isupply avg i(vsupply) from=55u to=60u
meas tran ireference avg i(vreference) from=55u to=60u
meas tran vout_v avg v(vout) from=55u to=60u
if vfloor < -0.3
  echo "error: vout fell to $&vfloor V, below -0.3 V"
  quit 1
end
let iq = -(isupply + ireference) * 1e6
echo "iq_ua = $&iq"
.endc
.end
