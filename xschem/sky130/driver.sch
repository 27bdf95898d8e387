v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {headroom device, high-side pfet, divider R1 and R2 with bridging capacitors,
clamp reference and follower in deep n-well, stacked enable path, gate pull-down, gate hold,
the turn-off pfet with its clamp, release resistor, bypass capacitor and kick device,
and the gate limiter} -40 -220 0 0 0.3 0.3 {}
T {headroom} -30 80 0 0 0.2 0.2 {}
T {driver pfet} 170 80 0 0 0.2 0.2 {}
T {R1} 430 80 0 0 0.2 0.2 {}
T {clamp reference and follower, each body on its own source} 600 80 0 0 0.2 0.2 {}
T {R2 and its bridges} 1400 80 0 0 0.2 0.2 {}
T {enable} 1880 80 0 0 0.2 0.2 {}
T {pull-down} 2080 80 0 0 0.2 0.2 {}
T {gate hold} 2300 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MH
L="tcleval([bss_size l_headroom_um])"
W="tcleval([bss_size w_headroom_um])"
nf="tcleval([bss_size fingers_headroom])"
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=BOOT}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=BOOT}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=H}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=H}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 0 0 0 {name=MP
L="tcleval([bss_size l_driver_um])"
W="tcleval([bss_size w_driver_um])"
nf="tcleval([bss_size fingers_driver])"
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=H}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=P}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=G}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=BOOT}
C {sky130_fd_pr/res_xhigh_po.sym} 400 0 0 0 {name=R1A
W="tcleval([bss_size w_resistor_um])"
L="tcleval([bss_size l_r1_segment_um])"
model=res_xhigh_po
spiceprefix=X
mult=1
}
C {lab_pin.sym} 400 -30 0 1 {name=l9 lab=BOOT}
C {lab_pin.sym} 400 30 0 1 {name=l10 lab=R1M}
C {lab_pin.sym} 380 0 0 0 {name=l11 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 500 0 0 0 {name=R1B
W="tcleval([bss_size w_resistor_um])"
L="tcleval([bss_size l_r1_segment_um])"
model=res_xhigh_po
spiceprefix=X
mult=1
}
C {lab_pin.sym} 500 -30 0 1 {name=l12 lab=R1M}
C {lab_pin.sym} 500 30 0 1 {name=l13 lab=P}
C {lab_pin.sym} 480 0 0 0 {name=l14 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 0 0 0 {name=MC1
L="tcleval([bss_size l_clamp_um])"
W="tcleval([bss_size w_clamp_um])"
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 620 -30 0 1 {name=l15 lab=BOOT}
C {lab_pin.sym} 580 0 0 0 {name=l16 lab=BOOT}
C {lab_pin.sym} 620 30 0 1 {name=l17 lab=K1}
C {lab_pin.sym} 620 0 0 1 {name=l18 lab=K1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 0 0 0 {name=MC2
L="tcleval([bss_size l_clamp_um])"
W="tcleval([bss_size w_clamp_um])"
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 820 -30 0 1 {name=l19 lab=K1}
C {lab_pin.sym} 780 0 0 0 {name=l20 lab=K1}
C {lab_pin.sym} 820 30 0 1 {name=l21 lab=K2}
C {lab_pin.sym} 820 0 0 1 {name=l22 lab=K2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 0 0 0 {name=MC3
L="tcleval([bss_size l_clamp_um])"
W="tcleval([bss_size w_clamp_um])"
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1020 -30 0 1 {name=l23 lab=K2}
C {lab_pin.sym} 980 0 0 0 {name=l24 lab=K2}
C {lab_pin.sym} 1020 30 0 1 {name=l25 lab=K3}
C {lab_pin.sym} 1020 0 0 1 {name=l26 lab=K3}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 0 0 0 {name=MF
L="tcleval([bss_size l_follower_um])"
W="tcleval([bss_size w_follower_um])"
nf="tcleval([bss_size fingers_follower])"
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1220 -30 0 1 {name=l27 lab=BOOT}
C {lab_pin.sym} 1180 0 0 0 {name=l28 lab=K3}
C {lab_pin.sym} 1220 30 0 1 {name=l29 lab=P}
C {lab_pin.sym} 1220 0 0 1 {name=l30 lab=P}
C {sky130_fd_pr/res_xhigh_po.sym} 1400 0 0 0 {name=R2A
W="tcleval([bss_size w_resistor_um])"
L="tcleval([bss_size l_r2_segment_um])"
model=res_xhigh_po
spiceprefix=X
mult=1
}
C {lab_pin.sym} 1400 -30 0 1 {name=l31 lab=P}
C {lab_pin.sym} 1400 30 0 1 {name=l32 lab=R2M}
C {lab_pin.sym} 1380 0 0 0 {name=l33 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1500 0 0 0 {name=R2B
W="tcleval([bss_size w_resistor_um])"
L="tcleval([bss_size l_r2_segment_um])"
model=res_xhigh_po
spiceprefix=X
mult=1
}
C {lab_pin.sym} 1500 -30 0 1 {name=l34 lab=R2M}
C {lab_pin.sym} 1500 30 0 1 {name=l35 lab=ED}
C {lab_pin.sym} 1480 0 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 0 0 0 {name=C2A
model=cap_mim_m3_1
W="tcleval([bss_size w_bridge_um])"
L="tcleval([bss_size l_bridge_um])"
MF=1
spiceprefix=X
}
C {lab_pin.sym} 1600 -30 0 1 {name=l37 lab=P}
C {lab_pin.sym} 1600 30 0 1 {name=l38 lab=R2M}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 0 0 0 {name=C2B
model=cap_mim_m3_1
W="tcleval([bss_size w_bridge_um])"
L="tcleval([bss_size l_bridge_um])"
MF=1
spiceprefix=X
}
C {lab_pin.sym} 1700 -30 0 1 {name=l39 lab=R2M}
C {lab_pin.sym} 1700 30 0 1 {name=l40 lab=ED}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1900 0 0 0 {name=MEA
L="tcleval([bss_size l_enable_um])"
W="tcleval([bss_size w_enable_um])"
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1920 -30 0 1 {name=l41 lab=ED}
C {lab_pin.sym} 1880 0 0 0 {name=l42 lab=EN}
C {lab_pin.sym} 1920 30 0 1 {name=l43 lab=EM}
C {lab_pin.sym} 1920 0 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1900 200 0 0 {name=MEB
L="tcleval([bss_size l_enable_um])"
W="tcleval([bss_size w_enable_um])"
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1920 170 0 1 {name=l86 lab=EM}
C {lab_pin.sym} 1880 200 0 0 {name=l87 lab=EN}
C {lab_pin.sym} 1920 230 0 1 {name=l88 lab=VSS}
C {lab_pin.sym} 1920 200 0 1 {name=l89 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 0 0 0 {name=MD
L="tcleval([bss_size l_pulldown_um])"
W="tcleval([bss_size w_pulldown_um])"
nf="tcleval([bss_size fingers_pulldown])"
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2120 -30 0 1 {name=l45 lab=G}
C {lab_pin.sym} 2080 0 0 0 {name=l46 lab=ENB}
C {lab_pin.sym} 2120 30 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 2120 0 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 2300 0 0 0 {name=RHA
W="tcleval([bss_size w_resistor_um])"
L="tcleval([bss_size l_hold_segment_um])"
model=res_xhigh_po
spiceprefix=X
mult=1
}
C {lab_pin.sym} 2300 -30 0 1 {name=l49 lab=G}
C {lab_pin.sym} 2300 30 0 1 {name=l50 lab=GM}
C {lab_pin.sym} 2280 0 0 0 {name=l51 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 2400 0 0 0 {name=RHB
W="tcleval([bss_size w_resistor_um])"
L="tcleval([bss_size l_hold_segment_um])"
model=res_xhigh_po
spiceprefix=X
mult=1
}
C {lab_pin.sym} 2400 -30 0 1 {name=l52 lab=GM}
C {lab_pin.sym} 2400 30 0 1 {name=l53 lab=S}
C {lab_pin.sym} 2380 0 0 0 {name=l54 lab=VSS}
T {turn-off pfet} 2570 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2600 0 0 0 {name=MT
L="tcleval([bss_size l_turnoff_um])"
W="tcleval([bss_size w_turnoff_um])"
nf="tcleval([bss_size fingers_turnoff])"
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2620 -30 0 1 {name=l55 lab=BOOT}
C {lab_pin.sym} 2580 0 0 0 {name=l56 lab=Q}
C {lab_pin.sym} 2620 30 0 1 {name=l57 lab=P}
C {lab_pin.sym} 2620 0 0 1 {name=l58 lab=BOOT}
T {turn-off clamp} 2770 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 0 0 0 {name=MQC1
L="tcleval([bss_size l_turnoff_clamp_um])"
W="tcleval([bss_size w_turnoff_clamp_um])"
nf="tcleval([bss_size fingers_turnoff_clamp])"
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2820 -30 0 1 {name=l59 lab=BOOT}
C {lab_pin.sym} 2780 0 0 0 {name=l60 lab=BOOT}
C {lab_pin.sym} 2820 30 0 1 {name=l61 lab=KQ1}
C {lab_pin.sym} 2820 0 0 1 {name=l62 lab=KQ1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3000 0 0 0 {name=MQC2
L="tcleval([bss_size l_turnoff_clamp_um])"
W="tcleval([bss_size w_turnoff_clamp_um])"
nf="tcleval([bss_size fingers_turnoff_clamp])"
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 3020 -30 0 1 {name=l63 lab=KQ1}
C {lab_pin.sym} 2980 0 0 0 {name=l64 lab=KQ1}
C {lab_pin.sym} 3020 30 0 1 {name=l65 lab=KQ2}
C {lab_pin.sym} 3020 0 0 1 {name=l66 lab=KQ2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3200 0 0 0 {name=MQC3
L="tcleval([bss_size l_turnoff_clamp_um])"
W="tcleval([bss_size w_turnoff_clamp_um])"
nf="tcleval([bss_size fingers_turnoff_clamp])"
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 3220 -30 0 1 {name=l67 lab=KQ2}
C {lab_pin.sym} 3180 0 0 0 {name=l68 lab=KQ2}
C {lab_pin.sym} 3220 30 0 1 {name=l69 lab=Q}
C {lab_pin.sym} 3220 0 0 1 {name=l70 lab=Q}
T {release and its bypass} 3370 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 3400 0 0 0 {name=RQU
W="tcleval([bss_size w_resistor_um])"
L="tcleval([bss_size l_release_um])"
model=res_xhigh_po
spiceprefix=X
mult=1
}
C {lab_pin.sym} 3400 -30 0 1 {name=l71 lab=BOOT}
C {lab_pin.sym} 3400 30 0 1 {name=l72 lab=Q}
C {lab_pin.sym} 3380 0 0 0 {name=l73 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 0 0 0 {name=CQ
model=cap_mim_m3_1
W="tcleval([bss_size w_turnoff_cap_um])"
L="tcleval([bss_size l_turnoff_cap_um])"
MF=1
spiceprefix=X
}
C {lab_pin.sym} 3600 -30 0 1 {name=l74 lab=BOOT}
C {lab_pin.sym} 3600 30 0 1 {name=l75 lab=Q}
T {kick} 3770 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3800 0 0 0 {name=MK
L="tcleval([bss_size l_kick_um])"
W="tcleval([bss_size w_kick_um])"
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 3820 -30 0 1 {name=l76 lab=Q}
C {lab_pin.sym} 3780 0 0 0 {name=l77 lab=CHARGED}
C {lab_pin.sym} 3820 30 0 1 {name=l78 lab=EN}
C {lab_pin.sym} 3820 0 0 1 {name=l79 lab=VSS}
T {gate limiter} 3970 80 0 0 0.2 0.2 {}
C {limiter.sym} 4100 0 0 0 {name=xlimiter}
C {lab_pin.sym} 4100 -60 0 1 {name=l80 lab=BOOT}
C {lab_pin.sym} 4200 -20 0 1 {name=l81 lab=G}
C {lab_pin.sym} 4000 -20 0 0 {name=l82 lab=COM}
C {lab_pin.sym} 4200 0 0 1 {name=l83 lab=OUT}
C {lab_pin.sym} 4000 0 0 0 {name=l84 lab=P}
C {lab_pin.sym} 4100 60 0 1 {name=l85 lab=VSS}
T {clamp reference bias and divider} 4370 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 4400 0 0 0 {name=RKA
W="tcleval([bss_size w_resistor_um])"
L="tcleval([bss_size l_reference_segment_um])"
model=res_xhigh_po
spiceprefix=X
mult=1
}
C {lab_pin.sym} 4400 -30 0 1 {name=l90 lab=K3}
C {lab_pin.sym} 4400 30 0 1 {name=l91 lab=KR}
C {lab_pin.sym} 4380 0 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 4500 0 0 0 {name=RKB
W="tcleval([bss_size w_resistor_um])"
L="tcleval([bss_size l_reference_segment_um])"
model=res_xhigh_po
spiceprefix=X
mult=1
}
C {lab_pin.sym} 4500 -30 0 1 {name=l93 lab=KR}
C {lab_pin.sym} 4500 30 0 1 {name=l94 lab=VSS}
C {lab_pin.sym} 4480 0 0 0 {name=l95 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4600 0 0 0 {name=CKB
model=cap_mim_m3_1
W="tcleval([bss_size w_reference_cap_boot_um])"
L="tcleval([bss_size l_reference_cap_boot_um])"
MF=1
spiceprefix=X
}
C {lab_pin.sym} 4600 -30 0 1 {name=l96 lab=BOOT}
C {lab_pin.sym} 4600 30 0 1 {name=l97 lab=K3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4700 0 0 0 {name=CKC
model=cap_mim_m3_1
W="tcleval([bss_size w_reference_cap_com_um])"
L="tcleval([bss_size l_reference_cap_com_um])"
MF=1
spiceprefix=X
}
C {lab_pin.sym} 4700 -30 0 1 {name=l98 lab=K3}
C {lab_pin.sym} 4700 30 0 1 {name=l99 lab=COM}
C {iopin.sym} -200 70 0 0 {name=p8 lab=COM}
C {iopin.sym} -200 100 0 0 {name=p9 lab=OUT}
C {ipin.sym} -200 40 0 0 {name=p7 lab=CHARGED}
C {iopin.sym} -200 -140 0 0 {name=p1 lab=BOOT}
C {iopin.sym} -200 -110 0 0 {name=p2 lab=G}
C {iopin.sym} -200 -80 0 0 {name=p3 lab=S}
C {ipin.sym} -200 -50 0 0 {name=p4 lab=EN}
C {ipin.sym} -200 -20 0 0 {name=p5 lab=ENB}
C {iopin.sym} -200 10 0 0 {name=p6 lab=VSS}
T {reference bridges} 4770 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4800 0 0 0 {name=CRA
model=cap_mim_m3_1
W="tcleval([bss_size w_reference_bridge_um])"
L="tcleval([bss_size l_reference_bridge_um])"
MF=1
spiceprefix=X
}
C {lab_pin.sym} 4800 -30 0 1 {name=l100 lab=K3}
C {lab_pin.sym} 4800 30 0 1 {name=l101 lab=KR}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4900 0 0 0 {name=CRB
model=cap_mim_m3_1
W="tcleval([bss_size w_reference_bridge_um])"
L="tcleval([bss_size l_reference_bridge_um])"
MF=1
spiceprefix=X
}
C {lab_pin.sym} 4900 -30 0 1 {name=l102 lab=KR}
C {lab_pin.sym} 4900 30 0 1 {name=l103 lab=VSS}
