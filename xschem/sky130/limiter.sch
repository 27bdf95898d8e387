v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gate limiter, a diode stack from G to OUT through a shunt and a blocking device,
the shunt referred to COM by a reference diode with its bias, keeper and lift capacitor} -40 -220 0 0 0.3 0.3 {}
T {reference} -30 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MR
L="tcleval([bss_size l_limiter_reference_um])"
W="tcleval([bss_size w_limiter_reference_um])"
nf="tcleval([bss_size fingers_limiter_reference])"
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=REF}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=REF}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=COM}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {keeper} 170 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 0 0 0 {name=MK
L="tcleval([bss_size l_limiter_keeper_um])"
W="tcleval([bss_size w_limiter_keeper_um])"
nf="tcleval([bss_size fingers_limiter_keeper])"
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=COM}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=COM}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=REF}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=VSS}
T {bias, the pfet in its own n-well on BS, which CB holds to BOOT at a fast edge} 370 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 400 0 0 0 {name=RB
W="tcleval([bss_size w_resistor_um])"
L="tcleval([bss_size l_limiter_bias_resistor_um])"
model=res_xhigh_po
spiceprefix=X
mult=1
}
C {lab_pin.sym} 400 -30 0 1 {name=l9 lab=BS}
C {lab_pin.sym} 400 30 0 1 {name=l10 lab=BOOT}
C {lab_pin.sym} 380 0 0 0 {name=l11 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 0 0 0 {name=MI
L="tcleval([bss_size l_limiter_bias_um])"
W="tcleval([bss_size w_limiter_bias_um])"
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 620 -30 0 1 {name=l12 lab=BS}
C {lab_pin.sym} 580 0 0 0 {name=l13 lab=PN}
C {lab_pin.sym} 620 30 0 1 {name=l14 lab=REF}
C {lab_pin.sym} 620 0 0 1 {name=l15 lab=BS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 0 0 0 {name=CB
model=cap_mim_m3_1
W="tcleval([bss_size w_limiter_bias_cap_um])"
L="tcleval([bss_size l_limiter_bias_cap_um])"
MF=1
spiceprefix=X
}
C {lab_pin.sym} 500 -30 0 1 {name=l38 lab=BOOT}
C {lab_pin.sym} 500 30 0 1 {name=l39 lab=BS}
T {lift} 770 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=CL
model=cap_mim_m3_1
W="tcleval([bss_size w_limiter_lift_um])"
L="tcleval([bss_size l_limiter_lift_um])"
MF=1
spiceprefix=X
}
C {lab_pin.sym} 800 -30 0 1 {name=l16 lab=G}
C {lab_pin.sym} 800 30 0 1 {name=l17 lab=REF}
T {stack, each body on its own source} 970 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 0 0 0 {name=MD1
L="tcleval([bss_size l_limiter_stack_um])"
W="tcleval([bss_size w_limiter_stack_um])"
nf="tcleval([bss_size fingers_limiter_stack])"
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1020 -30 0 1 {name=l18 lab=G}
C {lab_pin.sym} 980 0 0 0 {name=l19 lab=G}
C {lab_pin.sym} 1020 30 0 1 {name=l20 lab=K1}
C {lab_pin.sym} 1020 0 0 1 {name=l21 lab=K1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 0 0 0 {name=MD2
L="tcleval([bss_size l_limiter_stack_um])"
W="tcleval([bss_size w_limiter_stack_um])"
nf="tcleval([bss_size fingers_limiter_stack])"
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1220 -30 0 1 {name=l22 lab=K1}
C {lab_pin.sym} 1180 0 0 0 {name=l23 lab=K1}
C {lab_pin.sym} 1220 30 0 1 {name=l24 lab=K2}
C {lab_pin.sym} 1220 0 0 1 {name=l25 lab=K2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 0 0 0 {name=MD3
L="tcleval([bss_size l_limiter_stack_um])"
W="tcleval([bss_size w_limiter_stack_um])"
nf="tcleval([bss_size fingers_limiter_stack])"
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1420 -30 0 1 {name=l26 lab=K2}
C {lab_pin.sym} 1380 0 0 0 {name=l27 lab=K2}
C {lab_pin.sym} 1420 30 0 1 {name=l28 lab=K3}
C {lab_pin.sym} 1420 0 0 1 {name=l29 lab=K3}
T {shunt} 1570 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 0 0 0 {name=MS
L="tcleval([bss_size l_limiter_shunt_um])"
W="tcleval([bss_size w_limiter_shunt_um])"
nf="tcleval([bss_size fingers_limiter_shunt])"
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1620 -30 0 1 {name=l30 lab=K3}
C {lab_pin.sym} 1580 0 0 0 {name=l31 lab=REF}
C {lab_pin.sym} 1620 30 0 1 {name=l32 lab=KB}
C {lab_pin.sym} 1620 0 0 1 {name=l33 lab=VSS}
T {blocking} 1770 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 0 0 0 {name=MB
L="tcleval([bss_size l_limiter_block_um])"
W="tcleval([bss_size w_limiter_block_um])"
nf="tcleval([bss_size fingers_limiter_block])"
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1820 -30 0 1 {name=l34 lab=KB}
C {lab_pin.sym} 1780 0 0 0 {name=l35 lab=G}
C {lab_pin.sym} 1820 30 0 1 {name=l36 lab=OUT}
C {lab_pin.sym} 1820 0 0 1 {name=l37 lab=VSS}
C {iopin.sym} -300 -140 0 0 {name=p1 lab=BOOT}
C {iopin.sym} -300 -110 0 0 {name=p2 lab=G}
C {iopin.sym} -300 -80 0 0 {name=p3 lab=COM}
C {iopin.sym} -300 -50 0 0 {name=p4 lab=OUT}
C {ipin.sym} -300 -20 0 0 {name=p5 lab=PN}
C {iopin.sym} -300 10 0 0 {name=p6 lab=VSS}
