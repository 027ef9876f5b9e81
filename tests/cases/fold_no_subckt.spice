* fold_no_subckt.spice    Fingers without a subcircuit
X1 out in tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.5 pd=2 as=0.1 ps=1 w=2 l=0.5
X2 out in tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.5 pd=2 as=0.1 ps=1 w=2 l=0.5
