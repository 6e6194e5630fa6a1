v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -90 80 -90 80 90 -80 90 -80 -90 {}
T {@symname} -60 -110 0 0 0.3 0.3 {}
T {@name} -60 95 0 0 0.25 0.25 {}
B 5 -2.5 -92.5 2.5 -87.5 {name=avdd dir=inout}
T {avdd} 5 -85 0 0 0.2 0.2 {}
B 5 -2.5 87.5 2.5 92.5 {name=avss dir=inout}
T {avss} 5 70 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=pd dir=in}
T {pd} -75 -5 0 0 0.2 0.2 {}
B 5 77.5 -52.5 82.5 -47.5 {name=ib_fda dir=out}
T {ib_fda} 30 -55 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=ib_dac dir=out}
T {ib_dac} 30 -5 0 0 0.2 0.2 {}
B 5 77.5 47.5 82.5 52.5 {name=vocm dir=out}
T {vocm} 30 45 0 0 0.2 0.2 {}
