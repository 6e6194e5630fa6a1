v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -120 -140 120 -140 120 140 -120 140 -120 -140 {}
T {@symname} 0 -12 0 0 0.3 0.3 {hcenter=true}
T {@name} -120 -170 0 0 0.2 0.2 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=avdd dir=inout}
L 4 0 -160 0 -140 {}
T {avdd} 4 -136 0 0 0.15 0.15 {}
B 5 -2.5 157.5 2.5 162.5 {name=avss dir=inout}
L 4 0 160 0 140 {}
T {avss} 4 122 0 0 0.15 0.15 {}
B 5 -142.5 -82.5 -137.5 -77.5 {name=inp dir=in}
L 4 -140 -80 -120 -80 {}
T {inp} -115 -86 0 0 0.15 0.15 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=inn dir=in}
L 4 -140 -40 -120 -40 {}
T {inn} -115 -46 0 0 0.15 0.15 {}
B 5 137.5 -22.5 142.5 -17.5 {name=outp dir=out}
L 4 140 -20 120 -20 {}
T {outp} 115 -26 0 1 0.15 0.15 {}
B 5 137.5 17.5 142.5 22.5 {name=outn dir=out}
L 4 140 20 120 20 {}
T {outn} 115 14 0 1 0.15 0.15 {}
B 5 137.5 57.5 142.5 62.5 {name=o1p dir=inout}
L 4 140 60 120 60 {}
T {o1p} 115 54 0 1 0.15 0.15 {}
B 5 137.5 97.5 142.5 102.5 {name=o1n dir=inout}
L 4 140 100 120 100 {}
T {o1n} 115 94 0 1 0.15 0.15 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=vocm dir=in}
L 4 -140 0 -120 0 {}
T {vocm} -115 -6 0 0 0.15 0.15 {}
B 5 -142.5 37.5 -137.5 42.5 {name=ibias dir=in}
L 4 -140 40 -120 40 {}
T {ibias} -115 34 0 0 0.15 0.15 {}
B 5 -142.5 77.5 -137.5 82.5 {name=pd dir=in}
L 4 -140 80 -120 80 {}
T {pd} -115 74 0 0 0.15 0.15 {}
B 5 137.5 -62.5 142.5 -57.5 {name=sensep dir=in}
L 4 140 -60 120 -60 {}
T {sensep} 115 -66 0 1 0.15 0.15 {}
B 5 137.5 -102.5 142.5 -97.5 {name=sensen dir=in}
L 4 140 -100 120 -100 {}
T {sensen} 115 -106 0 1 0.15 0.15 {}
