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
C {lab_pin.sym} -100 -20 0 0 {name=l4 lab=EN0}
C {lab_pin.sym} -100 0 0 0 {name=l5 lab=ENB0}
C {lab_pin.sym} -100 20 0 0 {name=l6 lab=CHARGED0}
C {lab_pin.sym} 100 -20 0 1 {name=l7 lab=G0}
C {lab_pin.sym} 0 80 0 1 {name=l8 lab=VSS}
C {channel.sym} 0 300 0 0 {name=xchannel1}
C {lab_pin.sym} -100 260 0 0 {name=l9 lab=COM}
C {lab_pin.sym} 100 260 0 1 {name=l10 lab=OUT1}
C {lab_pin.sym} 0 220 0 1 {name=l11 lab=BOOT}
C {lab_pin.sym} -100 280 0 0 {name=l12 lab=EN1}
C {lab_pin.sym} -100 300 0 0 {name=l13 lab=ENB1}
C {lab_pin.sym} -100 320 0 0 {name=l14 lab=CHARGED1}
C {lab_pin.sym} 100 280 0 1 {name=l15 lab=G1}
C {lab_pin.sym} 0 380 0 1 {name=l16 lab=VSS}
C {nonoverlap.sym} -400 150 0 0 {name=xnonoverlap}
C {lab_pin.sym} -500 90 0 0 {name=l17 lab=EN}
C {lab_pin.sym} -500 110 0 0 {name=l18 lab=SEL}
C {lab_pin.sym} -500 130 0 0 {name=l19 lab=G0}
C {lab_pin.sym} -500 150 0 0 {name=l20 lab=G1}
C {lab_pin.sym} -300 90 0 1 {name=l21 lab=EN0}
C {lab_pin.sym} -300 110 0 1 {name=l22 lab=ENB0}
C {lab_pin.sym} -300 130 0 1 {name=l23 lab=CHARGED0}
C {lab_pin.sym} -300 150 0 1 {name=l24 lab=EN1}
C {lab_pin.sym} -300 170 0 1 {name=l25 lab=ENB1}
C {lab_pin.sym} -300 190 0 1 {name=l26 lab=CHARGED1}
C {lab_pin.sym} -400 50 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} -400 250 0 1 {name=l28 lab=VSS}
C {iopin.sym} -300 -140 0 0 {name=p1 lab=COM}
C {iopin.sym} -300 -110 0 0 {name=p2 lab=OUT0}
C {iopin.sym} -300 -80 0 0 {name=p3 lab=OUT1}
C {iopin.sym} -300 -50 0 0 {name=p4 lab=BOOT}
C {ipin.sym} -300 -20 0 0 {name=p5 lab=EN}
C {ipin.sym} -300 10 0 0 {name=p6 lab=SEL}
C {iopin.sym} -300 40 0 0 {name=p7 lab=VDD}
C {iopin.sym} -300 70 0 0 {name=p8 lab=VSS}
