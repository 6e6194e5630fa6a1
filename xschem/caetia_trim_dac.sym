v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -120 -180 120 -180 120 180 -120 180 -120 -180 {}
T {@symname} 0 -12 0 0 0.3 0.3 {hcenter=true}
T {@name} -120 -210 0 0 0.2 0.2 {}
B 5 -2.5 -202.5 2.5 -197.5 {name=avdd dir=inout}
L 4 0 -200 0 -180 {}
T {avdd} 4 -176 0 0 0.15 0.15 {}
B 5 -2.5 197.5 2.5 202.5 {name=avss dir=inout}
L 4 0 200 0 180 {}
T {avss} 4 162 0 0 0.15 0.15 {}
B 5 137.5 -22.5 142.5 -17.5 {name=o1p dir=inout}
L 4 140 -20 120 -20 {}
T {o1p} 115 -26 0 1 0.15 0.15 {}
B 5 137.5 17.5 142.5 22.5 {name=o1n dir=inout}
L 4 140 20 120 20 {}
T {o1n} 115 14 0 1 0.15 0.15 {}
B 5 -142.5 -142.5 -137.5 -137.5 {name=ibias dir=in}
L 4 -140 -140 -120 -140 {}
T {ibias} -115 -146 0 0 0.15 0.15 {}
B 5 -142.5 -102.5 -137.5 -97.5 {name=c0 dir=in}
L 4 -140 -100 -120 -100 {}
T {c0} -115 -106 0 0 0.15 0.15 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=c1 dir=in}
L 4 -140 -60 -120 -60 {}
T {c1} -115 -66 0 0 0.15 0.15 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=c2 dir=in}
L 4 -140 -20 -120 -20 {}
T {c2} -115 -26 0 0 0.15 0.15 {}
B 5 -142.5 17.5 -137.5 22.5 {name=c3 dir=in}
L 4 -140 20 -120 20 {}
T {c3} -115 14 0 0 0.15 0.15 {}
B 5 -142.5 57.5 -137.5 62.5 {name=c4 dir=in}
L 4 -140 60 -120 60 {}
T {c4} -115 54 0 0 0.15 0.15 {}
B 5 -142.5 97.5 -137.5 102.5 {name=half dir=in}
L 4 -140 100 -120 100 {}
T {half} -115 94 0 0 0.15 0.15 {}
B 5 -142.5 137.5 -137.5 142.5 {name=pd dir=in}
L 4 -140 140 -120 140 {}
T {pd} -115 134 0 0 0.15 0.15 {}
