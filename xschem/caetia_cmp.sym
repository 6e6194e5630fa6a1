v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -120 -80 120 -80 120 80 -120 80 -120 -80 {}
T {@symname} 0 -12 0 0 0.3 0.3 {hcenter=true}
T {@name} -120 -110 0 0 0.2 0.2 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=dvdd dir=inout}
L 4 0 -100 0 -80 {}
T {dvdd} 4 -76 0 0 0.15 0.15 {}
B 5 -2.5 97.5 2.5 102.5 {name=dvss dir=inout}
L 4 0 100 0 80 {}
T {dvss} 4 62 0 0 0.15 0.15 {}
B 5 -142.5 37.5 -137.5 42.5 {name=clk dir=in}
L 4 -140 40 -120 40 {}
T {clk} -115 34 0 0 0.15 0.15 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=inp dir=in}
L 4 -140 -40 -120 -40 {}
T {inp} -115 -46 0 0 0.15 0.15 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=inn dir=in}
L 4 -140 0 -120 0 {}
T {inn} -115 -6 0 0 0.15 0.15 {}
B 5 137.5 -2.5 142.5 2.5 {name=q dir=out}
L 4 140 0 120 0 {}
T {q} 115 -6 0 1 0.15 0.15 {}
