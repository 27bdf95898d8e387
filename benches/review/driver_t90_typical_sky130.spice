t90_budget_tt: incoming gate rise against driver width, SKY130 tt 27 C, VC 5.5 V, rail 4.5 V
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vc=5.5 vrail=4.5 wdrv=8

* rails, boot and pair
vcom com 0 {vrail}
vout out 0 {vrail}
vboot boot 0 {vrail+vc}
xa com g1 s1 0 sky130_fd_pr__nfet_g5v0d10v5 w=2000 l=0.5 nf=100
xb out g1 s1 0 sky130_fd_pr__nfet_g5v0d10v5 w=2000 l=0.5 nf=100
rhold g1 s1 1meg
xpd g1 pd 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=2
vpd pd 0 pwl(0 3.3 20n 3.3 20.2n 0)

* driver with headroom diode
vmeas boot boot2 0
xhd boot2 boot2 ps ps sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 nf=10
xdrv g1 pn ps boot2 sky130_fd_pr__pfet_g5v0d10v5 w={wdrv} l=0.5 nf=1
vidrv ps ps2 0

* divider, clamp and enable path
r1 boot2 pn 150k
xc1 boot2 boot2 c1 c1 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
xc2 c1 c1 c2 c2 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
xc3 c2 c2 c3 c3 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
xc4 c3 c3 pn pn sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
cpn pn 0 0.3p
r2 pn en_d 275k
cr2 pn en_d 0.5p
xen en_d en 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
ven en 0 pwl(0 0 20n 0 20.2n 3.3)

.control
foreach w 8 16 32 64
alterparam wdrv=$w
reset
tran 0.02n 200n
meas tran gfinal find v(g1) at=199n
let g90 = 0.9*gfinal
meas tran t90 trig v(en) val=1.65 rise=1 targ v(g1) val=$&g90 rise=1
meas tran ipk max i(vmeas) from=20n to=100n
meas tran vsg_pk max v(boot2,pn) from=20n to=200n
meas tran qboot integ i(vmeas) from=20n to=200n
echo "wdrv $w gfinal $&gfinal t90 $&t90 ipeak $&ipk qboot $&qboot"
end
.endc
.end
