limiter_slew_5f: rail step with a slew-limited gate limiter on a 5 fF gate node, SKY130 tt 27 C, VC 5.5 V
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vc=5.5 ilim=3u ctg=5f

* rails and common node
vout1 out1 0 1.8
ccom com 0 1u ic=4.5

* incoming pair, gate hold and pull-down
xa com g1 s1 0 sky130_fd_pr__nfet_g5v0d10v5 w=2000 l=0.5 nf=100
xb out1 g1 s1 0 sky130_fd_pr__nfet_g5v0d10v5 w=2000 l=0.5 nf=100
rhold g1 s1 1meg
xpd g1 pd 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=2
vpd pd 0 pwl(0 3.3 20n 3.3 20.2n 0)

* driver with headroom diode
ebs bsupply 0 com 0 1
vvcs bsupply2 bsupply {vc}
vmeas bsupply2 boot2 0
xhd boot2 boot2 ps ps sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 nf=10
xdrv g1 pn ps boot2 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=1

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

* turn-off device and its gate node
xoff pn tg boot2 boot2 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
ctg tg boot2 {ctg}
* level shifter: holds tg low while off, releases it hard for 3 ns, then holds it weakly at boot
blsoff tg 0 i = (time < 20n) ? 1m*tanh((v(tg)-(v(boot2)-5))/0.1) : 0
blsrel tg 0 i = (time >= 20n && time < 23n) ? -1m*tanh((v(boot2)-v(tg))/0.1) : 0
rweak tg boot2 10meg
* limiter: sinks up to ilim from tg while gn exceeds the lower terminal by more than 5.0 V
blim tg 0 i = {ilim}*0.5*(1+tanh((v(g1)-min(v(com),v(out1))-5.0)/0.02))*0.5*(1+tanh((5-v(boot2,tg))/0.05))

.ic v(com)=4.5
.control
set filetype=ascii
foreach il 3u 30u
  alterparam ilim=$il
  reset
  tran 0.05n 300n
  let stress = v(g1) - v(out1)
  meas tran peak max stress from=20n to=300n
  meas tran tpeak when stress=vecmax(stress)
  meas tran at300 find stress at=300n
  meas tran gpeak max v(g1)
  meas tran t_lim_cross when stress=5.0 rise=1
  meas tran ipair_pk max i(vout1)
  meas tran g_at40 find stress at=40n
  meas tran pn_at30 find v(boot2,pn) at=30n
  meas tran t90 when v(g1)=6.2 rise=1
  echo "ilim $il peak $&peak at300 $&at300"
end
.endc
.end
