* tincap_bias_ncap: written by tincap.netlist from params/tincap_bias_ncap.yaml of the first sizing of the delay cell (commit 064bb36), kept as a test case
.subckt tincap_bias_ncap VSS VBN
X0 VSS VBN sky130_fd_pr__cap_mim_m3_1 w=4 l=4
X1 VSS VBN sky130_fd_pr__cap_mim_m3_1 w=4 l=4
X2 VSS VBN sky130_fd_pr__cap_mim_m3_1 w=4 l=4
X3 VSS VBN sky130_fd_pr__cap_mim_m3_1 w=4 l=4
X4 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
X5 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
X6 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
X7 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
X8 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
X9 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
X10 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
X11 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
X12 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
X13 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
X14 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
X15 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
.ends tincap_bias_ncap
