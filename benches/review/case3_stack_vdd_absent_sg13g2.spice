case 3 stand-in, sg13g2 mos_tt 27 C, off pfet stack from BOOT to Gn with VDD absent, cascode gates swept
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.temp 27
.param vboot=6.9 wstack=40u

* bootstrap rail and the off switch's shared source
vboot boot 0 {vboot}
vsn sn 0 1.2

* cascode gate bias as a level shifter referred to BOOT would leave it
* the bottom gate sits vsplit below the middle gate
vmiddle middlegate 0 4.6
vsplit middlegate bottomgate 0

* driver off: with VDD absent the enable path is off, so R1 holds Pn at BOOT
* all three devices share one n-well tied to BOOT
xdriver n1 boot boot boot sg13_hv_pmos w={wstack} l=0.5u ng=2
xmiddle n2 middlegate n1 boot sg13_hv_pmos w={wstack} l=0.5u ng=2
xbottom gn bottomgate n2 boot sg13_hv_pmos w={wstack} l=0.5u ng=2

* gate hold, the only path from Gn while the pull-down has no VDD
rhold gn sn 1meg

.control
foreach sn 1.2 3.3
  alter vsn dc = $sn
  echo "case sn = $sn"

  * both cascode gates together, 0 V to 4.6 V in 0.1 V steps
  alter vsplit dc = 0
  dc vmiddle 0 4.6 0.1
  let vds_driver = v(boot) - v(n1)
  let vds_bottom = v(n2) - v(gn)
  let vgd_bottom = v(gn) - v(middlegate)
  echo "cascode gates at 0 V, 3.0 V and 3.6 V"
  print vds_driver[0] vds_driver[30] vds_driver[36]
  print vds_bottom[0] vds_bottom[30] vds_bottom[36]
  print v(n1)[0] v(n2)[0] v(gn)[0] v(n1)[30] v(n2)[30] v(n1)[36] v(n2)[36]
  meas dc vbias_driver_at_limit when vds_driver=3.3 fall=1
  destroy all

  * off-state bias, middle gate 4.6 V and bottom gate 2.3 V
  alter vsplit dc = 2.3
  op
  let vds_driver = v(boot) - v(n1)
  let vds_middle = v(n1) - v(n2)
  let vds_bottom = v(n2) - v(gn)
  let vgd_middle = 4.6 - v(n2)
  let vgd_bottom = 2.3 - v(gn)
  echo "off-state bias"
  print v(n1) v(n2) v(gn) vds_driver vds_middle vds_bottom vgd_middle vgd_bottom
  destroy all
end
.endc
.end
