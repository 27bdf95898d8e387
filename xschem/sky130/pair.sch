v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {back-to-back switch pair, sources joined at S} -160 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -40 0 0 {name=M1
L="tcleval([bss_size l_switch_um])"
W="tcleval([bss_size w_switch_um])"
nf="tcleval([bss_size fingers_switch])"
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 120 0 0 {name=M2
L="tcleval([bss_size l_switch_um])"
W="tcleval([bss_size w_switch_um])"
nf="tcleval([bss_size fingers_switch])"
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 20 -70 0 1 {name=l1 sig_type=std_logic lab=COM}
C {lab_pin.sym} -20 -40 0 0 {name=l2 sig_type=std_logic lab=G}
C {lab_pin.sym} 20 -10 0 1 {name=l3 sig_type=std_logic lab=S}
C {lab_pin.sym} 20 -40 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 90 0 1 {name=l5 sig_type=std_logic lab=OUT}
C {lab_pin.sym} -20 120 0 0 {name=l6 sig_type=std_logic lab=G}
C {lab_pin.sym} 20 150 0 1 {name=l7 sig_type=std_logic lab=S}
C {lab_pin.sym} 20 120 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {iopin.sym} -200 -60 0 0 {name=p1 lab=COM}
C {iopin.sym} -200 -30 0 0 {name=p2 lab=OUT}
C {iopin.sym} -200 0 0 0 {name=p3 lab=S}
C {ipin.sym} -200 30 0 0 {name=p4 lab=G}
C {iopin.sym} -200 60 0 0 {name=p5 lab=VSS}
