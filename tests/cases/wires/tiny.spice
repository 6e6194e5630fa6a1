* tiny cell of the wire tests: one transistor from a to b
.subckt tiny a b g
x1 a g b b sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=0.5
.ends tiny
