* ------------------------------------------------------------------------------
* misfit_trimdac.spice    Offset trim DAC of the op-amp
* ------------------------------------------------------------------------------
.subckt misfit_trimdac outl outr itrim trim4 trim3 trim2 trim1 trim0 cal vdd vss

* ---- Reference ---------------------------------------------------------------
* Every current source is built of 2/6 um unit fingers, because wide and narrow devices
* differ by up to 30 % in current per width and broke the binary ratios. W=1 fingers
* gave 0.54 LSB of DNL under mismatch at slow_cold.
Xref  itrim itrim vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=6 nf=5 ad=2.9 as=2.9 pd=22.9 ps=22.9   $ five unit fingers and a half unit below, Iu = itrim/5.5
Xrefh0 itrim itrim refm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ half unit, two units in series
Xrefh1 refm  itrim vss  vss sky130_fd_pr__nfet_01v8_lvt w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- Unit sinks ----------------------------------------------------------------
Xsink4 s4 itrim vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=6 nf=16 ad=9.28 as=9.28 pd=73.28 ps=73.28   $ unit fingers of W = 2, so every bit keeps the unit's current density
Xsink3 s3 itrim vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=6 nf=8 ad=4.64 as=4.64 pd=36.64 ps=36.64
Xsink2 s2 itrim vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=6 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
Xsink1 s1 itrim vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=6 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
Xsink0 s0 itrim vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=6 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsinkh0 sh  itrim shm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ half unit, two units in series
Xsinkh1 shm itrim vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- Steering switches ---------------------------------------------------------
* A set bit steers its current to outr. The half unit goes to outl while cal is high.
Xr4 outr trim4  s4 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ small drain load on outr
Xl4 outl trim4b s4 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xr3 outr trim3  s3 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xl3 outl trim3b s3 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xr2 outr trim2  s2 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xl2 outl trim2b s2 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xr1 outr trim1  s1 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xl1 outl trim1b s1 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xr0 outr trim0  s0 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xl0 outl trim0b s0 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xrh outr calb   sh vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xlh outl cal    sh vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- Complements ----------------------------------------------------------------
Xn4 trim4b trim4 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum, static load only
Xp4 trim4b trim4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xn3 trim3b trim3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xp3 trim3b trim3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xn2 trim2b trim2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xp2 trim2b trim2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xn1 trim1b trim1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xp1 trim1b trim1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xn0 trim0b trim0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xp0 trim0b trim0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xnc calb   cal   vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xpc calb   cal   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26

* ---- Wire loads ------------------------------------------------------------------
* None estimated here: the block is drawn, and its extraction carries them.
.ends misfit_trimdac
