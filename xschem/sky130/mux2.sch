v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {two channels on one BOOT rail with the non-overlap stage} -40 -220 0 0 0.3 0.3 {}
C {channel.sym} 0 0 0 0 {name=xchannel0}
C {lab_pin.sym} -100 -40 0 0 {name=l1 lab=COM}
C {lab_pin.sym} 100 -40 0 1 {name=l2 lab=OUT0}
C {lab_pin.sym} 0 -80 0 1 {name=l3 lab=BOOT}
C {lab_pin.sym} -100 0 0 0 {name=l4 lab=EN0}
C {lab_pin.sym} -100 20 0 0 {name=l5 lab=ENB0}
C {lab_pin.sym} 100 0 0 1 {name=l6 lab=G0}
C {lab_pin.sym} 0 80 0 1 {name=l7 lab=VSS}
C {channel.sym} 0 300 0 0 {name=xchannel1}
C {lab_pin.sym} -100 260 0 0 {name=l8 lab=COM}
C {lab_pin.sym} 100 260 0 1 {name=l9 lab=OUT1}
C {lab_pin.sym} 0 220 0 1 {name=l10 lab=BOOT}
C {lab_pin.sym} -100 300 0 0 {name=l11 lab=EN1}
C {lab_pin.sym} -100 320 0 0 {name=l12 lab=ENB1}
C {lab_pin.sym} 100 300 0 1 {name=l13 lab=G1}
C {lab_pin.sym} 0 380 0 1 {name=l14 lab=VSS}
C {nonoverlap.sym} -400 150 0 0 {name=xnonoverlap}
C {lab_pin.sym} -500 110 0 0 {name=l15 lab=EN}
C {lab_pin.sym} -500 130 0 0 {name=l16 lab=SEL}
C {lab_pin.sym} -500 170 0 0 {name=l17 lab=G0}
C {lab_pin.sym} -500 190 0 0 {name=l18 lab=G1}
C {lab_pin.sym} -300 110 0 1 {name=l19 lab=EN0}
C {lab_pin.sym} -300 130 0 1 {name=l20 lab=ENB0}
C {lab_pin.sym} -300 170 0 1 {name=l21 lab=EN1}
C {lab_pin.sym} -300 190 0 1 {name=l22 lab=ENB1}
C {lab_pin.sym} -400 70 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} -400 230 0 1 {name=l24 lab=VSS}
C {iopin.sym} -700 -140 0 0 {name=p1 lab=COM}
C {iopin.sym} -700 -110 0 0 {name=p2 lab=OUT0}
C {iopin.sym} -700 -80 0 0 {name=p3 lab=OUT1}
C {iopin.sym} -700 -50 0 0 {name=p4 lab=BOOT}
C {ipin.sym} -700 -20 0 0 {name=p5 lab=EN}
C {ipin.sym} -700 10 0 0 {name=p6 lab=SEL}
C {iopin.sym} -700 40 0 0 {name=p7 lab=VDD}
C {iopin.sym} -700 70 0 0 {name=p8 lab=VSS}
