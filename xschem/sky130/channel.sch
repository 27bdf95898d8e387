v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {one channel, a switch pair and its driver} -40 -220 0 0 0.3 0.3 {}
C {pair.sym} 0 0 0 0 {name=xpair}
C {lab_pin.sym} -80 -20 0 0 {name=l1 lab=COM}
C {lab_pin.sym} 80 -20 0 1 {name=l2 lab=OUT}
C {lab_pin.sym} 0 -60 0 1 {name=l3 lab=S}
C {lab_pin.sym} -80 20 0 0 {name=l4 lab=G}
C {lab_pin.sym} 0 60 0 1 {name=l5 lab=VSS}
C {driver.sym} 400 0 0 0 {name=xdriver}
C {lab_pin.sym} 400 -80 0 1 {name=l6 lab=BOOT}
C {lab_pin.sym} 500 -40 0 1 {name=l7 lab=G}
C {lab_pin.sym} 500 -20 0 1 {name=l8 lab=S}
C {lab_pin.sym} 300 -20 0 0 {name=l9 lab=EN}
C {lab_pin.sym} 300 0 0 0 {name=l10 lab=ENB}
C {lab_pin.sym} 300 20 0 0 {name=l11 lab=CHARGED}
C {lab_pin.sym} 400 80 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} 300 -40 0 0 {name=l13 lab=COM}
C {lab_pin.sym} 500 0 0 1 {name=l14 lab=OUT}
C {iopin.sym} -300 -140 0 0 {name=p1 lab=COM}
C {iopin.sym} -300 -110 0 0 {name=p2 lab=OUT}
C {iopin.sym} -300 -80 0 0 {name=p3 lab=BOOT}
C {ipin.sym} -300 -50 0 0 {name=p4 lab=EN}
C {ipin.sym} -300 -20 0 0 {name=p5 lab=ENB}
C {ipin.sym} -300 10 0 0 {name=p6 lab=CHARGED}
C {opin.sym} -300 40 0 0 {name=p7 lab=G}
C {iopin.sym} -300 70 0 0 {name=p8 lab=VSS}
