* two mux channels as Magic extracts them, flat, with rc pieces of OUT and VSS
.subckt readout_slice VDD VSS COL[0] COL[1] EN[0] EN[1] OUT
X0 COL[0] EN[0] OUT VSS sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.35
X1 OUT__2 a_410_n20# COL[0] VDD sky130_fd_pr__pfet_01v8_lvt ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=0.35
X2 OUT a_410_n20# OUT__1 VSS__3 sky130_fd_pr__nfet_01v8_lvt ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.35
X3 OUT__1 EN[0] OUT VDD sky130_fd_pr__pfet_01v8_lvt ad=0.435 pd=3.58 as=0.435
+ ps=3.58 w=1.5 l=0.35
X4 a_410_n20# EN[0] VSS VSS sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.4 as=0.12 ps=1.4 w=0.42 l=0.15
X5 a_410_n20# EN[0] VDD VDD sky130_fd_pr__pfet_01v8 ad=0.24 pd=2.26 as=0.24 ps=2.26 w=0.84 l=0.15
X6 OUT EN[1] COL[1] VSS sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.35
X7 COL[1] ENB1 OUT VDD sky130_fd_pr__pfet_01v8_lvt ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=0.35
X8 OUT ENB1 OUT VSS sky130_fd_pr__nfet_01v8_lvt ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.35
X9 OUT EN[1] OUT__2 VDD sky130_fd_pr__pfet_01v8_lvt ad=0.435 pd=3.58 as=0.435 ps=3.58 w=1.5 l=0.35
X10 VSS EN[1] ENB1 VSS sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.4 as=0.12 ps=1.4 w=0.42 l=0.15
X11 ENB1 EN[1] VDD VDD sky130_fd_pr__pfet_01v8 ad=0.24 pd=2.26 as=0.24 ps=2.26 w=0.84 l=0.15
X12 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
C0 OUT VSS 1.2f
R0 OUT OUT__1 0.5
.ends readout_slice
