v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {select decoding and break-before-make on VDD: a channel's enable rises only
once the other channel's gate reads discharged, and each gate's charged state,
which times the kick of that channel's turn-off device} -40 -220 0 0 0.3 0.3 {}
T {SEL inverter} -20 280 0 0 0.2 0.2 {}
T {gate 0 sense and detector} 180 280 0 0 0.2 0.2 {}
T {gate 1 sense and detector} 580 280 0 0 0.2 0.2 {}
T {channel 0 enable: EN, not SEL, gate 1 discharged} 980 280 0 0 0.2 0.2 {}
T {channel 1 enable: EN, SEL, gate 0 discharged} 1780 280 0 0 0.2 0.2 {}
T {The sense device passes a gate of up to 10 V to its detector as at most VDD less a
threshold. Its gate sits at VDD, so its gate-to-drain voltage stays inside the 11 V range.} -40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MPI
L="tcleval([bss_size l_logic_um])"
W="tcleval([bss_size w_logic_p_um])"
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l1s lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l1g lab=SEL}
C {lab_pin.sym} 20 30 0 1 {name=l1d lab=SELB}
C {lab_pin.sym} 20 0 0 1 {name=l1b lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 200 0 0 {name=MNI
L="tcleval([bss_size l_logic_um])"
W="tcleval([bss_size w_logic_n_um])"
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 20 170 0 1 {name=l2d lab=SELB}
C {lab_pin.sym} -20 200 0 0 {name=l2g lab=SEL}
C {lab_pin.sym} 20 230 0 1 {name=l2s lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l2b lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 200 0 0 {name=MS0
L="tcleval([bss_size l_logic_um])"
W="tcleval([bss_size w_sense_um])"
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 220 170 0 1 {name=l3d lab=G0}
C {lab_pin.sym} 180 200 0 0 {name=l3g lab=VDD}
C {lab_pin.sym} 220 230 0 1 {name=l3s lab=X0}
C {lab_pin.sym} 220 200 0 1 {name=l3b lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 0 0 0 {name=MPD0
L="tcleval([bss_size l_logic_um])"
W="tcleval([bss_size w_detector_p_um])"
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 1 {name=l4s lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l4g lab=X0}
C {lab_pin.sym} 420 30 0 1 {name=l4d lab=D0}
C {lab_pin.sym} 420 0 0 1 {name=l4b lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 200 0 0 {name=MND0
L="tcleval([bss_size l_logic_um])"
W="tcleval([bss_size w_detector_n_um])"
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 420 170 0 1 {name=l5d lab=D0}
C {lab_pin.sym} 380 200 0 0 {name=l5g lab=X0}
C {lab_pin.sym} 420 230 0 1 {name=l5s lab=VSS}
C {lab_pin.sym} 420 200 0 1 {name=l5b lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 200 0 0 {name=MS1
L="tcleval([bss_size l_logic_um])"
W="tcleval([bss_size w_sense_um])"
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 620 170 0 1 {name=l6d lab=G1}
C {lab_pin.sym} 580 200 0 0 {name=l6g lab=VDD}
C {lab_pin.sym} 620 230 0 1 {name=l6s lab=X1}
C {lab_pin.sym} 620 200 0 1 {name=l6b lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 0 0 0 {name=MPD1
L="tcleval([bss_size l_logic_um])"
W="tcleval([bss_size w_detector_p_um])"
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 820 -30 0 1 {name=l7s lab=VDD}
C {lab_pin.sym} 780 0 0 0 {name=l7g lab=X1}
C {lab_pin.sym} 820 30 0 1 {name=l7d lab=D1}
C {lab_pin.sym} 820 0 0 1 {name=l7b lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 200 0 0 {name=MND1
L="tcleval([bss_size l_logic_um])"
W="tcleval([bss_size w_detector_n_um])"
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 820 170 0 1 {name=l8d lab=D1}
C {lab_pin.sym} 780 200 0 0 {name=l8g lab=X1}
C {lab_pin.sym} 820 230 0 1 {name=l8s lab=VSS}
C {lab_pin.sym} 820 200 0 1 {name=l8b lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 0 0 0 {name=MPA0
L="tcleval([bss_size l_logic_um])"
W="tcleval([bss_size w_logic_p_um])"
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1020 -30 0 1 {name=l9s lab=VDD}
C {lab_pin.sym} 980 0 0 0 {name=l9g lab=EN}
C {lab_pin.sym} 1020 30 0 1 {name=l9d lab=ENB0}
C {lab_pin.sym} 1020 0 0 1 {name=l9b lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 0 0 0 {name=MPB0
L="tcleval([bss_size l_logic_um])"
W="tcleval([bss_size w_logic_p_um])"
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1220 -30 0 1 {name=l10s lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l10g lab=SELB}
C {lab_pin.sym} 1220 30 0 1 {name=l10d lab=ENB0}
C {lab_pin.sym} 1220 0 0 1 {name=l10b lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 0 0 0 {name=MPC0
L="tcleval([bss_size l_logic_um])"
W="tcleval([bss_size w_logic_p_um])"
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1420 -30 0 1 {name=l11s lab=VDD}
C {lab_pin.sym} 1380 0 0 0 {name=l11g lab=D1}
C {lab_pin.sym} 1420 30 0 1 {name=l11d lab=ENB0}
C {lab_pin.sym} 1420 0 0 1 {name=l11b lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 200 0 0 {name=MNA0
L="tcleval([bss_size l_logic_um])"
W="tcleval([bss_size w_logic_n_um])"
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1020 170 0 1 {name=l12d lab=ENB0}
C {lab_pin.sym} 980 200 0 0 {name=l12g lab=EN}
C {lab_pin.sym} 1020 230 0 1 {name=l12s lab=NA0}
C {lab_pin.sym} 1020 200 0 1 {name=l12b lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 200 0 0 {name=MNB0
L="tcleval([bss_size l_logic_um])"
W="tcleval([bss_size w_logic_n_um])"
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1220 170 0 1 {name=l13d lab=NA0}
C {lab_pin.sym} 1180 200 0 0 {name=l13g lab=SELB}
C {lab_pin.sym} 1220 230 0 1 {name=l13s lab=NB0}
C {lab_pin.sym} 1220 200 0 1 {name=l13b lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 200 0 0 {name=MNC0
L="tcleval([bss_size l_logic_um])"
W="tcleval([bss_size w_logic_n_um])"
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1420 170 0 1 {name=l14d lab=NB0}
C {lab_pin.sym} 1380 200 0 0 {name=l14g lab=D1}
C {lab_pin.sym} 1420 230 0 1 {name=l14s lab=VSS}
C {lab_pin.sym} 1420 200 0 1 {name=l14b lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 0 0 0 {name=MPO0
L="tcleval([bss_size l_logic_um])"
W="tcleval([bss_size w_logic_p_um])"
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1620 -30 0 1 {name=l15s lab=VDD}
C {lab_pin.sym} 1580 0 0 0 {name=l15g lab=ENB0}
C {lab_pin.sym} 1620 30 0 1 {name=l15d lab=EN0}
C {lab_pin.sym} 1620 0 0 1 {name=l15b lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 200 0 0 {name=MNO0
L="tcleval([bss_size l_logic_um])"
W="tcleval([bss_size w_logic_n_um])"
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1620 170 0 1 {name=l16d lab=EN0}
C {lab_pin.sym} 1580 200 0 0 {name=l16g lab=ENB0}
C {lab_pin.sym} 1620 230 0 1 {name=l16s lab=VSS}
C {lab_pin.sym} 1620 200 0 1 {name=l16b lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 0 0 0 {name=MPA1
L="tcleval([bss_size l_logic_um])"
W="tcleval([bss_size w_logic_p_um])"
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1820 -30 0 1 {name=l17s lab=VDD}
C {lab_pin.sym} 1780 0 0 0 {name=l17g lab=EN}
C {lab_pin.sym} 1820 30 0 1 {name=l17d lab=ENB1}
C {lab_pin.sym} 1820 0 0 1 {name=l17b lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 0 0 0 {name=MPB1
L="tcleval([bss_size l_logic_um])"
W="tcleval([bss_size w_logic_p_um])"
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2020 -30 0 1 {name=l18s lab=VDD}
C {lab_pin.sym} 1980 0 0 0 {name=l18g lab=SEL}
C {lab_pin.sym} 2020 30 0 1 {name=l18d lab=ENB1}
C {lab_pin.sym} 2020 0 0 1 {name=l18b lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 0 0 0 {name=MPC1
L="tcleval([bss_size l_logic_um])"
W="tcleval([bss_size w_logic_p_um])"
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2220 -30 0 1 {name=l19s lab=VDD}
C {lab_pin.sym} 2180 0 0 0 {name=l19g lab=D0}
C {lab_pin.sym} 2220 30 0 1 {name=l19d lab=ENB1}
C {lab_pin.sym} 2220 0 0 1 {name=l19b lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 200 0 0 {name=MNA1
L="tcleval([bss_size l_logic_um])"
W="tcleval([bss_size w_logic_n_um])"
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1820 170 0 1 {name=l20d lab=ENB1}
C {lab_pin.sym} 1780 200 0 0 {name=l20g lab=EN}
C {lab_pin.sym} 1820 230 0 1 {name=l20s lab=NA1}
C {lab_pin.sym} 1820 200 0 1 {name=l20b lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 200 0 0 {name=MNB1
L="tcleval([bss_size l_logic_um])"
W="tcleval([bss_size w_logic_n_um])"
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2020 170 0 1 {name=l21d lab=NA1}
C {lab_pin.sym} 1980 200 0 0 {name=l21g lab=SEL}
C {lab_pin.sym} 2020 230 0 1 {name=l21s lab=NB1}
C {lab_pin.sym} 2020 200 0 1 {name=l21b lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 200 0 0 {name=MNC1
L="tcleval([bss_size l_logic_um])"
W="tcleval([bss_size w_logic_n_um])"
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2220 170 0 1 {name=l22d lab=NB1}
C {lab_pin.sym} 2180 200 0 0 {name=l22g lab=D0}
C {lab_pin.sym} 2220 230 0 1 {name=l22s lab=VSS}
C {lab_pin.sym} 2220 200 0 1 {name=l22b lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 0 0 0 {name=MPO1
L="tcleval([bss_size l_logic_um])"
W="tcleval([bss_size w_logic_p_um])"
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2420 -30 0 1 {name=l23s lab=VDD}
C {lab_pin.sym} 2380 0 0 0 {name=l23g lab=ENB1}
C {lab_pin.sym} 2420 30 0 1 {name=l23d lab=EN1}
C {lab_pin.sym} 2420 0 0 1 {name=l23b lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 200 0 0 {name=MNO1
L="tcleval([bss_size l_logic_um])"
W="tcleval([bss_size w_logic_n_um])"
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2420 170 0 1 {name=l24d lab=EN1}
C {lab_pin.sym} 2380 200 0 0 {name=l24g lab=ENB1}
C {lab_pin.sym} 2420 230 0 1 {name=l24s lab=VSS}
C {lab_pin.sym} 2420 200 0 1 {name=l24b lab=VSS}
T {gate 0 charged} 2570 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2600 0 0 0 {name=MPK0
L="tcleval([bss_size l_logic_um])"
W="tcleval([bss_size w_logic_p_um])"
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2620 -30 0 1 {name=l1001 lab=VDD}
C {lab_pin.sym} 2580 0 0 0 {name=l1002 lab=D0}
C {lab_pin.sym} 2620 30 0 1 {name=l1003 lab=CHARGED0}
C {lab_pin.sym} 2620 0 0 1 {name=l1004 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 0 0 0 {name=MNK0
L="tcleval([bss_size l_logic_um])"
W="tcleval([bss_size w_logic_n_um])"
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2820 -30 0 1 {name=l1005 lab=CHARGED0}
C {lab_pin.sym} 2780 0 0 0 {name=l1006 lab=D0}
C {lab_pin.sym} 2820 30 0 1 {name=l1007 lab=VSS}
C {lab_pin.sym} 2820 0 0 1 {name=l1008 lab=VSS}
T {gate 1 charged} 2970 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3000 0 0 0 {name=MPK1
L="tcleval([bss_size l_logic_um])"
W="tcleval([bss_size w_logic_p_um])"
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 3020 -30 0 1 {name=l1009 lab=VDD}
C {lab_pin.sym} 2980 0 0 0 {name=l1010 lab=D1}
C {lab_pin.sym} 3020 30 0 1 {name=l1011 lab=CHARGED1}
C {lab_pin.sym} 3020 0 0 1 {name=l1012 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3200 0 0 0 {name=MNK1
L="tcleval([bss_size l_logic_um])"
W="tcleval([bss_size w_logic_n_um])"
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 3220 -30 0 1 {name=l1013 lab=CHARGED1}
C {lab_pin.sym} 3180 0 0 0 {name=l1014 lab=D1}
C {lab_pin.sym} 3220 30 0 1 {name=l1015 lab=VSS}
C {lab_pin.sym} 3220 0 0 1 {name=l1016 lab=VSS}
C {opin.sym} -200 160 0 0 {name=p11 lab=CHARGED0}
C {opin.sym} -200 190 0 0 {name=p12 lab=CHARGED1}
C {ipin.sym} -200 -140 0 0 {name=p1 lab=EN}
C {ipin.sym} -200 -110 0 0 {name=p2 lab=SEL}
C {ipin.sym} -200 -80 0 0 {name=p3 lab=G0}
C {ipin.sym} -200 -50 0 0 {name=p4 lab=G1}
C {opin.sym} -200 -20 0 0 {name=p5 lab=EN0}
C {opin.sym} -200 10 0 0 {name=p6 lab=ENB0}
C {opin.sym} -200 40 0 0 {name=p7 lab=EN1}
C {opin.sym} -200 70 0 0 {name=p8 lab=ENB1}
C {iopin.sym} -200 100 0 0 {name=p9 lab=VDD}
C {iopin.sym} -200 130 0 0 {name=p10 lab=VSS}
