v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -40 80 -40 {}
L 4 -80 40 80 40 {}
L 4 -80 -40 -80 40 {}
L 4 80 -40 80 40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 100 -20 80 -20 {}
L 4 100 0 80 0 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=BOOT dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=G dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=COM dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=OUT dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=PN dir=in}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {@symname} -30 -10 0 0 0.2 0.2 {}
T {@name} 82 -58 0 0 0.2 0.2 {}
T {BOOT} 5 -37 0 0 0.15 0.15 {}
T {G} 45 -27 0 0 0.15 0.15 {}
T {COM} -75 -27 0 0 0.15 0.15 {}
T {OUT} 45 -7 0 0 0.15 0.15 {}
T {PN} -75 -7 0 0 0.15 0.15 {}
T {VSS} 5 25 0 0 0.15 0.15 {}
