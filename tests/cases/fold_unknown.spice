* fold_unknown.spice    A resistor among the fingers
.subckt amp in out tail vss
X1 out in tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.5 pd=2 as=0.1 ps=1 w=2 l=0.5
R1 out vss 1k
.ends amp
