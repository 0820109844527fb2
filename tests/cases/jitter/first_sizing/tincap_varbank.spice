* tincap_varbank: written by tincap.netlist from params/tincap_varbank.yaml of the first sizing of the delay cell (commit 064bb36), kept as a test case
.subckt tincap_varbank OUTP OUTN VCTRL VSS
X0 OUTP VCTRL VSS sky130_fd_pr__cap_var_lvt w=7.5 l=0.5
X1 OUTP VCTRL VSS sky130_fd_pr__cap_var_lvt w=7.5 l=0.5
X2 OUTN VCTRL VSS sky130_fd_pr__cap_var_lvt w=7.5 l=0.5
X3 OUTN VCTRL VSS sky130_fd_pr__cap_var_lvt w=7.5 l=0.5
X4 VCTRL VCTRL VSS sky130_fd_pr__cap_var_lvt w=7.5 l=0.5
X5 VCTRL VCTRL VSS sky130_fd_pr__cap_var_lvt w=7.5 l=0.5
X6 VCTRL VCTRL VSS sky130_fd_pr__cap_var_lvt w=7.5 l=0.5
X7 VCTRL VCTRL VSS sky130_fd_pr__cap_var_lvt w=7.5 l=0.5
X8 VCTRL VCTRL VSS sky130_fd_pr__cap_var_lvt w=7.5 l=0.5
X9 VCTRL VCTRL VSS sky130_fd_pr__cap_var_lvt w=7.5 l=0.5
X10 VCTRL VCTRL VSS sky130_fd_pr__cap_var_lvt w=7.5 l=0.5
X11 VCTRL VCTRL VSS sky130_fd_pr__cap_var_lvt w=7.5 l=0.5
X12 VCTRL VCTRL VSS sky130_fd_pr__cap_var_lvt w=7.5 l=0.5
X13 VCTRL VCTRL VSS sky130_fd_pr__cap_var_lvt w=7.5 l=0.5
X14 VCTRL VCTRL VSS sky130_fd_pr__cap_var_lvt w=7.5 l=0.5
X15 VCTRL VCTRL VSS sky130_fd_pr__cap_var_lvt w=7.5 l=0.5
.ends tincap_varbank
