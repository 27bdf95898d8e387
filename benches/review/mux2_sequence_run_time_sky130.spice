mux2_sequence_fixed_boot_gear: schematic-level stand-in of the mux2 tran sequence with BOOT fixed at rail + VC, SKY130 tt 27 C, VC 5.5 V, rail 4.5 V
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.option method=gear
.param vc=5.5 vrail=4.5

.subckt channel com out boot en pd tgctl
xa com g s 0 sky130_fd_pr__nfet_g5v0d10v5 w=2000 l=0.5 nf=100
xb out g s 0 sky130_fd_pr__nfet_g5v0d10v5 w=2000 l=0.5 nf=100
rhold g s 1meg
xpd g pd 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=4
xhd boot boot ps ps sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 nf=10
xdrv g pn ps boot sky130_fd_pr__pfet_g5v0d10v5 w=32 l=0.5 nf=2
r1 boot pn 150k
xc1 boot boot c1 c1 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
xc2 c1 c1 c2 c2 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
xc3 c2 c2 c3 c3 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
xc4 c3 c3 pn pn sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
cpn pn 0 0.3p
r2a pn m 137k
r2b m en_d 138k
cra pn m 1p
crb m en_d 1p
xen en_d en 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
xoff pn tg boot boot sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
btg tgi 0 v = v(boot) - 5*v(tgctl)/3.3
rtg tgi tg 2k
.ends

* supplies, load and forced current
vout0 out0 0 {vrail}
vout1 out1 0 {vrail}
rload com 0 100
vbootfix booty 0 {vrail}
rboot booty boot 1
vbm bootx boot 0
vvc boot2 bootx {vc}
iforce 0 com pwl(0 0 60n 0 61n 95m 110n 95m 111n -5m 160n -5m 161n 0)
scharge com 0 chg 0 swmod
vchg chg 0 pwl(0 0 360n 0 361n 1)
.model swmod sw vt=0.5 ron=1 roff=1g

* select decoding with break-before-make
ven en 0 pwl(0 0 10n 0 11n 3.3 330n 3.3 331n 0)
vsel sel 0 pwl(0 0 180n 0 181n 3.3 280n 3.3 281n 0)
ben0 en0 0 v = 3.3*0.5*(1+tanh((v(en)-1.65)/0.3))*(1-0.5*(1+tanh((v(sel)-1.65)/0.3)))*(1-0.5*(1+tanh((v(sel_d)-1.65)/0.3)))
ben1 en1 0 v = 3.3*0.5*(1+tanh((v(en)-1.65)/0.3))*0.5*(1+tanh((v(sel)-1.65)/0.3))*0.5*(1+tanh((v(sel_d)-1.65)/0.3))
rdel sel sel_d 1k
cdel sel_d 0 5p
bpd0 pd0 0 v = 3.3*(1-0.5*(1+tanh((v(en0_late)-1.65)/0.3)))
bpd1 pd1 0 v = 3.3*(1-0.5*(1+tanh((v(en1_late)-1.65)/0.3)))
rl0 en0 en0_late 1k
cl0 en0_late 0 2p
rl1 en1 en1_late 1k
cl1 en1_late 0 2p
btg0 tgc0 0 v = 3.3*(1-0.5*(1+tanh((v(en0)-1.65)/0.3)))
btg1 tgc1 0 v = 3.3*(1-0.5*(1+tanh((v(en1)-1.65)/0.3)))
x0 com out0 boot2 en0 pd0 tgc0 channel
x1 com out1 boot2 en1 pd1 tgc1 channel

.control
tran 0.05n 400n
let npoints = length(time)
echo "points $&npoints"
meas tran qboot1 integ i(vbm) from=180n to=380n
.endc
.end
