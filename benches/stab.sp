donreg stab: loop gain by a Tian probe at the sense port of the core

.param iload=0 cload=0

vsupply supply 0 {vdd}
rsupply supply vin 0.2
vreference refsrc 0 {vref}
rreference refsrc vref 1k

xbias vin vbn vbp vbc holdb boost 0 bias
xfilter vsh vg boost 0 ref_filter
xcore vin vref vsh vg vp vout vbn vbp vbc holdb 0 core

* probe: vout is the driving side, vp the sense input
vtian vout vp dc 0 ac 1
itian 0 vp dc 0 ac 0

iload vout 0 {iload}
cload vout 0 {cload}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
op
let ground_current = -i(vsupply) - @iload[dc]
echo "op_vout_v = $&v(vout)"
echo "op_ground_ua = $&ground_current"
if v(vout) < 1.25 or v(vout) > 1.45 or ground_current < 30u
  echo "error: dead operating point, vout $&v(vout) V, ground current $&ground_current A"
  quit 1
end
ac dec 20 1k 100g
wrdata tian_v.dat v(vout) v(vp) i(vtian)
alter @vtian[acmag]=0
alter @itian[acmag]=1
ac dec 20 1k 100g
wrdata tian_i.dat v(vout) v(vp) i(vtian)
.endc
.end
