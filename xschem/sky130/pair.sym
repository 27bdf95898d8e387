v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 60 -40 60 40 {}
L 4 -80 -20 -60 -20 {}
L 4 60 -20 80 -20 {}
L 4 -80 20 -60 20 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=COM dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=OUT dir=inout}
B 5 -2.5 -62.5 2.5 -57.5 {name=S dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=G dir=in}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {@symname} -30 -10 0 0 0.2 0.2 {}
T {@name} 62 -58 0 0 0.2 0.2 {}
T {COM} -55 -27 0 0 0.15 0.15 {}
T {OUT} 30 -27 0 0 0.15 0.15 {}
T {S} 5 -37 0 0 0.15 0.15 {}
T {G} -55 13 0 0 0.15 0.15 {}
T {VSS} 5 25 0 0 0.15 0.15 {}
