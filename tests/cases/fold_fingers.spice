* fold_fingers.spice    Fingers with known folds
.subckt amp in out bias tail vdd vss
* Three fingers of one device, the middle one with drain and source swapped
X1 out in tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.5 pd=2 as=0.1 ps=1 w=2 l=0.5
X2 tail in out vss sky130_fd_pr__nfet_01v8_lvt ad=0.2 pd=3 as=0.6 ps=4 w=2 l=0.5
X3 out in tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.7 pd=5 as=0.3 ps=6 w=2 l=0.5
* The same nets with a longer gate, and with another body
X4 out in tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=2 l=1
X5 out in tail tail sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=2 l=0.5
* Two PMOS fingers, swapped, one perimeter with a suffix
X6 out bias vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1.5 pd=8 as=2 ps=1.2k w=4 l=1
X7 vdd bias out vdd
+ sky130_fd_pr__pfet_01v8_lvt ad=2.5 pd=9 as=3 ps=10 w=4 l=1
* Shorted dummies, and a device whose gate is off its shorted drain and source
X8 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt ad=9 pd=9 as=9 ps=9 w=2 l=0.5
X9 tail tail tail vss sky130_fd_pr__nfet_01v8_lvt ad=9 pd=9 as=9 ps=9 w=2 l=0.5
X10 tail bias tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.5
X11 out tail sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C1 out vss 1.5e-15
C2 in out 2f
.ends amp
