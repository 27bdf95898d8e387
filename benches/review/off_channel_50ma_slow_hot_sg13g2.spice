offgate_50ma_ss: off channel gate-to-terminal voltage at 50 mA, SG13G2 mos_ss 125 C, rail 3.3 V
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ss
.temp 125

* rails and the forced current from COM into OUT0
vout0 out0 0 3.3
vout1 out1 0 3.3
iload 0 com 50m

* on channel, gate held 3.0 V above OUT0 (gate limit 3.3 V less 0.3 V margin)
xa0 com g0 s0 0 sg13_hv_nmos w=1000u l=0.45u ng=50
xb0 out0 g0 s0 0 sg13_hv_nmos w=1000u l=0.45u ng=50
vg0 g0 0 6.3

* off channel, gate on the pull-down at VSS, gate hold to its own Sn
xa1 com g1 s1 0 sg13_hv_nmos w=1000u l=0.45u ng=50
xb1 out1 g1 s1 0 sg13_hv_nmos w=1000u l=0.45u ng=50
vg1 g1 0 0
rhold1 g1 s1 1meg

.control
op
let ron = (v(com)-v(out0))/50m
let gd_com = v(com)-v(g1)
let gd_out = v(out1)-v(g1)
let gs_low = min(v(com),v(s1))-v(g1)
print ron v(com) v(s1) gd_com gd_out
echo "margin_gate_to_drain = $&gd_com limit 3.3"
.endc
.end
