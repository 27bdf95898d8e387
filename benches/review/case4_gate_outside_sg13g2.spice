case 4 stand-in, sg13g2 mos_tt 27 C, settled off pfet stack whose middle gate is at BOOT, bottom gate at 2.3 V and at 1.2 V
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.temp 27
.param vboot=6.9 vbottomgate=2.3 wstack=40u

* pfet stack from BOOT to Gn at 0 V
* top and middle gates at BOOT, bottom gate at a fixed bias
vboot boot 0 {vboot}
vbottom bottomgate 0 {vbottomgate}
xtop p1 boot boot boot sg13_hv_pmos w={wstack} l=0.5u ng=2
xmiddle p2 boot p1 boot sg13_hv_pmos w={wstack} l=0.5u ng=2
xbottom 0 bottomgate p2 boot sg13_hv_pmos w={wstack} l=0.5u ng=2

.control
foreach bottomgate 2.3 1.2
  alter vbottom dc = $bottomgate
  echo "case bottom gate = $bottomgate"
  op

  * plan rule: a pfet's source is its higher channel terminal
  let top_vds = 6.9 - v(p1)
  let middle_vgs = 6.9 - v(p1)
  let middle_vds = v(p1) - v(p2)
  let middle_vgd = 6.9 - v(p2)
  let bottom_vgs = v(p2) - v(bottomgate)
  let bottom_vds = v(p2)
  let bottom_vgd = v(bottomgate)
  let plan_margin = 3.3 - max(max(max(top_vds, middle_vgs), max(middle_vds, abs(bottom_vgs))), bottom_vds)
  let gate_drain_margin = min(plan_margin, 3.3 - max(middle_vgd, bottom_vgd))
  print v(p1) v(p2)
  print top_vds middle_vgs middle_vds middle_vgd bottom_vgs bottom_vds bottom_vgd
  print plan_margin gate_drain_margin
  destroy all
end
.endc
.end
