* A biquad netlist with the unit counts of the design, for the unit reader
.subckt misfit_biquad vin vout
XCG1 r1 gl sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCG2 r1 gl sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCG3 r1 gl sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCG4 r1 gl sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCG5 r1 gl sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCG6 r1 gl sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCG7 r1 gl sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCA1 r1 al sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCA2 r1 al sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCA3 r1 al sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCA4 r1 al sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCA5 r1 al sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCA6 r1 al sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCA7 r1 al sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCD1 vg1 v1 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCD2 vg1 v1 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCD3 vg1 v1 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCD4 vg1 v1 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCD5 vg1 v1 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCD6 vg1 v1 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCD7 vg1 v1 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCD8 vg1 v1 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCD9 vg1 v1 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCD10 vg1 v1 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCD11 vg1 v1 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCD12 vg1 v1 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCD13 vg1 v1 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCD14 vg1 v1 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCD15 vg1 v1 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCD16 vg1 v1 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCD17 vg1 v1 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCD18 vg1 v1 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCD19 vg1 v1 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCD20 vg1 v1 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCD21 vg1 v1 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCD22 vg1 v1 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCD23 vg1 v1 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCD24 vg1 v1 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCD25 vg1 v1 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCD26 vg1 v1 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCD27 vg1 v1 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCD28 vg1 v1 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCD29 vg1 v1 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCD30 vg1 v1 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCD31 vg1 v1 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCD32 vg1 v1 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCC1 r2 cl sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCC2 r2 cl sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCC3 r2 cl sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCC4 r2 cl sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCC5 r2 cl sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCC6 r2 cl sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCC7 r2 cl sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCC8 r2 cl sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCC9 r2 cl sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCF1 r2 fl sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCF2 r2 fl sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCF3 r2 fl sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCF4 r2 fl sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCF5 r2 fl sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCF6 r2 fl sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCF7 r2 fl sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCF8 r2 fl sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCF9 r2 fl sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCB1 vg2 vout sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCB2 vg2 vout sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCB3 vg2 vout sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCB4 vg2 vout sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCB5 vg2 vout sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCB6 vg2 vout sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCB7 vg2 vout sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCB8 vg2 vout sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCB9 vg2 vout sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCB10 vg2 vout sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCB11 vg2 vout sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCB12 vg2 vout sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCB13 vg2 vout sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCB14 vg2 vout sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCB15 vg2 vout sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XCB16 vg2 vout sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
Cwv1 v1 vss 120f
.ends misfit_biquad
