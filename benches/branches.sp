donreg branches: quiescent current by branch at zero load, from the operating point
.include ../spice/donreg.spice

.param iload=0

vsupply supply 0 {vdd}
rsupply supply vin 0.2
vreference refsrc 0 {vref}
rreference refsrc vref 1k

xdut vin vref vout 0 donreg

iload vout 0 {iload}

.control
* label, path below xdut.xcore and kit device; a pmos id is taken by its magnitude
setcs devices = ( M_P xpass.xm_p pfet_01v8 M_B3 xloop.xm_b3 nfet_01v8 )
setcs devices = ( $devices M_EA1 xloop.xm_ea1 pfet_01v8 M_EA2 xloop.xm_ea2 pfet_01v8 )
setcs devices = ( $devices M_EA3 xloop.xm_ea3 pfet_01v8 M_EA4 xloop.xm_ea4 pfet_01v8 )
setcs devices = ( $devices M_EU xloop.xm_eu pfet_01v8 M_FL xloop.xm_fl pfet_01v8 )
setcs devices = ( $devices M_B2 xloop.xm_b2 pfet_01v8 M_CN xloop.xm_cn nfet_01v8 )
setcs devices = ( $devices M_FF xloop.xm_ff nfet_01v8 M_FS xloop.xm_fs nfet_01v8 )
setcs devices = ( $devices M_B1 xloop.xm_b1 nfet_01v8 M_XS xloop.xm_xs nfet_01v8 )
setcs devices = ( $devices M_UB xloop.xm_ub pfet_01v8 M_UM xloop.xm_um pfet_01v8_lvt )
setcs devices = ( $devices M_UO xloop.xm_uo pfet_01v8_lvt M_DP xloop.xm_dp pfet_01v8 )
setcs devices = ( $devices M_VM xloop.xm_vm pfet_01v8_lvt M_VO xloop.xm_vo pfet_01v8_lvt )
setcs devices = ( $devices M_R xshift.xm_r pfet_01v8 )

set num_threads=1
op
let supply_ua = -i(vsupply) * 1e6
let reference_ua = -i(vreference) * 1e6
let iq_ua = supply_ua + reference_ua
echo "iq_ua = $&iq_ua"
echo "supply_ua = $&supply_ua"
echo "reference_ua = $&reference_ua"

let index = 1
while index < $#devices
  set label = $devices[$&index]
  let index = index + 1
  set instance = $devices[$&index]
  let index = index + 1
  set kind = $devices[$&index]
  let index = index + 1
  unlet current
  let current = abs(@m.xdut.xcore.{$instance}.msky130_fd_pr__{$kind}[id]) * 1e6
  echo "branch_{$label}_ua = $&current"
end

* the core's branches from vin, so that the rest of the supply current is the bias block's
let core_ua = abs(@m.xdut.xcore.xpass.xm_p.msky130_fd_pr__pfet_01v8[id])
+ + abs(@m.xdut.xcore.xloop.xm_b2.msky130_fd_pr__pfet_01v8[id])
+ + abs(@m.xdut.xcore.xloop.xm_ub.msky130_fd_pr__pfet_01v8[id])
+ + abs(@m.xdut.xcore.xloop.xm_um.msky130_fd_pr__pfet_01v8_lvt[id])
+ + abs(@m.xdut.xcore.xloop.xm_uo.msky130_fd_pr__pfet_01v8_lvt[id])
+ + abs(@m.xdut.xcore.xloop.xm_dp.msky130_fd_pr__pfet_01v8[id])
+ + abs(@m.xdut.xcore.xloop.xm_vm.msky130_fd_pr__pfet_01v8_lvt[id])
+ + abs(@m.xdut.xcore.xloop.xm_vo.msky130_fd_pr__pfet_01v8_lvt[id])
let bias_ua = supply_ua - core_ua * 1e6
echo "branch_bias_block_ua = $&bias_ua"
.endc

.end
