v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -50 80 -50 {}
L 4 -80 50 80 50 {}
L 4 -80 -50 -80 50 {}
L 4 80 -50 80 50 {}
L 4 -100 -30 -80 -30 {}
L 4 -100 -10 -80 -10 {}
L 4 -100 10 -80 10 {}
L 4 100 -30 80 -30 {}
L 4 100 -10 80 -10 {}
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=BOOT dir=inout}
B 5 97.5 -32.5 102.5 -27.5 {name=G dir=inout}
B 5 97.5 -12.5 102.5 -7.5 {name=S dir=inout}
B 5 -102.5 -32.5 -97.5 -27.5 {name=EN dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=ENB dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=CHARGED dir=in}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
T {@symname} -30 -10 0 0 0.2 0.2 {}
T {@name} 82 -68 0 0 0.2 0.2 {}
T {BOOT} 5 -47 0 0 0.15 0.15 {}
T {G} 45 -37 0 0 0.15 0.15 {}
T {S} 45 -17 0 0 0.15 0.15 {}
T {EN} -75 -37 0 0 0.15 0.15 {}
T {ENB} -75 -17 0 0 0.15 0.15 {}
T {CHARGED} -75 3 0 0 0.15 0.15 {}
T {VSS} 5 35 0 0 0.15 0.15 {}
