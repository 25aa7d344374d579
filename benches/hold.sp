donreg hold: the core's drive nodes with holdb low and the bias lines at their preset and off values

vsupply vin 0 dc {vdd}
vreference vref 0 dc {vref}
vholdb holdb 0 dc 0
vbn vbn 0 dc {vdd}
vbp vbp 0 dc 0
vbc vbc 0 dc 0
rfilter vsh vg 150k

xcore vin vref vsh vg vout vout vbn vbp vbc holdb 0 core
cload vout 0 50p

.control
set num_threads=1
let low = 0
let high = 0
let gate = 0

* preset: vbn at vin, vbp and vbc at gnd
op
let low = max(low, max(max(abs(v(xcore.a)), abs(v(xcore.xloop.s2))), max(abs(v(xcore.xloop.x)), abs(v(xcore.xloop.up)))))
let high = max(high, max(v(vin) - v(xcore.xloop.um), max(v(vin) - v(xcore.xloop.ul), v(vin) - v(xcore.xloop.vm))))
let gate = max(gate, abs(v(vin) - v(xcore.gate)))
echo "preset_a_v = $&v(xcore.a)"
echo "preset_gate_v = $&v(xcore.gate)"

* off: vbn at gnd, vbp at vin, vbc at gnd
alter vbn dc = 0
alter vbp dc = $&v(vin)
op
let low = max(low, max(max(abs(v(xcore.a)), abs(v(xcore.xloop.s2))), max(abs(v(xcore.xloop.x)), abs(v(xcore.xloop.up)))))
let high = max(high, max(v(vin) - v(xcore.xloop.um), max(v(vin) - v(xcore.xloop.ul), v(vin) - v(xcore.xloop.vm))))
let gate = max(gate, abs(v(vin) - v(xcore.gate)))
echo "off_a_v = $&v(xcore.a)"
echo "off_gate_v = $&v(xcore.gate)"
echo "off_vout_v = $&v(vout)"

let low_mv = low * 1000
let high_mv = high * 1000
let gate_mv = gate * 1000
echo "held_low_mv = $&low_mv"
echo "held_high_mv = $&high_mv"
echo "held_gate_mv = $&gate_mv"
.endc
.end
