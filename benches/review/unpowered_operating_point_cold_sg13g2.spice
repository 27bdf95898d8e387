unpowered_op_-40: operating point of the same stand-in with VDD absent, cost of following the gate-hold decay after VDD is lost, SG13G2 mos_tt 27 C, BOOT 6.9 V
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.temp -40

* supplies, vdd falls in 10 ns at 100 ns
vboot boot 0 6.9
vcom com 0 3.3
vout out 0 1.2
vdd vdd 0 0

* pair of the channel that was on, gate hold to sn
xa com gn sn 0 sg13_hv_nmos w=2000u l=0.45u ng=50
xb out gn sn 0 sg13_hv_nmos w=2000u l=0.45u ng=50
rhold gn sn 1meg

* driver stack from boot to gn, level shifter outputs modelled as sources that switch with vdd
xp1 n1 pn boot boot sg13_hv_pmos w=40u l=0.5u ng=4
xp2 n2 pc2 n1 boot sg13_hv_pmos w=40u l=0.5u ng=4
xp3 gn pc3 n2 boot sg13_hv_pmos w=40u l=0.5u ng=4
r1 boot pn 150k
xen pn vdd 0 0 sg13_hv_nmos w=1u l=0.45u
bpc2 pc2 0 v = v(vdd) > 1.65 ? 3.6 : 6.9
bpc3 pc3 0 v = v(vdd) > 1.65 ? 3.6 : 2.3

* pull-down stack from gn to vss
xn3 gn pg3 m2 0 sg13_hv_nmos w=20u l=0.45u ng=2
xn2 m2 pg2 m1 0 sg13_hv_nmos w=20u l=0.45u ng=2
xn1 m1 pd 0 0 sg13_hv_nmos w=20u l=0.45u ng=2
vpg2 pg2 0 2.3
vpg3 pg3 0 4.6
vpd pd 0 0

.control
op
print v(gn) v(n1) v(n2) v(sn)
.endc
.end
