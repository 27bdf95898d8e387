v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 80 -60 80 60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 100 -40 80 -40 {}
L 4 100 -20 80 -20 {}
L 4 100 0 80 0 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=BOOT dir=inout}
B 5 97.5 -42.5 102.5 -37.5 {name=G dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=S dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=EN dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=ENB dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=CHARGED dir=in}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=COM dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=OUT dir=inout}
T {@symname} -30 -10 0 0 0.2 0.2 {}
T {@name} 82 -78 0 0 0.2 0.2 {}
T {BOOT} 5 -57 0 0 0.15 0.15 {}
T {G} 45 -47 0 0 0.15 0.15 {}
T {S} 45 -27 0 0 0.15 0.15 {}
T {EN} -75 -27 0 0 0.15 0.15 {}
T {ENB} -75 -7 0 0 0.15 0.15 {}
T {CHARGED} -75 13 0 0 0.15 0.15 {}
T {VSS} 5 45 0 0 0.15 0.15 {}
T {COM} -75 -47 0 0 0.15 0.15 {}
T {OUT} 45 -7 0 0 0.15 0.15 {}
