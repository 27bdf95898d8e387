pair on-resistance at 50 mA, gate held at COM + VC

* an ideal gate source stands in for the driver, which is not built yet
xdut com out s g vss pair
vvss vss 0 0
vout out 0 {vrail}
vgate g com {vc}
iforce 0 com 0.05

.control
op
let forward = (v(com) - v(out)) / 0.05
echo "case: pair, 50 mA from COM to OUT"
echo "ron_ohm = $&forward"
alter iforce dc = -0.05
op
let reverse = (v(out) - v(com)) / 0.05
echo "case: pair, 50 mA from OUT to COM"
echo "ron_ohm = $&reverse"
.endc
.end
