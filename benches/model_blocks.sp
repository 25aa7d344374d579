donreg model blocks: open-loop transfers with the loop broken at the sense port, then the closed loop

.param f_start=1k f_stop=1g

vsupply supply 0 dc {vdd} ac 0
rsupply supply vin 0.2
vreference refsrc 0 dc {vref} ac 0
rreference refsrc vref 1k

xbias vin vbn vbp vbc holdb boost 0 bias
xfilter vsh vg boost 0 ref_filter
xcore vin vref vsh vg vsense vout vbn vbp vbc holdb 0 core

* loop break: a short at dc, open in the ac band
lbreak vout vsense 1g
cbreak vsense drive 1m
vdrive drive 0 dc 0 ac 0

iload vout 0 dc {iload} ac 0
cload vout 0 {cload}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
op
let ground_current = -i(vsupply) - @iload[dc]
echo "op_vout_v = $&v(vout)"
echo "op_vref_v = $&v(vref)"
echo "op_vin_v = $&v(vin)"
echo "op_ground_a = $&ground_current"
echo "op_iref_a = $&i(vreference)"
if v(vout) < 1.25 or v(vout) > 1.45 or ground_current < 30u
  echo "error: dead operating point, vout $&v(vout) V, ground current $&ground_current A"
  quit 1
end

* sense port driven, supply quiet
alter @vdrive[acmag]=1
ac dec 20 1k 1g
wrdata sense.dat v(vout) v(xcore.gate) v(xcore.a) v(vin) v(vg) v(vbn) v(vbp) v(vbc) v(vsense) i(vdrive)

* supply driven, sense port held
alter @vdrive[acmag]=0
alter @vsupply[acmag]=1
ac dec 20 1k 1g
wrdata supply.dat v(vout) v(xcore.gate) v(xcore.a) v(vin) v(vg) v(vbn) v(vbp) v(vbc) v(vsense)

* load current driven, sense port held
alter @vsupply[acmag]=0
alter @iload[acmag]=1
ac dec 20 1k 1g
wrdata load.dat v(vout) v(xcore.gate) v(xcore.a) v(vin) v(vg) v(vbn) v(vbp) v(vbc) v(vsense)

* reference driven, sense port held
alter @iload[acmag]=0
alter @vreference[acmag]=1
ac dec 20 1k 1g
wrdata reference.dat v(vg) v(vref)

* loop closed in the ac band as well
alter @vreference[acmag]=0
alter @vsupply[acmag]=1
alter lbreak 1p
alter cbreak 1e-18
ac dec 20 1k 1g
wrdata psrr.dat v(vout) v(vin)
noise v(vout) vsupply dec 20 1k 10meg
setplot previous
wrdata noise.dat onoise_spectrum
.endc
.end
