donreg bias_start: bias power-up, time for every mirrored load current to settle

vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vin 1

xbias vin vbn vbp vbc holdb boost 0 bias

* drain voltages of the regulator at zero load, following the rail up
bnode_a node_a 0 v = min(v(vin), 0.4)
bnode_vout node_vout 0 v = min(v(vin), 1.35)
bnode_vsh node_vsh 0 v = min(v(vin), 0.35)
bnode_gate node_gate 0 v = max(v(vin) - 0.7, 0)

* the regulator's mirror devices, each behind its own ammeter
vb1 node_a drain_b1 0
xb1 drain_b1 vbn 0 0 sky130_fd_pr__nfet_01v8 L=4 W=48 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06 nrd=0.006042 nrs=0.006042 sa=0 sb=0 sd=0 mult=1 m=1
vb3 node_vout drain_b3 0
xb3 drain_b3 vbn 0 0 sky130_fd_pr__nfet_01v8 L=4 W=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 nrd=0.009062 nrs=0.009062 sa=0 sb=0 sd=0 mult=1 m=1
vs node_vsh drain_s 0
xs drain_s vbn 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
vb2 drain_b2 node_gate 0
xb2 drain_b2 vbp vin vin sky130_fd_pr__pfet_01v8 L=4 W=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 nrd=0.009062 nrs=0.009062 sa=0 sb=0 sd=0 mult=1 m=1

* M_CN sits on node a, which the vbc replica holds at the voltage of its resistor chain.
* Two parallel copies of R_B reproduce that voltage at 20 uA.
vcn node_gate drain_cn 0
xcn drain_cn vbc source_cn 0 sky130_fd_pr__nfet_01v8 L=0.5 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 m=1
xrcn1 0 source_cn 0 sky130_fd_pr__res_high_po W=0.35 L=37.6 mult=1 m=1
xrcn2 0 source_cn 0 sky130_fd_pr__res_high_po W=0.35 L=37.6 mult=1 m=1

.control
set num_threads=1
save i(vb1) i(vb3) i(vs) i(vb2) i(vcn)
tran 20n 100u 0 20n

let t_on = 0
foreach load b1 b3 s b2 cn
  let current = i(v{$load})

  * a failed meas keeps its old value, so each one starts at -1 and is checked
  let final = -1
  let before = -1
  let t_settle = -1
  meas tran final avg current from=90u to=100u
  meas tran before avg current from=80u to=90u
  if final <= 0 or before <= 0
    echo "error: bias_start: current of $load not measured or not positive at the end"
    quit 1
  end
  if abs(before - final) > 0.01 * final
    echo "error: bias_start: current of $load still drifting between 85 us and 95 us"
    quit 1
  end

  let band = abs(current - final) - 0.1 * final
  meas tran t_settle when band=0 cross=last
  if t_settle <= 0
    echo "error: bias_start: current of $load never entered its 10% band"
    quit 1
  end

  let t_settle_us = t_settle * 1e6
  let final_ua = final * 1e6
  echo "t_{$load}_us = $&t_settle_us"
  echo "i_{$load}_ua = $&final_ua"
  if t_settle > t_on
    let t_on = t_settle
  end
end

let t_on_us = t_on * 1e6
echo "t_on_us = $&t_on_us"
quit 0
.endc

.end
