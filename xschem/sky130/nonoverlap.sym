v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 -80 80 80 80 {}
L 4 -80 -80 -80 80 {}
L 4 80 -80 80 80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 100 -60 80 -60 {}
L 4 100 -40 80 -40 {}
L 4 100 -20 80 -20 {}
L 4 100 0 80 0 {}
L 4 100 20 80 20 {}
L 4 100 40 80 40 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=EN dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=SEL dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=G0 dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=G1 dir=in}
B 5 97.5 -62.5 102.5 -57.5 {name=EN0 dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=ENB0 dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=CHARGED0 dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=EN1 dir=out}
B 5 97.5 17.5 102.5 22.5 {name=ENB1 dir=out}
B 5 97.5 37.5 102.5 42.5 {name=CHARGED1 dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {@symname} -30 -10 0 0 0.2 0.2 {}
T {@name} 82 -98 0 0 0.2 0.2 {}
T {EN} -75 -67 0 0 0.15 0.15 {}
T {SEL} -75 -47 0 0 0.15 0.15 {}
T {G0} -75 -27 0 0 0.15 0.15 {}
T {G1} -75 -7 0 0 0.15 0.15 {}
T {EN0} 45 -67 0 0 0.15 0.15 {}
T {ENB0} 45 -47 0 0 0.15 0.15 {}
T {CHARGED0} 45 -27 0 0 0.15 0.15 {}
T {EN1} 45 -7 0 0 0.15 0.15 {}
T {ENB1} 45 13 0 0 0.15 0.15 {}
T {CHARGED1} 45 33 0 0 0.15 0.15 {}
T {VDD} 5 -77 0 0 0.15 0.15 {}
T {VSS} 5 65 0 0 0.15 0.15 {}
