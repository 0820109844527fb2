* cell_turned.spice   hand-written delay cell with units listed either way round, as Magic extracts fingers on shared diffusion
.subckt tincap_delay_cell INP INN OUTP OUTN VCTRL VBN VBP VDD VSS
Xt_0 TN VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
Xt_1 VSS VBN TN VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
Xt_2 TN VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
Xk_0 VSS VBN KN VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
Xd_0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
Xe_0 VSS VSS TN VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
Xa_0 OUTN INP TN VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
Xa_1 TN INP OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
Xb_0 TN INN OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
Xc_0 KN OUTP OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xp_0 VDD VBP TP VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xq_0 OUTP INN TP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
Xbank OUTP OUTN VCTRL VSS tincap_varbank
C0 OUTP VSS 1f
.ends tincap_delay_cell
