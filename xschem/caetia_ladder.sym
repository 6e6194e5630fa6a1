v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -120 -160 120 -160 120 160 -120 160 -120 -160 {}
T {@symname} 0 -12 0 0 0.3 0.3 {hcenter=true}
T {@name} -120 -190 0 0 0.2 0.2 {}
B 5 -2.5 -182.5 2.5 -177.5 {name=avdd dir=inout}
L 4 0 -180 0 -160 {}
T {avdd} 4 -156 0 0 0.15 0.15 {}
B 5 -2.5 177.5 2.5 182.5 {name=avss dir=inout}
L 4 0 180 0 160 {}
T {avss} 4 142 0 0 0.15 0.15 {}
B 5 -142.5 -122.5 -137.5 -117.5 {name=in dir=inout}
L 4 -140 -120 -120 -120 {}
T {in} -115 -126 0 0 0.15 0.15 {}
B 5 137.5 -2.5 142.5 2.5 {name=out dir=inout}
L 4 140 0 120 0 {}
T {out} 115 -6 0 1 0.15 0.15 {}
B 5 -142.5 -82.5 -137.5 -77.5 {name=s0 dir=in}
L 4 -140 -80 -120 -80 {}
T {s0} -115 -86 0 0 0.15 0.15 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=s1 dir=in}
L 4 -140 -40 -120 -40 {}
T {s1} -115 -46 0 0 0.15 0.15 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=s2 dir=in}
L 4 -140 0 -120 0 {}
T {s2} -115 -6 0 0 0.15 0.15 {}
B 5 -142.5 37.5 -137.5 42.5 {name=s3 dir=in}
L 4 -140 40 -120 40 {}
T {s3} -115 34 0 0 0.15 0.15 {}
B 5 -142.5 77.5 -137.5 82.5 {name=s4 dir=in}
L 4 -140 80 -120 80 {}
T {s4} -115 74 0 0 0.15 0.15 {}
B 5 -142.5 117.5 -137.5 122.5 {name=s5 dir=in}
L 4 -140 120 -120 120 {}
T {s5} -115 114 0 0 0.15 0.15 {}
