donreg headroom: V_DS above V_DSAT of the loop's devices at the operating point
.include ../spice/donreg.spice

.control
* probed devices as label, instance in cafvf_loop and kit device, set by setcs so that the labels keep their case
setcs devices = ( M_B2 xm_b2 pfet_01v8 )
setcs devices = ( $devices M_FF xm_ff nfet_01v8 )
setcs devices = ( $devices M_FS xm_fs nfet_01v8 )
setcs devices = ( $devices M_CN xm_cn nfet_01v8 )
setcs devices = ( $devices M_B1 xm_b1 nfet_01v8 )
setcs devices = ( $devices M_EA1 xm_ea1 pfet_01v8 )

set num_threads=1
op
let ground_current = -i(vsupply) - @iload[dc]
echo "op_vout_v = $&v(vout)"
if v(vout) < 1.25 or v(vout) > 1.45 or ground_current < 30u
  echo "error: dead operating point, vout $&v(vout) V, ground current $&ground_current A"
  quit 1
end

* a pmos is taken by magnitudes, whichever sign the model reports them in, and strcmp gives 0 for a match
let index = 1
while index < $#devices
  set label = $devices[$&index]
  let index = index + 1
  set instance = $devices[$&index]
  let index = index + 1
  set kind = $devices[$&index]
  let index = index + 1

  * a failed let keeps the last device's value, so each device starts without one
  unlet vds vdsat headroom
  let vds = @m.xdut.xcore.xloop.{$instance}.msky130_fd_pr__{$kind}[vds]
  let vdsat = @m.xdut.xcore.xloop.{$instance}.msky130_fd_pr__{$kind}[vdsat]
  strslice polarity $kind 0 4
  strcmp unlike $polarity pfet
  if $unlike = 0
    let headroom = abs(vds) - abs(vdsat)
  else
    let headroom = vds - vdsat
  end
  echo "headroom_$label = $&headroom"
end

* the floor is off at rest, and its margin is how far its V_SG stays below its threshold. The model
* reports a pmos in its own sense, vgs as V_SG and vth as a magnitude, so no magnitude is taken here.
let floor_vsg = @m.xdut.xcore.xloop.xm_fl.msky130_fd_pr__pfet_01v8[vgs]
let floor_vth = @m.xdut.xcore.xloop.xm_fl.msky130_fd_pr__pfet_01v8[vth]
let headroom = floor_vth - floor_vsg
echo "headroom_M_FL_off = $&headroom"
.endc

.param iload=0

vsupply supply 0 {vdd}
rsupply supply vin 0.2
vreference refsrc 0 {vref}
rreference refsrc vref 1k

xdut vin vref vout 0 donreg

iload vout 0 {iload}

.end
