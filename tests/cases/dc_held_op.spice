* held state of mux2 with VDD absent, settled by an operating point
xheld com out0 out1 boot 0 0 0 0 mux2
vcom com 0 {held_com}
vboot boot com {vc}
vout0 out0 0 {held_out}
vout1 out1 0 {held_out}

.control
op
let into_out0 = abs(i(vout0)) * 1e6
let into_out1 = abs(i(vout1)) * 1e6
let into_com = abs(i(vboot) - i(vcom)) * 0.5e6
echo "out0 $&into_out0"
echo "out1 $&into_out1"
echo "com $&into_com"
.endc
.end
