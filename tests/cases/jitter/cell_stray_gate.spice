* cell_stray_gate.spice   a device whose gate is an internal net: refused
.subckt tincap_delay_cell INP INN OUTP OUTN VCTRL VBN VBP VDD VSS
Xt_0 TN VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
Xs_0 OUTP TN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1
.ends tincap_delay_cell
